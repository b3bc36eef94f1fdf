Outsar static bench: the whole ADC on transistors converting eight static inputs over +-0.88 V, the range ends and two over-range inputs
.include spice/outsar_adc.spice

.param lsb = {2*(vrefp-vrefn)/1024}
* The eight inputs and the range ends, in LSB. At the range ends (P1) a search that falls short of +-0.9 V
* reads 4 to 5 LSB wrong. Inputs beyond its reach all read 0 or 1535 and cannot show that.
.include tests/cases/static_inputs.spice
* The first conversion starts at the third CLK rise after RST_N is released (t0). Each input changes while
* the switches are off, 600 ns into the slot before its own, and holds through tracking even if the slot
* starts a cycle or two late.
.param t0=250n tc=1u ts=20n
* over-range input (case 3)
.param vov=1.0

VDD vdd 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}
VCLK clk 0 PULSE(0 {vdd} 62.5n 0.2n 0.2n 31.05n 62.5n)
VRST rst_n 0 PWL(0 0 105n 0 105.2n {vdd})
* one input a slot: slot 0 (not valid) at 0 V, slots 1 to 8 the static inputs, 9 and 10 the range ends,
* 11 and 12 over-range
VD vd 0 PWL(0 0
+ {t0+0*tc+600n} 0 {t0+0*tc+600n+ts} {n1*lsb}
+ {t0+1*tc+600n} {n1*lsb} {t0+1*tc+600n+ts} {n2*lsb}
+ {t0+2*tc+600n} {n2*lsb} {t0+2*tc+600n+ts} {n3*lsb}
+ {t0+3*tc+600n} {n3*lsb} {t0+3*tc+600n+ts} {n4*lsb}
+ {t0+4*tc+600n} {n4*lsb} {t0+4*tc+600n+ts} {n5*lsb}
+ {t0+5*tc+600n} {n5*lsb} {t0+5*tc+600n+ts} {n6*lsb}
+ {t0+6*tc+600n} {n6*lsb} {t0+6*tc+600n+ts} {n7*lsb}
+ {t0+7*tc+600n} {n7*lsb} {t0+7*tc+600n+ts} {n8*lsb}
+ {t0+8*tc+600n} {n8*lsb} {t0+8*tc+600n+ts} {ne1*lsb}
+ {t0+9*tc+600n} {ne1*lsb} {t0+9*tc+600n+ts} {ne2*lsb}
+ {t0+10*tc+600n} {ne2*lsb} {t0+10*tc+600n+ts} {-vov}
+ {t0+11*tc+600n} {-vov} {t0+11*tc+600n+ts} {vov})
BINP srcp 0 V = {vcm} + 0.5*v(vd)
BINN srcn 0 V = {vcm} - 0.5*v(vd)
* source resistance
RSP srcp vinp 100
RSN srcn vinn 100
XADC vinp vinn vrefp vrefn clk rst_n vdd cal d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ df11 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0 valid busy vdd 0 outsar_adc
* no calibration
VCAL cal 0 0
* LSB and supply as node voltages
VLSB nlsb 0 {lsb}
VVDD nvdd 0 {vdd}

* one transient for every input (R12)
.tran 0.2n {t0+12*tc+1050n}
.control
set num_threads=1
save v(vd) v(valid) v(xadc.smpb) v(nlsb) v(nvdd) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
run
let lsbv = v(nlsb)[0]
let half = v(nvdd)[0]/2
* the output code as a waveform: D10..D0 read at VDD/2
let dcode = 1024*(v(d10) gt half) + 512*(v(d9) gt half) + 256*(v(d8) gt half) + 128*(v(d7) gt half) + 64*(v(d6) gt half)
let dcode = dcode + 32*(v(d5) gt half) + 16*(v(d4) gt half) + 8*(v(d3) gt half) + 4*(v(d2) gt half) + 2*(v(d1) gt half) + (v(d0) gt half)
let maxerr = 0
let maxend = 0
let maxov = 0
let k = 1
* VALID pulse k belongs to the conversion whose sampling ended at SMP's fall k+1 (the first conversion after
* reset is not valid)
repeat 12
  let kf = k + 1
  meas tran tv when v(valid)=$&half rise=$&k
  meas tran tsm when v(xadc.smpb)=$&half fall=$&kf
  let tq = tv + 20n
  meas tran vin find v(vd) at=$&tsm
  meas tran code find dcode at=$&tq
  let code = floor(code + 0.5)
* ideal code, clipped
  let ideal = floor(768 + vin/lsbv + 0.5)
  if ideal lt 0
    let ideal = 0
  end
  if ideal gt 1535
    let ideal = 1535
  end
  let err = abs(code - ideal)
  if k le 8
    if err gt maxerr
      let maxerr = err
    end
  end
  if k gt 8
    if k le 10
      if err gt maxend
        let maxend = err
      end
    end
  end
  if k gt 10
    if err gt maxov
      let maxov = err
    end
  end
  let vinmv = vin*1000
  echo "conversion $&k: input $&vinmv mV, code $&code, ideal $&ideal"
  let k = k + 1
end
echo "code_error_lsb = $&maxerr"
echo "range_ends_lsb = $&maxend"
echo "overrange_lsb = $&maxov"
.endc
.end
