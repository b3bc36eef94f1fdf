Outsar ramp bench: the pre-set on inputs slewing at 2.77 V/us, whole ADC on transistors with comparator noise
* Use case 2 of the specification and design review R4. Run by benches/ramp.py, which first runs the
* comparator noise bench (benches/cmp_noise.sp) at the same corner and puts its input-referred rms into
* vn_cmp_set below; the ADC's seeded per-decision noise source (vn_cmp) then carries that noise, so a decision
* near zero goes either way as it would on silicon.
* Six conversions after the first: rising and falling ramps at 2.77 V/us, the peak slope of a 0.9 V, 490 kHz
* sine. Each ramp runs at full slope from 100 ns before the polarity comparison (CMPCLK rises at 187.5 ns into
* the conversion) until 30 ns after the end of sampling (250 ns), so it is never capped at +-0.3 V; its zero
* crossing is placed 50 ns before, at, and 30 ns after the start of the polarity comparison, so that the held
* inputs pass +-0.3 V (0.31 V, 0.17 V and 0.09 V from the crossing, of either sign).
* Inputs through 100 ohm a side, the largest source resistance the datasheet allows.
* Figures: residue_mv, the largest |TOPP - TOPN| after the reset phase (just before the first conversion
* comparison, when the held input has been shifted by the compensation); tpre_pct, the largest time from the
* start of the polarity comparison (CMPCLK at the comparator rising through VDD/2, an upper bound on the time
* from the decision) to the end of sampling (SMP at the switches falling through VDD/2), in % of Ts = 1 us.
.include spice/outsar_adc.spice

.param vn_cmp_set = VN_CMP_FROM_NOISE_RUN
.param t0=250n tc=1u slope=2.77e6
* polarity comparison starts 187.5 ns into a slot; the ramp window is [tp-100n, tp+92.5n]
.param tp=187.5n ta=87.5n tb=280n
* zero-crossing offsets from the polarity comparison: before, at and after
.param d1=-50n d2=0 d3=30n

VDD vdd 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}
VCLK clk 0 PULSE(0 {vdd} 62.5n 0.2n 0.2n 31.05n 62.5n)
VRST rst_n 0 PWL(0 0 105n 0 105.2n {vdd})
* slot k (1..6) ramps with slope s and crossing at t0 + k*tc + tp + d: value s*(t - tcross) inside
* [t0+k*tc+ta, t0+k*tc+tb], held outside, moved to the next start 600 ns into the slot
VD vd 0 PWL(0 0
+ {t0+0*tc+600n} 0
+ {t0+0*tc+620n} {slope*(ta-tp-d1)} {t0+1*tc+ta} {slope*(ta-tp-d1)} {t0+1*tc+tb} {slope*(tb-tp-d1)} {t0+1*tc+600n} {slope*(tb-tp-d1)}
+ {t0+1*tc+620n} {slope*(ta-tp-d2)} {t0+2*tc+ta} {slope*(ta-tp-d2)} {t0+2*tc+tb} {slope*(tb-tp-d2)} {t0+2*tc+600n} {slope*(tb-tp-d2)}
+ {t0+2*tc+620n} {slope*(ta-tp-d3)} {t0+3*tc+ta} {slope*(ta-tp-d3)} {t0+3*tc+tb} {slope*(tb-tp-d3)} {t0+3*tc+600n} {slope*(tb-tp-d3)}
+ {t0+3*tc+620n} {-slope*(ta-tp-d1)} {t0+4*tc+ta} {-slope*(ta-tp-d1)} {t0+4*tc+tb} {-slope*(tb-tp-d1)} {t0+4*tc+600n} {-slope*(tb-tp-d1)}
+ {t0+4*tc+620n} {-slope*(ta-tp-d2)} {t0+5*tc+ta} {-slope*(ta-tp-d2)} {t0+5*tc+tb} {-slope*(tb-tp-d2)} {t0+5*tc+600n} {-slope*(tb-tp-d2)}
+ {t0+5*tc+620n} {-slope*(ta-tp-d3)} {t0+6*tc+ta} {-slope*(ta-tp-d3)} {t0+6*tc+tb} {-slope*(tb-tp-d3)} {t0+6*tc+600n} {-slope*(tb-tp-d3)})
BINP srcp 0 V = {vcm} + 0.5*v(vd)
BINN srcn 0 V = {vcm} - 0.5*v(vd)
RSP srcp vinp 100
RSN srcn vinn 100
XADC vinp vinn vrefp vrefn clk rst_n d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid vdd 0 outsar_adc vn_cmp={vn_cmp_set}
VVDD nvdd 0 {vdd}

.tran 0.2n {t0+6*tc+450n}
.control
set num_threads=1
save v(vd) v(xadc.topp) v(xadc.topn) v(xadc.smpb) v(xadc.cmpclkb) v(nvdd)
run
let vdiff = v(xadc.topp) - v(xadc.topn)
let half = v(nvdd)[0]/2
let maxres = 0
let maxtpre = 0
let k = 1
repeat 6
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
