outsar_comparator speed bench: decision time, energy per decision, large inputs, kickback

Vdd vdd 0 {vdd}
Vss vss 0 0
* 16 MHz clock
Vclk clk 0 PULSE(0 {vdd} 10n 0.1n 0.1n 31.15n 62.5n)

* Inputs change mid-reset and alternate in sign, so the SR-latched outputs toggle at every decision.
* cycle: (INP, INN)
*  0: CM 0.6 +0.3 mV   1: CM 0.6 -0.3 mV   2: CM 1.1 +0.3 mV   3: CM 1.1 -0.3 mV
*  4: (1.25, 0.35)  5: (0.35, 1.25)  6: (1.25, 0.95)  7: (0.95, 1.25)  8: (0.65, 0.35)  9: (0.35, 0.65)
Vinp inp 0 PWL(0 0.60015 52.5n 0.60015 52.6n 0.59985 115n 0.59985 115.1n 1.10015 177.5n 1.10015
+ 177.6n 1.09985 240n 1.09985 240.1n 1.25 302.5n 1.25 302.6n 0.35 365n 0.35 365.1n 1.25 427.5n 1.25
+ 427.6n 0.95 490n 0.95 490.1n 0.65 552.5n 0.65 552.6n 0.35)
Vinn inn 0 PWL(0 0.59985 52.5n 0.59985 52.6n 0.60015 115n 0.60015 115.1n 1.09985 177.5n 1.09985
+ 177.6n 1.10015 240n 1.10015 240.1n 0.35 302.5n 0.35 302.6n 1.25 365n 1.25 365.1n 0.95 427.5n 0.95
+ 427.6n 1.25 490n 1.25 490.1n 0.35 552.5n 0.35 552.6n 0.65)

Xdut inp inn clk outp outn vdd vss outsar_comparator
Cloadp outp 0 10f
Cloadn outn 0 10f
* output latch opposite to the first decision
.ic v(outp)=0 v(outn)={vdd}

* Kickback instance on 8.1 pF top plates held only through 1 GOhm. Its own supply (Vddk) keeps it out of
* the energy figure.
Vk vkp 0 {vcm+0.005}
Vkn vkn 0 {vcm-0.005}
Rkp vkp tpp 1G
Rkn vkn tpn 1G
Ckp tpp 0 8.1p
Ckn tpn 0 8.1p
Vddk vddk 0 {vdd}
Xkick tpp tpn clk koutp koutn vddk vss outsar_comparator
.ic v(tpp)={vcm+0.005} v(tpn)={vcm-0.005}

.control
set num_threads=1
save v(vdd) v(clk) v(outp) v(outn) i(vdd) v(tpp) v(tpn)
tran 10p 640n uic
meas tran vddv find v(vdd) at=1n > /dev/null
let hv = vddv/2
let tmax = 0
let tlarge = 0
let nerr = 0

* decision times and errors, from CLK at 50% to the later output crossing VDD/2
let k = 0
while k < 10
  let tk = 10.05n + k*62.5n
  let ok = 1
  let tp = -1
  let tn = -1
  if k % 2 = 0
    meas tran tp when v(outp)=$&hv rise=1 td=$&tk > /dev/null
    meas tran tn when v(outn)=$&hv fall=1 td=$&tk > /dev/null
  else
    meas tran tp when v(outp)=$&hv fall=1 td=$&tk > /dev/null
    meas tran tn when v(outn)=$&hv rise=1 td=$&tk > /dev/null
  end
  if tp < 0
    let ok = 0
  end
  if tn < 0
    let ok = 0
  end
  if ok = 1
    let td = tp
    if tn > tp
      let td = tn
    end
    let td = td - tk
* a decision after the compare phase is an error
    if td > 31n
      let ok = 0
    end
  end
  if ok = 0
    let nerr = nerr + 1
  else
    if k < 4
      if td > tmax
        let tmax = td
      end
    else
      if td > tlarge
        let tlarge = td
      end
    end
  end
  let k = k + 1
end
echo "errors = $&nerr"
if nerr = 0
  let t_dec_ns = tmax*1e9
  let t_large_ns = tlarge*1e9
  echo "t_dec_ns = $&t_dec_ns"
  echo "t_large_ns = $&t_large_ns"
end

* energy over the four small-input decisions
meas tran qdd integ i(vdd) from=7.55n to=257.55n > /dev/null
let e_pj = -qdd*vddv/4*1e12
echo "e_pj = $&e_pj"

* kickback in cycle 1, the largest step of each top plate from its value before the edge
meas tran vp0 find v(tpp) at=72.5n > /dev/null
meas tran vn0 find v(tpn) at=72.5n > /dev/null
meas tran vpmin min v(tpp) from=72.5n to=103n > /dev/null
meas tran vnmin min v(tpn) from=72.5n to=103n > /dev/null
meas tran vpmax max v(tpp) from=72.5n to=103n > /dev/null
meas tran vnmax max v(tpn) from=72.5n to=103n > /dev/null
let kp = vp0 - vpmin
if vpmax - vp0 > kp
  let kp = vpmax - vp0
end
let kn = vn0 - vnmin
if vnmax - vn0 > kn
  let kn = vnmax - vn0
end
let kick_mv = kp*1e3
if kn > kp
  let kick_mv = kn*1e3
end
echo "kick_mv = $&kick_mv"
.endc
.end
