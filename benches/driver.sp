Outsar driver bench: settling of an MSB-half driver into its capacitor line (design review R3, R10)
.include spice/outsar_adc.spice
VDD vdd 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}
* top plates held at VCM, as the tracking switch holds them in the pre-set
VTOP topp 0 {vcm}
VTON topn 0 {vcm}

* MSBL step through a logic buffer
VIN8 in8l 0 PWL(0 {vdd} 10n {vdd} 10.2n 0 60n 0 60.2n {vdd})
XB8 in8l in8 vdd 0 outsar_buf
* IN high puts a line at VREFN (DP = ~BP). Line 9 stays at VREFP and the others at VREFN.
XDRV 0 in8 vdd vdd vdd vdd vdd vdd vdd vdd bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vrefp vrefn vdd 0 vdd bpu vdd bpq
+ outsar_dac_driver
XDAC topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn bpu vrefn
+ bpq vrefn outsar_cdac
VVDD nvdd 0 {vdd}
.tran 0.02n 110n
.control
set num_threads=1
run

* time constants, input at VDD/2 to 63.2% of the line's swing
let half = v(nvdd)[0]/2
let vp = v(vrefp)[0]
let vn = v(vrefn)[0]
let vr = vn + 0.632*(vp - vn)
let vf = vp - 0.632*(vp - vn)
meas tran tin1 when v(in8)=$&half fall=1
meas tran tr when v(bp8)=$&vr rise=1
meas tran tin2 when v(in8)=$&half rise=1
meas tran tf when v(bp8)=$&vf fall=1
let taur = (tr - tin1)*1e9
let tauf = (tf - tin2)*1e9
let tau_ns = taur
if tauf gt tau_ns
  let tau_ns = tauf
end

* settling: 0.25 mV on the line is 0.06 mV (0.05 LSB) on the top plate
let eh = abs(v(bp8) - vp)
let el = abs(v(bp8) - vn)
meas tran sr when eh=0.25m fall=last from=10n to=59n
meas tran sf when el=0.25m fall=last from=60n to=109n
let settle_r = (sr - tin1)*1e9
let settle_f = (sf - tin2)*1e9
let settle_ns = settle_r
if settle_f gt settle_ns
  let settle_ns = settle_f
end
echo "tau_ns = $&tau_ns"
echo "settle_ns = $&settle_ns"
.endc
.end
