Outsar ramp bench: the pre-set on inputs slewing at 2.77 V/us, whole ADC on transistors with comparator noise
* benches/ramp.tcl puts the comparator's noise source in its own copy of the top (F5).
.include spice/outsar_adc.spice

.param t0=250n tc=1u

VDD vdd 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}
VCLK clk 0 PULSE(0 {vdd} 62.5n 0.2n 0.2n 31.05n 62.5n)
VRST rst_n 0 PWL(0 0 105n 0 105.2n {vdd})

* input ramps, one a slot, written by benches/ramp.tcl (R4, F3)
RAMP_SOURCE
BINP srcp 0 V = {vcm} + 0.5*v(vd)
BINN srcn 0 V = {vcm} - 0.5*v(vd)
* source resistance
RSP srcp vinp 100
RSN srcn vinn 100
XADC vinp vinn vrefp vrefn clk rst_n vdd cal d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ df11 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0 valid busy vdd 0 outsar_adc
* no calibration
VCAL cal 0 0
VVDD nvdd 0 {vdd}

.tran 0.2n {t0+RAMP_SLOTS*tc+450n}
.control
set num_threads=1
save v(vd) v(xadc.topp) v(xadc.topn) v(xadc.smpb) v(xadc.cmpclkb) v(nvdd)
run
let vdiff = v(xadc.topp) - v(xadc.topn)
let half = v(nvdd)[0]/2
let maxres = 0
let maxtpre = 0
let k = 1
repeat RAMP_SLOTS
  let kf = k + 1
* end of sampling of slot k: SMP's fall k+1 (slot 0 is the first conversion)
  meas tran tsm when v(xadc.smpb)=$&half fall=$&kf
* start of the polarity comparison: the last CMPCLK rise before the end of sampling, 62.5 ns earlier at most
  let tlo = tsm - 70n
  meas tran tpol when v(xadc.cmpclkb)=$&half rise=1 from=$&tlo
* held residue just before the first conversion comparison (CMPCLK rises 62.5 ns after the end of sampling)
  let tq = tsm + 61n
  meas tran vres find vdiff at=$&tq
  meas tran vheld find v(vd) at=$&tsm
  let res = abs(vres)*1000
  let tpre = (tsm - tpol)/1u*100
  if res gt maxres
    let maxres = res
  end
  if tpre gt maxtpre
    let maxtpre = tpre
  end
  let heldmv = vheld*1000
  echo "slot $&k: input at the end of sampling $&heldmv mV, residue $&res mV, Tpre $&tpre %"
  let k = k + 1
end
echo "residue_mv = $&maxres"
echo "tpre_pct = $&maxtpre"
.endc
.end
