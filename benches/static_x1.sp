Outsar x1 static bench: the whole ADC on transistors with RANGE low, converting eight inputs over +-0.58 V, six around mid-scale, the x1 range ends and a +-0.7 V clip
.include spice/outsar_adc.spice
.include build/rtl_gain.spice

.param lsb = {2*(vrefp-vrefn)/1024}
.include tests/cases/static_x1_inputs.spice
.param t0=250n tc=1u ts=20n

VDD vdd 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}
VCLK clk 0 PULSE(0 {vdd} 62.5n 0.2n 0.2n 31.05n 62.5n)
VRST rst_n 0 PWL(0 0 105n 0 105.2n {vdd})
* x1 from reset on
VRANGE range 0 0
* one input a slot, changed 600 ns into the slot before: slot 0 (not valid) at 0 V, slots 1 to 8 the eight
* inputs, 9 to 14 around mid-scale, 15 and 16 the range ends, 17 and 18 the clip
VD vd 0 PWL(0 0
+ {t0+0*tc+600n} 0 {t0+0*tc+600n+ts} {n1*lsb}
+ {t0+1*tc+600n} {n1*lsb} {t0+1*tc+600n+ts} {n2*lsb}
+ {t0+2*tc+600n} {n2*lsb} {t0+2*tc+600n+ts} {n3*lsb}
+ {t0+3*tc+600n} {n3*lsb} {t0+3*tc+600n+ts} {n4*lsb}
+ {t0+4*tc+600n} {n4*lsb} {t0+4*tc+600n+ts} {n5*lsb}
+ {t0+5*tc+600n} {n5*lsb} {t0+5*tc+600n+ts} {n6*lsb}
+ {t0+6*tc+600n} {n6*lsb} {t0+6*tc+600n+ts} {n7*lsb}
+ {t0+7*tc+600n} {n7*lsb} {t0+7*tc+600n+ts} {n8*lsb}
+ {t0+8*tc+600n} {n8*lsb} {t0+8*tc+600n+ts} {s1*lsb}
+ {t0+9*tc+600n} {s1*lsb} {t0+9*tc+600n+ts} {s2*lsb}
+ {t0+10*tc+600n} {s2*lsb} {t0+10*tc+600n+ts} {s3*lsb}
+ {t0+11*tc+600n} {s3*lsb} {t0+11*tc+600n+ts} {s4*lsb}
+ {t0+12*tc+600n} {s4*lsb} {t0+12*tc+600n+ts} {s5*lsb}
+ {t0+13*tc+600n} {s5*lsb} {t0+13*tc+600n+ts} {s6*lsb}
+ {t0+14*tc+600n} {s6*lsb} {t0+14*tc+600n+ts} {ne1*lsb}
+ {t0+15*tc+600n} {ne1*lsb} {t0+15*tc+600n+ts} {ne2*lsb}
+ {t0+16*tc+600n} {ne2*lsb} {t0+16*tc+600n+ts} {-vclip}
+ {t0+17*tc+600n} {-vclip} {t0+17*tc+600n+ts} {vclip})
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

.tran 0.2n {t0+19*tc+50n}
.control
set num_threads=1
save v(vd) v(valid) v(xadc.smpb) v(nlsb) v(nvdd) v(nx1lo) v(nx1hi)
save v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
run
let lsbv = v(nlsb)[0]
let half = v(nvdd)[0]/2
let x1lo = v(nx1lo)[0]
let x1hi = v(nx1hi)[0]
let dcode = 1024*(v(d10) gt half) + 512*(v(d9) gt half) + 256*(v(d8) gt half) + 128*(v(d7) gt half) + 64*(v(d6) gt half)
let dcode = dcode + 32*(v(d5) gt half) + 16*(v(d4) gt half) + 8*(v(d3) gt half) + 4*(v(d2) gt half) + 2*(v(d1) gt half) + (v(d0) gt half)
let maxerr = 0
let maxmid = 0
let maxend = 0
let maxclip = 0
let k = 1
repeat 18
  let kf = k + 1
  meas tran tv when v(valid)=$&half rise=$&k
  meas tran tsm when v(xadc.smpb)=$&half fall=$&kf
  let tq = tv + 20n
  meas tran vin find v(vd) at=$&tsm
  meas tran code find dcode at=$&tq
  let code = floor(code + 0.5)
* ideal code, clipped at the x1 ends
  let ideal = floor(768 + vin/lsbv + 0.5)
  if ideal lt x1lo
    let ideal = x1lo
  end
  if ideal gt x1hi
    let ideal = x1hi
  end
  let err = abs(code - ideal)
  if k le 14
    if err gt maxerr
      let maxerr = err
    end
  end
  if k gt 8
    if k le 14
      if err gt maxmid
        let maxmid = err
      end
    end
  end
  if k gt 14
    if k le 16
      if err gt maxend
        let maxend = err
      end
    end
  end
  if k gt 16
    if err gt maxclip
      let maxclip = err
    end
  end
  let vinmv = vin*1000
  echo "conversion $&k: input $&vinmv mV, code $&code, ideal $&ideal"
  let k = k + 1
end
echo "code_error_lsb = $&maxerr"
echo "mid_error_lsb = $&maxmid"
echo "range_ends_lsb = $&maxend"
echo "clip_lsb = $&maxclip"
.endc
.end
