Outsar top-plate parasitic bench: Cp, the search's gain alpha and the gain error it leaves after the fixed G
.include spice/outsar_adc.spice
* alpha_rtl and shift_extra_lsb, written by make from rtl/outsar_sar.sv
.include build/rtl_gain.spice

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
* total top-plate capacitance
IACP 0 xadc.topp DC 0 AC 1

* lone array for C_T, every line and the termination at ground
XARR ta tb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 outsar_cdac
IACA 0 ta DC 0 AC 1
RTA ta 0 1e12
RTB tb 0 1e12

* RTL gain and shift as node voltages
VAL nal 0 {alpha_rtl}
VSH nsh 0 {shift_extra_lsb}
.control
set num_threads=1
op
let alr = v(nal)
let shx = v(nsh)
ac lin 1 1meg 1meg
let ctot = 1/(2*pi*1e6*abs(v(xadc.topp)))
let ct = 1/(2*pi*1e6*abs(v(ta)))
let cp_ff = (ctot - ct)*1e15
let ct_pf = ct*1e12
* A LSB step is 2 of the 1024 binary units. The shift unit, the 1025th, loads the top plate as Cp does.
let alpha = (1024/1025)*ct/ctot
* gain error at +-0.88 V (751 LSB)
let gain_error_lsb = 751*abs(alpha/op1.alr - 1)
let reach_lsb = alpha*(768 + op1.shx)
echo "ct_pf = $&ct_pf"
echo "cp_ff = $&cp_ff"
echo "alpha = $&alpha"
echo "gain_error_lsb = $&gain_error_lsb"
echo "reach_lsb = $&reach_lsb"
.endc
.end
