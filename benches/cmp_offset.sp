outsar_comparator offset bench: DC input bisected inside one run
* The comparator alone with the run's fixed-seed mismatch draw, common mode at VCM. The differential input
* Vd is altered between short transients (two clock cycles each, no reset or reload): 12 bisection steps
* over +-40 mV (resolution 0.02 mV). offset_mv = the differential input (INP - INN) at which the decision
* flips, signed, in mV. A decision is read as OUTP - OUTN at the end of the second compare phase.

Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 PULSE(0 {vdd} 5n 0.1n 0.1n 31.15n 62.5n)
Vcm cm 0 {vcm}
Vd dn 0 dc 0
Einp inp cm dn 0 0.5
Einn inn cm dn 0 -0.5
Xdut inp inn clk outp outn vdd vss outsar_comparator
Cloadp outp 0 10f
Cloadn outn 0 10f

.control
set num_threads=1
save v(outp) v(outn)
let lo = -40m
let hi = 40m
let nok = 0
let k = 0
while k < 12
  let mid = (lo + hi)/2
  alter Vd dc = $&mid
  tran 20p 98n
  let dv = v(outp) - v(outn)
  let dec = 0
  meas tran dec find dv at=97n > /dev/null
  if dec > 0.5
    let hi = mid
    let nok = nok + 1
  else
    if dec < -0.5
      let lo = mid
      let nok = nok + 1
    end
  end
  destroy
  let k = k + 1
end
if nok = 12
  let offset_mv = (lo + hi)/2*1e3
  echo "offset_mv = $&offset_mv"
end
.endc
.end
