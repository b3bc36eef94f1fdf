Outsar start-up bench: VDD ramped from 0 with empty boost capacitors, then the first valid code
* Design review R6. Every node starts at 0 V (uic): the switches' boost capacitors are empty. VDD and the
* references ramp up in 1 us, RST_N is released at 1.3 us; the first conversion after reset is not valid by
* design, and the first VALID code (the second conversion) must be within 2 LSB of the ideal code.
* Input +0.5 V (ideal code 768 + 0.5/LSB = 1195), through 100 ohm a side.
* Figure: code_error_lsb.
.include spice/outsar_adc.spice
.param lsb = {2*(vrefp-vrefn)/1024}
.param vin = 0.5
VDD vdd 0 PWL(0 0 1u {vdd})
VREFP vrefp 0 PWL(0 0 1u {vrefp})
VREFN vrefn 0 PWL(0 0 1u {vrefn})
VCLK clk 0 PULSE(0 {vdd} 62.5n 0.2n 0.2n 31.05n 62.5n)
VRST rst_n 0 PWL(0 0 1.3u 0 1.3002u {vdd})
BINP srcp 0 V = v(vrefn)/{vrefn}*({vcm} + 0.5*{vin})
BINN srcn 0 V = v(vrefn)/{vrefn}*({vcm} - 0.5*{vin})
RSP srcp vinp 100
RSN srcn vinn 100
XADC vinp vinn vrefp vrefn clk rst_n d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid vdd 0 outsar_adc
VVDD nvdd 0 {vdd}
VLSB nlsb 0 {lsb}
.tran 0.2n 3.5u uic
.control
set num_threads=1
save v(valid) v(nvdd) v(nlsb) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
run
let half = v(nvdd)[0]/2
* the output code as a waveform: D10..D0 read at VDD/2
let dcode = 1024*(v(d10) gt half) + 512*(v(d9) gt half) + 256*(v(d8) gt half) + 128*(v(d7) gt half) + 64*(v(d6) gt half)
let dcode = dcode + 32*(v(d5) gt half) + 16*(v(d4) gt half) + 8*(v(d3) gt half) + 4*(v(d2) gt half) + 2*(v(d1) gt half) + (v(d0) gt half)
let lsbv = v(nlsb)[0]
meas tran tv when v(valid)=$&half rise=1
let tq = tv + 20n
meas tran code find dcode at=$&tq
let code = floor(code + 0.5)
let ideal = floor(768 + 0.5/lsbv + 0.5)
let code_error_lsb = abs(code - ideal)
echo "first valid code $&code at $&tv s, ideal $&ideal"
echo "code_error_lsb = $&code_error_lsb"
.endc
.end
