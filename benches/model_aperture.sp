Outsar model bench: the sampling switch's aperture from the CLK edge on a moving input, and the lag of the array's bottom-plate lines
* benches/model_parameters.tcl writes the ramps' slope, the sine's largest a side, and the top plate's
* capacitance at this corner, from the weights run, into its copy.
.include spice/outsar_adc.spice

.param slope=APERTURE_SLOPE c_top=APERTURE_LOAD
* The CLK rise that ends the first track (cycle 4 of the first conversion after reset). The ramps start
* 100 ns before it, long after the track's start transient and many RC time constants.
.param tclk=500.1n tramp=400n
* both ends of a side's input range
.param level_low=0.35 level_high=1.25

* whole ADC from reset to its first sampling edge, inputs at VCM
VDD vdd 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}
VCLK clk 0 PULSE(0 {vdd} 62.5n 0.2n 0.2n 31.05n 62.5n)
VRST rst_n 0 PWL(0 0 105n 0 105.2n {vdd})
RSP vcmp vinp 100
RSN vcmp vinn 100
VCM vcmp 0 {vcm}
XADC vinp vinn vrefp vrefn clk rst_n vdd cal d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ df11 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0 valid busy vdd 0 outsar_adc
* no calibration
VCAL cal 0 0

* The probe switches take the top's own switch drive through a copy, so that they load it not at all.
ESMP smp 0 xadc.smpb 0 1

* a switch driven as in the top into the top plate's capacitance, its input ramping through LEVEL at tclk
.subckt aperture_probe held smp vdd level=0.8 rate=1e6
BSRC src 0 V = {level} + {rate}*(max(time, {tramp}) - {tclk})
RSRC src vin 100
XSW vin held smp vdd 0 outsar_bootstrap
CL held 0 {c_top}
.ends

* rising (r) and falling (f) through each level
XR0 hr0 smp vdd aperture_probe level={level_low} rate={slope}
XF0 hf0 smp vdd aperture_probe level={level_low} rate={-slope}
XR1 hr1 smp vdd aperture_probe level={level_high} rate={slope}
XF1 hf1 smp vdd aperture_probe level={level_high} rate={-slope}

* The array and its drivers with every line at VREFP on the P side and at VREFN on the N side, top plates
* driven. Each line's time constant weighted by its capacitor's share is the admittance's real part over
* omega times its imaginary part, at a frequency far below every line's corner.
VLTP ltopp 0 DC {vcm} AC 1
VLTN ltopn 0 DC {vcm} AC 1
VLLO llow 0 0
VLHI lhigh 0 {vdd}
XLDP llow llow llow llow llow llow llow llow llow llow lp9 lp8 lp7 lp6 lp5 lp4 lp3 lp2 lp1 lp0
+ vrefp vrefn vdd 0 llow lpu llow lpq outsar_dac_driver
XLDN lhigh lhigh lhigh lhigh lhigh lhigh lhigh lhigh lhigh lhigh ln9 ln8 ln7 ln6 ln5 ln4 ln3 ln2 ln1 ln0
+ vrefp vrefn vdd 0 lhigh lnu lhigh lnq outsar_dac_driver
XLDAC ltopp ltopn lp9 lp8 lp7 lp6 lp5 lp4 lp3 lp2 lp1 lp0 ln9 ln8 ln7 ln6 ln5 ln4 ln3 ln2 ln1 ln0 vrefn lpu lnu
+ lpq lnq outsar_cdac
VVDD nvdd 0 {vdd}
VSL nslope 0 {slope}
VLL nlow 0 {level_low}
VLH nhigh 0 {level_high}

.tran 0.2n 525n
.control
set num_threads=1
ac lin 1 1meg 1meg
let y_high = -i(vltp)
let y_low = -i(vltn)
let line_tau_high = real(y_high)/(2*pi*1e6*imag(y_high))
let line_tau_low = real(y_low)/(2*pi*1e6*imag(y_low))
echo "line_tau_high = $&line_tau_high"
echo "line_tau_low = $&line_tau_low"

save v(clk) v(smp) v(nvdd) v(nslope) v(nlow) v(nhigh)
save v(hr0) v(hf0) v(hr1) v(hf1)
run
let half = v(nvdd)[0]/2
let rate = v(nslope)[0]
meas tran t_clk when v(clk)=$&half rise=8
meas tran t_smp when v(smp)=$&half fall=1
let clock_edge_ns = t_clk*1e9
let smp_delay_ns = (t_smp - t_clk)*1e9
echo "clock_edge_ns = $&clock_edge_ns"
echo "smp_delay_ns = $&smp_delay_ns"
* held values 20 ns after the edge: the difference of the rising and falling ramps' values is twice the
* slope times the delay to the instant the value was held
let t_held = t_clk + 20n
meas tran held_r0 find v(hr0) at=$&t_held
meas tran held_f0 find v(hf0) at=$&t_held
meas tran held_r1 find v(hr1) at=$&t_held
meas tran held_f1 find v(hf1) at=$&t_held
let level_low = v(nlow)[0]
let level_high = v(nhigh)[0]
echo "level_low = $&level_low"
echo "level_high = $&level_high"
let aperture_low_ns = (held_r0 - held_f0)/(2*rate)*1e9
let aperture_high_ns = (held_r1 - held_f1)/(2*rate)*1e9
echo "aperture_low_ns = $&aperture_low_ns"
echo "aperture_high_ns = $&aperture_high_ns"
.endc
.end
