Outsar power bench: supply and reference power of the whole ADC on transistors at 1 MS/s over varied codes
.include spice/outsar_adc.spice
.param t0=250n tc=1u ts=20n
VDD vdd 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}
VCLK clk 0 PULSE(0 {vdd} 62.5n 0.2n 0.2n 31.05n 62.5n)
VRST rst_n 0 PWL(0 0 105n 0 105.2n {vdd})

* one input a conversion
VD vd 0 PWL(0 0 {t0+600n} 0 {t0+600n+ts} -0.7 {t0+tc+600n} -0.7 {t0+tc+600n+ts} 0.2
+ {t0+2*tc+600n} 0.2 {t0+2*tc+600n+ts} 0.55 {t0+3*tc+600n} 0.55 {t0+3*tc+600n+ts} -0.1)
BINP srcp 0 V = {vcm} + 0.5*v(vd)
BINN srcn 0 V = {vcm} - 0.5*v(vd)
* source resistance
RSP srcp vinp 100
RSN srcn vinn 100
XADC vinp vinn vrefp vrefn clk rst_n vdd cal d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ df11 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0 valid busy vdd 0 outsar_adc
* no calibration
VCAL cal 0 0
.tran 0.2n {t0+5*tc+50n}
.control
set num_threads=1
save i(vdd) i(vrefp) i(vrefn) v(vdd) v(vrefp) v(vrefn)
run
let pvdd = -v(vdd)*i(vdd)
let pvrefp = -v(vrefp)*i(vrefp)
let pvrefn = -v(vrefn)*i(vrefn)

* four conversions after the first
meas tran pvddavg avg pvdd from=1.25u to=5.25u
meas tran prefpavg avg pvrefp from=1.25u to=5.25u
meas tran prefnavg avg pvrefn from=1.25u to=5.25u
meas tran irefp avg i(vrefp) from=1.25u to=5.25u
meas tran irefn avg i(vrefn) from=1.25u to=5.25u

* A source that absorbs power on average (VREFN) counts as zero, because the reference that holds it
* must burn that power, not return it (F6).
let vdd_uw = (pvddavg gt 0)*pvddavg*1e6
let vrefp_uw = (prefpavg gt 0)*prefpavg*1e6
let vrefn_uw = (prefnavg gt 0)*prefnavg*1e6
* The SAR logic runs in d_cosim and draws nothing here, but the buffers that stand in for its output cells
* do. The post script benches/logic_power.tcl adds the routed logic's power at tt (logic_uw) and total_uw.
let analog_uw = vdd_uw + vrefp_uw + vrefn_uw
let i_vrefp_ua = -irefp*1e6
let i_vrefn_ua = -irefn*1e6
echo "analog_uw = $&analog_uw"
echo "supply_uw = $&vdd_uw"
echo "vrefp_uw = $&vrefp_uw"
echo "vrefn_uw = $&vrefn_uw"
echo "i_vrefp_ua = $&i_vrefp_ua"
echo "i_vrefn_ua = $&i_vrefn_ua"
.endc
.end
