Outsar top-plate parasitic bench: Cp, the search's gain alpha and the gain error it leaves after the fixed G
* Design review R2. The whole ADC held in reset (hold state: switches off, comparator in reset, DAC lines
* driven), inputs at VCM. A 1 A AC current into each top plate reads its total capacitance to the AC-grounded
* rest; a lone capacitor array with every line grounded reads C_T (1025 units: the binary array with its
* termination, 1024 units, and the shift unit). Cp = total - C_T. A LSB step is 2 units of 1024, so the gain
* of the search is alpha = (1024/1025) C_T / total: the shift unit loads the top plate like Cp does.
* gain_error_lsb: how far this corner's alpha leaves the fixed digital gain G of the logic (alpha_rtl is
* GAIN_Q / 2^15 of rtl/outsar_sar.sv, read by make), in LSB at +-0.88 V
* (751 LSB): 751 |alpha / alpha_rtl - 1|. The architecture budgets 1.2 LSB for the corner spread.
* reach_lsb: how far the search reaches, alpha (768 + the shift beyond 256 LSB), at least 776 LSB so that it
* covers +-0.9 V (768 LSB) with 1% to spare (shift_extra_lsb is SHIFT2/2 - 256 of the RTL).
.include spice/outsar_adc.spice
* alpha_rtl: written by make from GAIN_Q in rtl/outsar_sar.sv
.include build/rtl_gain.spice
VDD vdd 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}
VCLK clk 0 0
VRST rst_n 0 0
VINP vinp 0 {vcm}
VINN vinn 0 {vcm}
XADC vinp vinn vrefp vrefn clk rst_n d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid vdd 0 outsar_adc
IACP 0 xadc.topp DC 0 AC 1
* the lone array: every line and the termination at ground
XARR ta tb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 outsar_cdac
IACA 0 ta DC 0 AC 1
RTA ta 0 1e12
RTB tb 0 1e12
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
let alpha = (1024/1025)*ct/ctot
let gain_error_lsb = 751*abs(alpha/op1.alr - 1)
let reach_lsb = alpha*(768 + op1.shx)
echo "ct_pf = $&ct_pf"
echo "cp_ff = $&cp_ff"
echo "alpha = $&alpha"
echo "gain_error_lsb = $&gain_error_lsb"
echo "reach_lsb = $&reach_lsb"
.endc
.end
