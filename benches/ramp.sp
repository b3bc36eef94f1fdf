Outsar ramp bench: the pre-set on inputs slewing at 2.77 V/us, whole ADC on transistors with comparator noise
* Use case 2 of the specification and design review R4. Run by benches/ramp.tcl, which measures the
* comparator's noise (benches/cmp_noise.sp) and decision time (benches/cmp_speed.sp) at the same corner first,
* writes the input source (RAMP_SOURCE) and the slot count (RAMP_SLOTS), and puts a seeded per-decision noise
* source of that rms in series with the comparator's positive input in its own copy of the top.
* Each slot after the first conversion ramps at 2.77 V/us, the peak slope of a 0.9 V, 490 kHz sine, from 100 ns
* before the polarity comparison (CMPCLK rises 187.5 ns into the slot) until 30 ns after the end of sampling,
* so the held input is never capped at +-0.3 V. Zero crossings sit 50 ns before, at and 30 ns after the start
* of the polarity comparison, and at six points over the comparator's decision time after it, where a late
* decision leaves the largest residue (about Vref/2 + 2.77 V/us x (Tpre - t_decision)); both slopes.
* Inputs through 100 ohm a side, the largest source resistance the datasheet allows.
* Figures: residue_mv, the largest |TOPP - TOPN| after the reset phase (just before the first conversion
* comparison, when the held input has been shifted by the compensation); tpre_pct, the largest time from the
* start of the polarity comparison (CMPCLK at the comparator rising through VDD/2, an upper bound on the time
* from the decision) to the end of sampling (SMP at the switches falling through VDD/2), in % of Ts = 1 us.
.include spice/outsar_adc.spice

.param t0=250n tc=1u

VDD vdd 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}
VCLK clk 0 PULSE(0 {vdd} 62.5n 0.2n 0.2n 31.05n 62.5n)
VRST rst_n 0 PWL(0 0 105n 0 105.2n {vdd})
RAMP_SOURCE
BINP srcp 0 V = {vcm} + 0.5*v(vd)
BINN srcn 0 V = {vcm} - 0.5*v(vd)
RSP srcp vinp 100
RSN srcn vinn 100
XADC vinp vinn vrefp vrefn clk rst_n d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid vdd 0 outsar_adc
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
