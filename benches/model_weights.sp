Outsar model bench: DAC bit weights of both sides through the whole top in its hold state
* benches/model.tcl puts a 0 V AC source (VW<line>) in series with each bottom-plate line of its top copy.
.include spice/outsar_adc.spice

* whole ADC held in reset, inputs at VCM
VDD vdd 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}
VCLK clk 0 0
VRST rst_n 0 0
VINP vinp 0 {vcm}
VINN vinn 0 {vcm}
XADC vinp vinn vrefp vrefn clk rst_n vdd cal d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ df11 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0 valid busy vdd 0 outsar_adc
* no calibration
VCAL cal 0 0
IACP 0 xadc.topp DC 0 AC 0
.control
set num_threads=1
op

* total top-plate capacitance, for kT/C
alter @iacp[acmag] = 1
ac lin 1 1meg 1meg
let c_top = 1/(2*pi*1e6*abs(v(xadc.topp)))
echo "c_top = $&c_top"
alter @iacp[acmag] = 0

* one AC run a line, written by benches/model.tcl
WEIGHT_RUNS
.endc
.end
