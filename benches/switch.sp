outsar_bootstrap switch bench: Ron over VIN, Vgs at end of track, turn-off, hold leakage, pre-set kick, power

* VDD ramps up with every capacitor empty (R6)
VDD vdd 0 PWL(0 0 20n {vdd})
VSS vss 0 0
* tracks at 50 ns + k us
VSMP smp 0 PULSE(0 {vdd} 50n 0.2n 0.2n 249.8n 1u)

* Input, moved in the holds. The holds of periods 0 and 1 see the whole input range across the switch.
VSRC src 0 PWL(0 1.25 305n 1.25 307n 0.35 1305n 0.35 1307n 1.25
+ 3700n 1.25 3702n 0.35 4700n 0.35 4702n 0.50 5700n 0.50 5702n 0.65 6700n 0.65 6702n 0.80
+ 7700n 0.80 7702n 0.95 8700n 0.95 8702n 1.10 9700n 1.10 9702n 1.25)
RSRC src vin 100

XSW vin vout smp vdd vss outsar_bootstrap

* top-plate load, CK an MSB half
CL vout 0 6.1p
CK vout kb 2.0p
* pre-set kicks of +-148 mV (Vref on an MSB half) in periods 2 and 3, 29 ns before the track ends
VK kb 0 PWL(0 0 2271n 0 2273n 0.6 3271n 0.6 3273n 0)

* Ron test current, drawn from VOUT while tracking in periods 4 to 10
IT vout 0 PWL(0 0
+ 4150n 0 4155n 50u 4205n 50u 4215n -50u 4255n -50u 4260n 0
+ 5150n 0 5155n 50u 5205n 50u 5215n -50u 5255n -50u 5260n 0
+ 6150n 0 6155n 50u 6205n 50u 6215n -50u 6255n -50u 6260n 0
+ 7150n 0 7155n 50u 7205n 50u 7215n -50u 7255n -50u 7260n 0
+ 8150n 0 8155n 50u 8205n 50u 8215n -50u 8255n -50u 8260n 0
+ 9150n 0 9155n 50u 9205n 50u 9215n -50u 9255n -50u 9260n 0
+ 10150n 0 10155n 50u 10205n 50u 10215n -50u 10255n -50u 10260n 0)

* effective Vgs, the gate over the lower terminal (off below 0)
BVGS vgsn 0 V = v(xsw.g) - min(v(vin), v(vout))
* kick residual against the ideal source value, and the drop across the switch
BKR kres 0 V = v(vout) - v(src)
BDV dv 0 V = v(vin) - v(vout)

.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear
.tran 0.05n 10300n 0 0.2n

.control
set num_threads=1
save v(vout) v(vgsn) v(kres) v(dv) v(vdd) i(VDD)
run
* Vgs at the end of tracks 0 and 10, VIN = 1.25 V (track 0 is the first after power-up)
meas tran vgs_k0 find v(vgsn) at=299.9n
meas tran vgs_k10 find v(vgsn) at=10299.9n
* turn-off, SMP at half swing to the gate crossing the lower terminal
meas tran toff_k0 trig at=300.1n targ v(vgsn) val=0 fall=1 td=300.1n
meas tran toff_k1 trig at=1300.1n targ v(vgsn) val=0 fall=1 td=1300.1n
* held-node drift, from 12 ns after SMP falls (VIN moves at 5 to 7 ns) to the end of the hold
meas tran vh_a0 find v(vout) at=312n
meas tran vh_a1 find v(vout) at=1049.9n
meas tran vh_b0 find v(vout) at=1312n
meas tran vh_b1 find v(vout) at=2049.9n
* pre-set kick residual, 27 ns after the kick starts, against the ideal source value
meas tran kres_p find v(kres) at=2298n
meas tran kres_n find v(kres) at=3298n
* Ron, the drop across the switch at +50 uA and -50 uA
meas tran dp4 find v(dv) at=4200n
meas tran dn4 find v(dv) at=4250n
meas tran dp5 find v(dv) at=5200n
meas tran dn5 find v(dv) at=5250n
meas tran dp6 find v(dv) at=6200n
meas tran dn6 find v(dv) at=6250n
meas tran dp7 find v(dv) at=7200n
meas tran dn7 find v(dv) at=7250n
meas tran dp8 find v(dv) at=8200n
meas tran dn8 find v(dv) at=8250n
meas tran dp9 find v(dv) at=9200n
meas tran dn9 find v(dv) at=9250n
meas tran dp10 find v(dv) at=10200n
meas tran dn10 find v(dv) at=10250n
* supply power over period 1
meas tran ivdd avg i(VDD) from=1050n to=2050n
meas tran vddv avg v(vdd) from=1050n to=2050n
let i_t = 50e-6
let r4 = (dp4 - dn4) / (2 * i_t)
let r5 = (dp5 - dn5) / (2 * i_t)
let r6 = (dp6 - dn6) / (2 * i_t)
let r7 = (dp7 - dn7) / (2 * i_t)
let r8 = (dp8 - dn8) / (2 * i_t)
let r9 = (dp9 - dn9) / (2 * i_t)
let r10 = (dp10 - dn10) / (2 * i_t)
let ron_ohm = r4
if r5 > ron_ohm
  let ron_ohm = r5
end
if r6 > ron_ohm
  let ron_ohm = r6
end
if r7 > ron_ohm
  let ron_ohm = r7
end
if r8 > ron_ohm
  let ron_ohm = r8
end
if r9 > ron_ohm
  let ron_ohm = r9
end
if r10 > ron_ohm
  let ron_ohm = r10
end
let ron_1v25 = r10
let ron_0v35 = r4
let vgs_first = vgs_k0
let vgs_end = vgs_k10
if vgs_k0 < vgs_end
  let vgs_end = vgs_k0
end
let toff_ns = toff_k0 * 1e9
if toff_k1 * 1e9 > toff_ns
  let toff_ns = toff_k1 * 1e9
end
* drift over 738 ns, scaled to the whole hold
let leak_a = abs(vh_a1 - vh_a0)
let leak_b = abs(vh_b1 - vh_b0)
let leak_uv = leak_a * 1e6 * 750 / 738
if leak_b > leak_a
  let leak_uv = leak_b * 1e6 * 750 / 738
end
let kick_mv = abs(kres_p) * 1e3
if abs(kres_n) > abs(kres_p)
  let kick_mv = abs(kres_n) * 1e3
end
let power_uw = -ivdd * vddv * 1e6
echo "ron_ohm = $&ron_ohm"
echo "ron_0v35_ohm = $&ron_0v35"
echo "ron_1v25_ohm = $&ron_1v25"
echo "vgs_end = $&vgs_end"
echo "vgs_first = $&vgs_first"
echo "toff_ns = $&toff_ns"
echo "leak_uv = $&leak_uv"
echo "kick_mv = $&kick_mv"
echo "power_uw = $&power_uw"
.endc
.end
