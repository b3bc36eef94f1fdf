// Model bench driver: converts a list of static inputs or a coherent sine and writes one code a line (D, and DF
// with +fine), optionally after a foreground calibration (+calibrate=1).
`timescale 1ns/1ps
module outsar_model_tb #(
    parameter int CAL_REPEAT_LOG2 = 7
);

    localparam real T_CLK = 62.5;
    localparam real PI    = 3.141592653589793;

    real  vinp, vinn, vrefp, vrefn, vcm;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic range_x15 = 1'b1;
    logic cal = 1'b0;
    logic smp, cmpclk, valid, busy;
    logic [10:0] d;
    logic [11:0] df;

    outsar_adc_model #(.CAL_REPEAT_LOG2(CAL_REPEAT_LOG2)) adc (
        .VINP(vinp), .VINN(vinn), .VREFP(vrefp), .VREFN(vrefn),
        .CLK(clk), .RST_N(rst_n), .RANGE(range_x15), .CAL(cal),
        .SMP(smp), .CMPCLK(cmpclk), .D(d), .DF(df), .VALID(valid), .BUSY(busy)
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
    string mode, inputs_path, codes_path, fine_path, words_path, cal_codes_path;
    int    samples, cycles, conversions, range_pin, out, fine, count, calibrate, cal_codes;
    real   amplitude, frequency, vd, cal_input;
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
        if (!$value$plusargs("calibrate=%d", calibrate)) calibrate = 0;
        if (!$value$plusargs("cal_input=%f", cal_input)) cal_input = 0.0;
        cal = (calibrate != 0);
        cal_codes = 0;
        if (cal && $value$plusargs("cal_codes=%s", cal_codes_path)) begin
            cal_codes = $fopen(cal_codes_path, "w");
            if (cal_codes == 0) $fatal(1, "tb: cannot write %s", cal_codes_path);
        end
        if (cal && !$value$plusargs("words=%s", words_path)) $fatal(1, "tb: +calibrate needs +words");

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

    // sine: the input follows the sine at every clock edge, and rests at +cal_input during a calibration
    always @(clk) if (mode == "sine") begin
        vd = cal ? cal_input : amplitude * $sin(2.0 * PI * frequency * $realtime);
        vinp = vcm + vd / 2.0;
        vinn = vcm - vd / 2.0;
    end

    // Calibration: CAL is high from reset, so one calibration starts after the first conversion. Each
    // calibration conversion's code c7 and, once BUSY falls, the six words (in LSB) are written out.
    always @(posedge adc.sar.clk_cal)
        if (cal_codes != 0 && busy === 1'b1) $fdisplay(cal_codes, "%0d", adc.sar.copy_c[6:0]);

    always @(negedge busy) if (cal) begin
        int fd;
        cal = 1'b0;
        if (cal_codes != 0) $fclose(cal_codes);
        fd = $fopen(words_path, "w");
        if (fd == 0) $fatal(1, "tb: cannot write %s", words_path);
        $fdisplay(fd, "e_p6 %.6f", adc.sar.e_p6 / 256.0);
        $fdisplay(fd, "e_n6 %.6f", adc.sar.e_n6 / 256.0);
        $fdisplay(fd, "e_p7 %.6f", adc.sar.e_p7 / 256.0);
        $fdisplay(fd, "e_n7 %.6f", adc.sar.e_n7 / 256.0);
        $fdisplay(fd, "e1p %.6f", adc.sar.e1p / 256.0);
        $fdisplay(fd, "e1n %.6f", adc.sar.e1n / 256.0);
        $fclose(fd);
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
