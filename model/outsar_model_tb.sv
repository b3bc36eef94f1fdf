// Model bench driver: converts a list of static inputs or a coherent sine and writes one code a line (D, and DF
// with +fine).
`timescale 1ns/1ps
module outsar_model_tb;

    localparam real T_CLK = 62.5;
    localparam real PI    = 3.141592653589793;

    real  vinp, vinn, vrefp, vrefn, vcm;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic range_x15 = 1'b1;
    logic smp, cmpclk, valid;
    logic [10:0] d;
    logic [11:0] df;

    outsar_adc_model adc (
        .VINP(vinp), .VINN(vinn), .VREFP(vrefp), .VREFN(vrefn),
        .CLK(clk), .RST_N(rst_n), .RANGE(range_x15),
        .SMP(smp), .CMPCLK(cmpclk), .D(d), .DF(df), .VALID(valid)
    );

    // Clock and reset as a transistor deck drives them (+clock_start, the first CLK rise, and +reset_release,
    // in ns), so that its conversions sample at the same instants; by default the first rise is at T_CLK / 2
    real clock_start, reset_release;

    initial begin
        if (!$value$plusargs("clock_start=%f", clock_start)) clock_start = T_CLK / 2;
        if (!$value$plusargs("reset_release=%f", reset_release)) reset_release = 3.3 * T_CLK;
        if (clock_start < T_CLK / 2) $fatal(1, "tb: +clock_start below %0.2f ns", T_CLK / 2);
        #(clock_start - T_CLK / 2);
        forever #(T_CLK / 2) clk = !clk;
    end

    // settings
    string mode, inputs_path, codes_path, fine_path;
    int    samples, cycles, conversions, range_pin, out, fine, count;
    real   amplitude, frequency, vd;
    real   inputs [$];

    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "tb: no +mode");
        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "tb: no +codes");
        if (!$value$plusargs("vrefp=%f", vrefp)) $fatal(1, "tb: no +vrefp");
        if (!$value$plusargs("vrefn=%f", vrefn)) $fatal(1, "tb: no +vrefn");
        if (!$value$plusargs("vcm=%f", vcm)) $fatal(1, "tb: no +vcm");
        if (!$value$plusargs("range=%d", range_pin)) range_pin = 1;
        range_x15 = (range_pin != 0);
        vd = 0.0;

        if (mode == "static") begin
            int fd;
            real value;
            if (!$value$plusargs("inputs=%s", inputs_path)) $fatal(1, "tb: no +inputs");
            fd = $fopen(inputs_path, "r");
            if (fd == 0) $fatal(1, "tb: cannot open %s", inputs_path);
            while ($fscanf(fd, "%f\n", value) == 1) inputs.push_back(value);
            $fclose(fd);
            if (inputs.size() == 0) $fatal(1, "tb: no inputs in %s", inputs_path);
            samples = inputs.size();
        end else if (mode == "sine") begin
            if (!$value$plusargs("samples=%d", samples)) $fatal(1, "tb: no +samples");
            if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "tb: no +cycles");
            if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "tb: no +amplitude");
            frequency = cycles / (samples * 16.0 * T_CLK);
        end else
            $fatal(1, "tb: unknown mode %s", mode);

        // +conversions stops after the first N codes of the record
        if (!$value$plusargs("conversions=%d", conversions)) conversions = samples;
        if (conversions < 1) $fatal(1, "tb: +conversions below 1");

        out = $fopen(codes_path, "w");
        if (out == 0) $fatal(1, "tb: cannot write %s", codes_path);
        fine = 0;
        if ($value$plusargs("fine=%s", fine_path)) begin
            fine = $fopen(fine_path, "w");
            if (fine == 0) $fatal(1, "tb: cannot write %s", fine_path);
        end
        count = 0;
        vinp = vcm;
        vinn = vcm;
        #(reset_release) rst_n = 1'b1;
    end

    // static: the next input from the start of each track after the first conversion
    int tracks = 0;
    always @(posedge smp) if (mode == "static") begin
        tracks++;
        vd = (tracks >= 2 && tracks - 2 < inputs.size()) ? inputs[tracks - 2] : 0.0;
        vinp = vcm + vd / 2.0;
        vinn = vcm - vd / 2.0;
    end

    // sine: the input follows the sine at every clock edge
    always @(clk) if (mode == "sine") begin
        vd = amplitude * $sin(2.0 * PI * frequency * $realtime);
        vinp = vcm + vd / 2.0;
        vinn = vcm - vd / 2.0;
    end

    // codes
    always @(posedge valid) begin
        $fdisplay(out, "%0d", d);
        if (fine != 0) $fdisplay(fine, "%0d", df);
        count++;
        if (count == conversions) begin
            $fclose(out);
            if (fine != 0) $fclose(fine);
            $finish;
        end
    end

endmodule
