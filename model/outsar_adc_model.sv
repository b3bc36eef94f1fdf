// Real-number model of the Outsar ADC around the SAR logic itself (rtl/outsar_sar.sv). The top plates follow
// the inputs while SMP is high and hold them, with the switch's error and aperture, kT/C noise and the pre-set
// residue, when it falls. Every later bottom-plate step moves a top plate by its bit's weight times Vref, and the
// comparator decides on the difference plus its offset and Gaussian noise, with parameters from the model bench.
`timescale 1ns/1ps
module outsar_adc_model #(
    parameter int CAL_REPEAT_LOG2 = 7
) (
    input  real         VINP,
    input  real         VINN,
    input  real         VREFP,
    input  real         VREFN,
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        RANGE,
    input  logic        CAL,
    output logic        SMP,
    output logic        CMPCLK,
    output logic [10:0] D,
    output logic [11:0] DF,
    output logic        VALID,
    output logic        BUSY
);

    localparam int  SWITCH_POINTS = 16;
    localparam real K_BOLTZMANN   = 1.380649e-23;
    localparam real T_DECISION    = 3.0;       // ns; any delay inside the CMPCLK pulse gives the same codes
    localparam real T_AT_REST     = 62.5;      // ns; an input unchanged for longer has no slope

    // the shared logic
    logic       cmpp;
    logic [9:0] dp, dn;
    logic       dpu, dnu, dpq;

    outsar_sar #(.CAL_REPEAT_LOG2(CAL_REPEAT_LOG2)) sar (
        .CLK(CLK), .RST_N(RST_N), .COMP_EN(RANGE), .CAL(CAL), .CMPP(cmpp), .CMPN(!cmpp),
        .SMP(SMP), .CMPCLK(CMPCLK), .DP(dp), .DPU(dpu), .DPQ(dpq), .DN(dn), .DNU(dnu), .D(D), .DF(DF), .VALID(VALID),
        .BUSY(BUSY)
    );

    // bottom-plate levels: the drivers invert
    wire [9:0] bp  = ~dp;
    wire [9:0] bn  = ~dn;
    wire       bpu = ~dpu;
    wire       bnu = ~dnu;
    wire       bpq = ~dpq;

    // parameters: bit weights (top-plate step over bottom-plate step), comparator, switch
    real weight_p [10];
    real weight_n [10];
    real weight_pu, weight_nu;
    real weight_pq;             // the P side's quarter cell, half a unit
    real c_top;                 // top-plate capacitance a side, for kT/C
    real temp_c;
    real noise_rms;             // comparator input noise
    real offset;                // comparator input offset, added to TOPP - TOPN
    real residue_ratio;         // unsettled share of the pre-set kick at the end of sampling
    real aperture_0v;           // switch aperture from SMP's fall, ns, extrapolated to 0 V
    real aperture_per_v;        // its change with input, ns/V
    real line_tau_high;         // bottom-plate line time constants at VREFP and VREFN, ns
    real line_tau_low;
    real switch_vin [SWITCH_POINTS];
    real switch_err [SWITCH_POINTS];
    int  switch_count;
    int unsigned seed;

    // ideal converter: binary weights scaled by alpha, no noise, offset or switch error
    task automatic set_ideal(input real alpha);
        int units [10] = '{2, 4, 8, 16, 32, 64, 128, 256, 256, 256};
        for (int i = 0; i < 10; i++) begin
            weight_p[i] = alpha * units[i] / 1024.0;
            weight_n[i] = alpha * units[i] / 1024.0;
        end
        weight_pu      = alpha / 1024.0;
        weight_nu      = alpha / 1024.0;
        weight_pq      = alpha / 2048.0;
        c_top          = 0.0;
        temp_c         = 27.0;
        noise_rms      = 0.0;
        offset         = 0.0;
        residue_ratio  = 0.0;
        aperture_0v    = 0.0;
        aperture_per_v = 0.0;
        line_tau_high  = 0.0;
        line_tau_low   = 0.0;
        switch_count   = 0;
        seed           = 1;
    endtask

    // Parameter file (+outsar_params=FILE), one "name value" a line. Weights are weight_p0 to weight_p9 and
    // weight_pu (the same for n) and weight_pq, and switch points come as switch_vin and switch_err pairs, vin
    // rising. Times are in s (aperture_per_v in s/V) and are kept in ns here.
    task automatic load(input string path);
        int    fd, count, bit_index;
        string name;
        real   value, vin;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "outsar_adc_model: cannot open %s", path);
        switch_count = 0;
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s %f\n", name, value);
            if (count != 2) $fatal(1, "outsar_adc_model: unreadable line in %s", path);
            if      (name == "c_top")         c_top = value;
            else if (name == "temp_c")        temp_c = value;
            else if (name == "noise_rms")     noise_rms = value;
            else if (name == "offset")        offset = value;
            else if (name == "residue_ratio") residue_ratio = value;
            else if (name == "aperture_0v")    aperture_0v = value * 1e9;
            else if (name == "aperture_per_v") aperture_per_v = value * 1e9;
            else if (name == "line_tau_high")  line_tau_high = value * 1e9;
            else if (name == "line_tau_low")   line_tau_low = value * 1e9;
            else if (name == "seed")          seed = (value >= 1.0) ? int'(value) : 1;
            else if (name == "weight_pu")     weight_pu = value;
            else if (name == "weight_nu")     weight_nu = value;
            else if (name == "weight_pq")     weight_pq = value;
            else if (name == "switch_vin")    vin = value;
            else if (name == "switch_err") begin
                if (switch_count == SWITCH_POINTS) $fatal(1, "outsar_adc_model: too many switch points");
                switch_vin[switch_count] = vin;
                switch_err[switch_count] = value;
                switch_count++;
            end
            else if ($sscanf(name, "weight_p%d", bit_index) == 1 && bit_index >= 0 && bit_index <= 9)
                weight_p[bit_index] = value;
            else if ($sscanf(name, "weight_n%d", bit_index) == 1 && bit_index >= 0 && bit_index <= 9)
                weight_n[bit_index] = value;
            else
                $fatal(1, "outsar_adc_model: unknown parameter %s in %s", name, path);
        end
        $fclose(fd);
    endtask

    initial begin
        string path;
        set_ideal(1.0);
        if ($value$plusargs("outsar_params=%s", path)) load(path);
    end

    // Gaussian draws: xorshift32 and Box-Muller, so that every simulator gives the same sequence
    function automatic real uniform();
        seed = seed ^ (seed << 13);
        seed = seed ^ (seed >> 17);
        seed = seed ^ (seed << 5);
        return (real'(seed) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gauss();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // switch error: held value minus input, linear between the characterised points
    function automatic real switch_error(input real vin);
        if (switch_count == 0) return 0.0;
        if (vin <= switch_vin[0]) return switch_err[0];
        for (int i = 1; i < switch_count; i++)
            if (vin <= switch_vin[i])
                return switch_err[i - 1] + (switch_err[i] - switch_err[i - 1])
                       * (vin - switch_vin[i - 1]) / (switch_vin[i] - switch_vin[i - 1]);
        return switch_err[switch_count - 1];
    endfunction

    // DAC of one side (0 = P, 1 = N): the top-plate step of a bottom-plate word, in units of Vref. Only the
    // P side's quarter cell switches.
    function automatic real dac(input bit side, input logic [9:0] bits, input logic unit, input logic quarter);
        real sum = (side ? weight_nu : weight_pu) * unit + (side ? 0.0 : weight_pq * quarter);
        for (int i = 0; i < 10; i++)
            sum += (side ? weight_n[i] : weight_p[i]) * bits[i];
        return sum;
    endfunction

    // Input slopes, in V/ns, at the latest update. The inputs are taken as smooth between their updates. The
    // latest interval's difference quotient is the slope half an interval back, so the change from the
    // quotient before is added in proportion (a second-order backward difference). An input that has not
    // changed for longer than T_AT_REST is still, so a step that is then held has no slope.
    real     last_p = 0.0, last_n = 0.0, quotient_p = 0.0, quotient_n = 0.0, slope_p = 0.0, slope_n = 0.0;
    realtime time_p = -1.0e9, time_n = -1.0e9, interval_p = 1.0e9, interval_n = 1.0e9;

    function automatic real quotient(input real change, input realtime interval);
        return (interval > 0.0 && interval <= T_AT_REST) ? change / interval : 0.0;
    endfunction

    always @(VINP) begin
        real q;
        q          = quotient(VINP - last_p, $realtime - time_p);
        slope_p    = q + (q - quotient_p) * ($realtime - time_p) / ($realtime - time_p + interval_p);
        quotient_p = q;
        interval_p = $realtime - time_p;
        last_p     = VINP;
        time_p     = $realtime;
    end

    always @(VINN) begin
        real q;
        q          = quotient(VINN - last_n, $realtime - time_n);
        slope_n    = q + (q - quotient_n) * ($realtime - time_n) / ($realtime - time_n + interval_n);
        quotient_n = q;
        interval_n = $realtime - time_n;
        last_n     = VINN;
        time_n     = $realtime;
    end

    function automatic real slope(input real slope_now, input realtime updated);
        return ($realtime - updated <= T_AT_REST) ? slope_now : 0.0;
    endfunction

    // Timing of the held value. The switch opens an aperture after SMP's fall, later for a lower input. While
    // tracking, the top plate's current lifts each bottom plate off its rail by its line's time constant times
    // the slope, and that charge comes back once the plates settle, so the held value is that of line_lag
    // earlier: each bit's weight times its line's time constant at VREFP or VREFN.
    function automatic real aperture(input real vin);
        return aperture_0v + aperture_per_v * vin;
    endfunction

    function automatic real line_lag(input bit side, input logic [9:0] bits, input logic unit, input logic quarter);
        real sum = (side ? weight_nu : weight_pu) * (unit ? line_tau_high : line_tau_low)
                   + (side ? 0.0 : weight_pq * (quarter ? line_tau_high : line_tau_low));
        for (int i = 0; i < 10; i++)
            sum += (side ? weight_n[i] : weight_p[i]) * (bits[i] ? line_tau_high : line_tau_low);
        return sum;
    endfunction

    // Sampling: the held top plates and the bottom plates they were sampled against. The pre-set's kick is
    // left partly unsettled only when the DAC moved within the last cycle before sampling; the calibration's
    // configurations are set three cycles earlier and have settled.
    localparam real T_SETTLED = 62.5;

    realtime dac_moved = 0.0;

    always @(bp or bn or bpu or bnu or bpq) dac_moved = $realtime;

    real        held_p, held_n;
    logic [9:0] bp_s, bn_s;
    logic       bpu_s, bnu_s, bpq_s;

    // A moving input is held as it was (aperture - line_lag) after SMP's fall, plus the error of a still input
    always @(negedge SMP) begin
        real kick, ktc, unsettled;
        bp_s  = bp;
        bn_s  = bn;
        bpu_s = bpu;
        bnu_s = bnu;
        bpq_s = bpq;
        unsettled = ($realtime - dac_moved < T_SETTLED) ? residue_ratio : 0.0;
        kick  = (VREFP - VREFN) * (dac(1'b0, bp, bpu, bpq) - dac(1'b0, 10'b10_0000_0000, 1'b0, 1'b0));
        ktc   = (c_top > 0.0) ? $sqrt(K_BOLTZMANN * (temp_c + 273.15) / c_top) : 0.0;
        held_p = VINP + (aperture(VINP) - line_lag(1'b0, bp, bpu, bpq)) * slope(slope_p, time_p)
                 + switch_error(VINP) + unsettled * kick + ktc * gauss();
        kick  = (VREFP - VREFN) * (dac(1'b1, bn, bnu, 1'b0) - dac(1'b1, 10'b10_0000_0000, 1'b0, 1'b0));
        held_n = VINN + (aperture(VINN) - line_lag(1'b1, bn, bnu, 1'b0)) * slope(slope_n, time_n)
                 + switch_error(VINN) + unsettled * kick + ktc * gauss();
    end

    // top plates: the inputs while tracking, the held values moved by the DAC while holding
    function automatic real top_p();
        if (SMP) return VINP;
        return held_p + (VREFP - VREFN) * (dac(1'b0, bp, bpu, bpq) - dac(1'b0, bp_s, bpu_s, bpq_s));
    endfunction

    function automatic real top_n();
        if (SMP) return VINN;
        return held_n + (VREFP - VREFN) * (dac(1'b1, bn, bnu, 1'b0) - dac(1'b1, bn_s, bnu_s, 1'b0));
    endfunction

    // comparator with its output latch: decides after CMPCLK rises and holds until the next
    initial cmpp = 1'b0;

    always @(posedge CMPCLK) begin
        real difference;
        #(T_DECISION);
        difference = top_p() - top_n() + offset + noise_rms * gauss();
        cmpp = (difference > 0.0);
    end

endmodule
