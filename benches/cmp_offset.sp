outsar_comparator offset bench: DC input bisected inside one run

Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 PULSE(0 {vdd} 5n 0.1n 0.1n 31.15n 62.5n)
Vcm cm 0 {vcm}
* differential input, altered between transients
Vd dn 0 dc 0
Einp inp cm dn 0 0.5
Einn inn cm dn 0 -0.5
Xdut inp inn clk outp outn vdd vss outsar_comparator
Cloadp outp 0 10f
Cloadn outn 0 10f

.control
set num_threads=1
save v(outp) v(outn)
* Each step is a short transient in the same run, with no reset or reload, so the models are parsed once (R12).
let lo = -40m
let hi = 40m
let nok = 0
let k = 0
while k < 12
  let mid = (lo + hi)/2
  alter Vd dc = $&mid
  tran 20p 98n
* decision at the end of the second compare phase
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
