Outsar range-change bench: RANGE switched between conversions both ways and in the middle of two conversions, inputs that read differently in the two ranges
.include spice/outsar_adc.spice
.include build/rtl_gain.spice

.param lsb = {2*(vrefp-vrefn)/1024}
.param t0=250n tc=1u ts=20n
.param vbig=0.75
* RANGE edges: between conversions at 900 ns into a slot, in the last cycles of one conversion and before the
* rising edge that samples RANGE, and in the middle of a conversion at 400 ns, after its pre-set and shift
.param tbetween=900n tmiddle=400n

VDD vdd 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}
VCLK clk 0 PULSE(0 {vdd} 62.5n 0.2n 0.2n 31.05n 62.5n)
VRST rst_n 0 PWL(0 0 105n 0 105.2n {vdd})

* slot: range, input, code
*  0: x1.5, +0.75 V, not valid         1: x1.5, +0.75 V, 1408
*  2: x1, +0.75 V, top end of x1        3: x1.5, -0.75 V, 128 (RANGE falls in its middle)
*  4: x1, -0.75 V, bottom end of x1     5: x1.5, +0.75 V, 1408 (RANGE rose in the middle of slot 4)
VRANGE range 0 PWL(0 {vdd}
+ {t0+1*tc+tbetween} {vdd} {t0+1*tc+tbetween+0.2n} 0
+ {t0+2*tc+tbetween} 0 {t0+2*tc+tbetween+0.2n} {vdd}
+ {t0+3*tc+tmiddle} {vdd} {t0+3*tc+tmiddle+0.2n} 0
+ {t0+4*tc+tmiddle} 0 {t0+4*tc+tmiddle+0.2n} {vdd})
VD vd 0 PWL(0 {vbig}
+ {t0+2*tc+600n} {vbig} {t0+2*tc+600n+ts} {-vbig}
+ {t0+4*tc+600n} {-vbig} {t0+4*tc+600n+ts} {vbig})
BINP srcp 0 V = {vcm} + 0.5*v(vd)
BINN srcn 0 V = {vcm} - 0.5*v(vd)
* source resistance
RSP srcp vinp 100
RSN srcn vinn 100
XADC vinp vinn vrefp vrefn clk rst_n range cal d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ df11 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0 valid busy vdd 0 outsar_adc
* no calibration
VCAL cal 0 0
VLSB nlsb 0 {lsb}
VVDD nvdd 0 {vdd}
* x1 ends: the logic's arithmetic at c = 0 and 1023
VX1LO nx1lo 0 {x1_end_lo}
VX1HI nx1hi 0 {x1_end_hi}

.tran 0.2n {t0+6*tc+50n}
.control
set num_threads=1
save v(vd) v(valid) v(range) v(xadc.smpb) v(nlsb) v(nvdd) v(nx1lo) v(nx1hi)
save v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
run
let lsbv = v(nlsb)[0]
let half = v(nvdd)[0]/2
let x1lo = v(nx1lo)[0]
let x1hi = v(nx1hi)[0]
let dcode = 1024*(v(d10) gt half) + 512*(v(d9) gt half) + 256*(v(d8) gt half) + 128*(v(d7) gt half) + 64*(v(d6) gt half)
let dcode = dcode + 32*(v(d5) gt half) + 16*(v(d4) gt half) + 8*(v(d3) gt half) + 4*(v(d2) gt half) + 2*(v(d1) gt half) + (v(d0) gt half)

let maxerr = 0
let wrong = 0
let k = 1
repeat 5
  let kf = k + 1
  meas tran tv when v(valid)=$&half rise=$&k
  meas tran tsm when v(xadc.smpb)=$&half fall=$&kf
  let tq = tv + 20n
  meas tran vin find v(vd) at=$&tsm
  meas tran code find dcode at=$&tq
  let code = floor(code + 0.5)
  let ideal = floor(768 + vin/lsbv + 0.5)
  let wide = ideal
  if wide lt 0
    let wide = 0
  end
  if wide gt 1535
    let wide = 1535
  end
  let narrow = ideal
  if narrow lt x1lo
    let narrow = x1lo
  end
  if narrow gt x1hi
    let narrow = x1hi
  end
* conversions 1, 3 and 5 in x1.5, 2 and 4 in x1
  let inrange = k % 2
  if inrange gt 0.5
    let own = wide
    let other = narrow
  else
    let own = narrow
    let other = wide
  end
  let err = abs(code - own)
  if err gt maxerr
    let maxerr = err
  end
* a code nearer the other range's reading than its own
  if abs(code - other) lt err
    let wrong = wrong + 1
  end
  let vinmv = vin*1000
  echo "conversion $&k: range $&inrange, input $&vinmv mV, code $&code, expected $&own, other range $&other"
  let k = k + 1
end
echo "code_error_lsb = $&maxerr"
echo "wrong_range = $&wrong"
.endc
.end
