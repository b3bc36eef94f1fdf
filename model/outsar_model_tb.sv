// Model bench driver: converts a list of static inputs or a coherent sine and writes one code a line.
`timescale 1ns/1ps
module outsar_model_tb;

    localparam real T_CLK = 62.5;
    localparam real PI    = 3.141592653589793;

    real  vinp, vinn, vrefp, vrefn, vcm;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic comp_en = 1'b1;
    logic smp, cmpclk, valid;
    logic [10:0] d;

    outsar_adc_model adc (
        .VINP(vinp), .VINN(vinn), .VREFP(vrefp), .VREFN(vrefn),
        .CLK(clk), .RST_N(rst_n), .COMP_EN(comp_en),
        .SMP(smp), .CMPCLK(cmpclk), .D(d), .VALID(valid)
    );

    always #(T_CLK / 2) clk = !clk;

    // settings
    string mode, inputs_path, codes_path;
    int    samples, cycles, comp, out, count;
    real   amplitude, frequency, vd;
    real   inputs [$];

    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "tb: no +mode");
        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "tb: no +codes");
        if (!$value$plusargs("vrefp=%f", vrefp)) $fatal(1, "tb: no +vrefp");
        if (!$value$plusargs("vrefn=%f", vrefn)) $fatal(1, "tb: no +vrefn");
        if (!$value$plusargs("vcm=%f", vcm)) $fatal(1, "tb: no +vcm");
        if (!$value$plusargs("comp=%d", comp)) comp = 1;
        comp_en = (comp != 0);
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

        out = $fopen(codes_path, "w");
        if (out == 0) $fatal(1, "tb: cannot write %s", codes_path);
        count = 0;
        vinp = vcm;
        vinn = vcm;
        #(3.3 * T_CLK) rst_n = 1'b1;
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
        count++;
        if (count == samples) begin
            $fclose(out);
            $finish;
        end
    end

endmodule
