Outsar driver bench: settling of an MSB-half driver into its capacitor line (design review R3, R10)
* One driver bank and the capacitor arrays; the top plates held at VCM, as the tracking switch holds them
* during the pre-set. IN[8] (MSBL) steps low then high with 0.2 ns edges from a logic buffer, so the 256-unit
* line (2.0 pF) swings from VREFN to VREFP and back; the other lines stay put.
* Figures: tau_ns, the larger of the rise and fall time constants (input at VDD/2 to the line at 63.2% of its
* swing); settle_ns, the larger time to come within 0.25 mV of the final level (0.06 mV, 0.05 LSB, on the top
* plate), which the pre-set must meet in the 29 ns before the end of sampling.
.include spice/outsar_adc.spice
VDD vdd 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}
VTOP topp 0 {vcm}
VTON topn 0 {vcm}
* DP = ~BP: IN high puts the line at VREFN. Lines 9 and 7..0 fixed: 9 at VREFP (IN low), the rest at VREFN.
VIN8 in8l 0 PWL(0 {vdd} 10n {vdd} 10.2n 0 60n 0 60.2n {vdd})
XB8 in8l in8 vdd 0 outsar_buf
XDRV 0 in8 vdd vdd vdd vdd vdd vdd vdd vdd bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vrefp vrefn vdd 0 vdd bpu outsar_dac_driver
XDAC topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn bpu vrefn outsar_cdac
VVDD nvdd 0 {vdd}
.tran 0.02n 110n
.control
set num_threads=1
run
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
