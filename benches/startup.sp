Outsar start-up bench: VDD ramped from 0 with empty boost capacitors, RST_N released while VDD is still rising
.include spice/outsar_adc.spice
.param lsb = {2*(vrefp-vrefn)/1024}
.param vin = 0.5
* RST_N released while VDD is at 60% (F4)
.param trst = 0.6u

* supply, references and input ramp up together
VDD vdd 0 PWL(0 0 1u {vdd})
VREFP vrefp 0 PWL(0 0 1u {vrefp})
VREFN vrefn 0 PWL(0 0 1u {vrefn})
* CLK and RST_N follow VDD
VCLK1 clk1 0 PULSE(0 1 62.5n 0.2n 0.2n 31.05n 62.5n)
BCLK clk 0 V = v(vdd)*v(clk1)
BRST rst_n 0 V = v(vdd)*min(max((time - {trst})/0.2n, 0), 1)
BINP srcp 0 V = v(vrefn)/{vrefn}*({vcm} + 0.5*{vin})
BINN srcn 0 V = v(vrefn)/{vrefn}*({vcm} - 0.5*{vin})
* source resistance
RSP srcp vinp 100
RSN srcn vinn 100
XADC vinp vinn vrefp vrefn clk rst_n vdd cal d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ df11 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0 valid busy vdd 0 outsar_adc
* no calibration
VCAL cal 0 0
VVDD nvdd 0 {vdd}
VLSB nlsb 0 {lsb}
VTR ntr 0 {trst}
* Every node starts at 0 V (uic), so the boost capacitors start empty (R6).
.tran 0.2n 4.9u uic
.control
set num_threads=1
save v(valid) v(nvdd) v(nlsb) v(ntr) v(xadc.smpb) v(xadc.xswp.bt) v(xadc.xswp.bb) v(xadc.xswn.bt) v(xadc.xswn.bb)
save v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
run
let half = v(nvdd)[0]/2
let lsbv = v(nlsb)[0]
let trst = v(ntr)[0]
let ideal = floor(768 + 0.5/lsbv + 0.5)
* the output code as a waveform: D10..D0 read at VDD/2
let dcode = 1024*(v(d10) gt half) + 512*(v(d9) gt half) + 256*(v(d8) gt half) + 128*(v(d7) gt half) + 64*(v(d6) gt half)
let dcode = dcode + 32*(v(d5) gt half) + 16*(v(d4) gt half) + 8*(v(d3) gt half) + 4*(v(d2) gt half) + 2*(v(d1) gt half) + (v(d0) gt half)
let vvalid = v(valid)
let vsmp = v(xadc.smpb)
let tall = time

* VALID pulses and the first conversions' track starts, from the waveform itself
let npulse = 0
let nfirst = 0
let worst = 0
let tfirst = -1
let ntrack = 0
let ttrack2 = -1
let n = length(tall)
let i = 1
while i lt n
  let im = i - 1
  let s0 = vsmp[$&im]
  let s1 = vsmp[$&i]
  let v0 = vvalid[$&im]
  let v1 = vvalid[$&i]
  let tnow = tall[$&i]
  if s0 lt half
    if s1 ge half
      let ntrack = ntrack + 1
      if ntrack eq 2
        let ttrack2 = tnow
      end
    end
  end
  if v0 lt half
    if v1 ge half
      let npulse = npulse + 1
* a pulse after RST_N rises and before the second track is in the first conversion (P2)
      if tnow gt trst
        if ttrack2 lt 0
          let nfirst = nfirst + 1
        end
      end
      if tfirst lt 0
        let tfirst = tnow
      end
      let tq = tnow + 20n
      meas tran code find dcode at=$&tq
      let code = floor(code + 0.5)
      let err = abs(code - ideal)
      if err gt worst
        let worst = err
      end
      echo "VALID pulse $&npulse at $&tnow s: code $&code, ideal $&ideal"
    end
  end
  let i = i + 1
end
if tfirst lt 0
  echo "no VALID pulse in the run: no figures"
end

* the first VALID-flagged conversion's track starts at the last SMP rise before its VALID (15 cycles earlier)
let tlo = tfirst - 1000n
meas tran ttrack when v(xadc.smpb)=$&half rise=1 from=$&tlo
* boost capacitors (BT - BB) just before that track
let tb = ttrack - 1n
meas tran vbp find v(xadc.xswp.bt) at=$&tb
meas tran vbbp find v(xadc.xswp.bb) at=$&tb
meas tran vbn find v(xadc.xswn.bt) at=$&tb
meas tran vbbn find v(xadc.xswn.bb) at=$&tb
meas tran vddt find v(nvdd) at=$&tb
let boostp = vbp - vbbp
let boostn = vbn - vbbn
let boost = boostp
if boostn lt boostp
  let boost = boostn
end
let boost_ratio = boost/vddt
echo "first VALID-flagged track at $&ttrack s: boost capacitors $&boostp V and $&boostn V"
echo "first_valid_pulses = $&nfirst"
echo "code_error_lsb = $&worst"
echo "boost_ratio = $&boost_ratio"
.endc
.end
