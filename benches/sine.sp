Outsar sine bench: the whole ADC on transistors converting a stretch of the model bench's coherent sine
* benches/sine.tcl writes the sine's amplitude, frequency and sample count into its copy of this deck.
.include spice/outsar_adc.spice

.param lsb = {2*(vrefp-vrefn)/1024}
.param amplitude=SINE_AMPLITUDE frequency=SINE_FREQUENCY
.param t0=250n tc=1u

VDD vdd 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}
VCLK clk 0 PULSE(0 {vdd} 62.5n 0.2n 0.2n 31.05n 62.5n)
VRST rst_n 0 PWL(0 0 105n 0 105.2n {vdd})

* differential sine around VCM from time 0, no noise
VD vd 0 SIN(0 {amplitude} {frequency})
BINP srcp 0 V = {vcm} + 0.5*v(vd)
BINN srcn 0 V = {vcm} - 0.5*v(vd)
* source resistance
RSP srcp vinp 100
RSN srcn vinn 100
XADC vinp vinn vrefp vrefn clk rst_n vdd cal d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ df11 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0 valid busy vdd 0 outsar_adc
* no calibration
VCAL cal 0 0
VLSB nlsb 0 {lsb}
VVDD nvdd 0 {vdd}

* the first conversion (not valid) and SINE_SAMPLES more, up to the last VALID code
.tran 0.2n {t0+SINE_SAMPLES*tc+980n}
.control
set num_threads=1
save v(vd) v(valid) v(xadc.smpb) v(nlsb) v(nvdd) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
run
let lsbv = v(nlsb)[0]
let half = v(nvdd)[0]/2
* the output code as a waveform: D10..D0 read at VDD/2
let dcode = 1024*(v(d10) gt half) + 512*(v(d9) gt half) + 256*(v(d8) gt half) + 128*(v(d7) gt half) + 64*(v(d6) gt half)
let dcode = dcode + 32*(v(d5) gt half) + 16*(v(d4) gt half) + 8*(v(d3) gt half) + 4*(v(d2) gt half) + 2*(v(d1) gt half) + (v(d0) gt half)
let k = 1
* VALID pulse k belongs to the conversion whose sampling ended at SMP's fall k+1
repeat SINE_SAMPLES
  let kf = k + 1
  meas tran tv when v(valid)=$&half rise=$&k
  meas tran tsm when v(xadc.smpb)=$&half fall=$&kf
  let tq = tv + 20n
  meas tran vin find v(vd) at=$&tsm
  meas tran code find dcode at=$&tq
  let code = floor(code + 0.5)
  let vinmv = vin*1000
  let tns = tsm*1e9
  echo "sample $&k: sampled at $&tns ns, input $&vinmv mV, code $&code"
  let k = k + 1
end
.endc
.end
