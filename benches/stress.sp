outsar_bootstrap stress bench: largest terminal voltages of every device with full-scale and over-range steps (R9)

VDD vdd 0 {vdd}
VSS vss 0 0
VSMP smp 0 PULSE(0 {vdd} 50n 0.2n 0.2n 249.8n 1u)
* full-scale steps in periods 0 to 3, then 10% over-range, each 10 ns before its track
VSRC src 0 PWL(0 1.25 1040n 1.25 1041n 0.35 2040n 0.35 2041n 1.25 3040n 1.25 3041n 0.35
+ 4040n 0.35 4041n 1.34 5040n 1.34 5041n 0.26 6040n 0.26 6041n 1.34 7040n 1.34 7041n 0.26)
RSB src vinb 100

* Switch A from an ideal source, switch B through 100 ohm. The load holds the previous sample, so every
* track starts from a full step, twice what a conversion leaves (the top plate ends near the common mode).
XA src vouta smp vdd vss outsar_bootstrap
CLA vouta 0 8.1p
XB vinb voutb smp vdd vss outsar_bootstrap
CLB voutb 0 8.1p

* per-device largest |Vgs|, |Vgd|, |Vds| (terminals as in the schematic), switch A (ideal source)
BA_MS   sa_ms   0 V = max(max(abs(v(xa.g)-v(vouta)), abs(v(xa.g)-v(src))), abs(v(vouta)-v(src)))
BA_M4   sa_m4   0 V = max(max(abs(v(xa.g)-v(src)), abs(v(xa.g)-v(xa.bb))), abs(v(src)-v(xa.bb)))
BA_M3   sa_m3   0 V = max(max(abs(v(xa.x)-v(xa.bt)), abs(v(xa.x)-v(xa.g))), abs(v(xa.bt)-v(xa.g)))
BA_M2   sa_m2   0 V = max(max(abs(v(xa.g)-v(vdd)), abs(v(xa.g)-v(xa.bt))), abs(v(xa.bt)-v(vdd)))
BA_M7   sa_m7   0 V = max(max(abs(v(vdd)-v(xa.g)), abs(v(vdd)-v(xa.n7))), abs(v(xa.g)-v(xa.n7)))
BA_M6   sa_m6   0 V = max(max(abs(v(xa.smpb)-v(xa.n7)), abs(v(xa.smpb))), abs(v(xa.n7)))
BA_M1   sa_m1   0 V = max(max(abs(v(xa.ng1)-v(xa.bb)), abs(v(xa.ng1))), abs(v(xa.bb)))
BA_M8   sa_m8   0 V = max(max(abs(v(xa.smpd)-v(xa.x)), abs(v(xa.smpd)-v(xa.bb))), abs(v(xa.x)-v(xa.bb)))
BA_M8P  sa_m8p  0 V = max(max(abs(v(xa.smpb)-v(xa.x)), abs(v(xa.smpb)-v(xa.bb))), abs(v(xa.x)-v(xa.bb)))
BA_MM   sa_mm   0 V = max(max(max(abs(v(xa.smpb)-v(vdd)), abs(v(xa.smpb)-v(xa.smpd))), max(abs(v(xa.smpd)-v(vdd)), abs(v(xa.smpd)))), abs(v(xa.smpb)))
BA_M6X  sa_m6x  0 V = max(max(max(abs(v(xa.x)-v(xa.n7)), abs(v(xa.x)-v(xa.n6))), max(abs(v(xa.n7)-v(xa.n6)), abs(v(xa.ng1)-v(xa.n6)))), max(abs(v(xa.ng1)), abs(v(xa.n6))))
BA_M9   sa_m9   0 V = max(max(abs(v(xa.smpd)-v(vdd)), abs(v(xa.smpd)-v(xa.x))), abs(v(vdd)-v(xa.x)))
BA_MI   sa_mi   0 V = max(max(max(abs(v(smp)-v(vdd)), abs(v(smp)-v(xa.smpb))), max(abs(v(xa.smpb)-v(vdd)), abs(v(smp)))), abs(v(xa.smpb)))
BA_MJ   sa_mj   0 V = max(max(max(abs(v(xa.n7)-v(vdd)), abs(v(xa.n7)-v(xa.ng1))), max(abs(v(xa.ng1)-v(vdd)), abs(v(xa.n7)))), abs(v(xa.ng1)))
BA_MK   sa_mk   0 V = max(max(max(abs(v(smp)-v(vdd)), abs(v(smp)-v(xa.ng1))), max(abs(v(smp)-v(xa.ns)), abs(v(xa.ns)))), max(abs(v(xa.n7)-v(xa.ns)), abs(v(xa.ng1)-v(xa.ns))))
* the same for switch B (100 ohm source)
BB_MS   sb_ms   0 V = max(max(abs(v(xb.g)-v(voutb)), abs(v(xb.g)-v(vinb))), abs(v(voutb)-v(vinb)))
BB_M4   sb_m4   0 V = max(max(abs(v(xb.g)-v(vinb)), abs(v(xb.g)-v(xb.bb))), abs(v(vinb)-v(xb.bb)))
BB_M3   sb_m3   0 V = max(max(abs(v(xb.x)-v(xb.bt)), abs(v(xb.x)-v(xb.g))), abs(v(xb.bt)-v(xb.g)))
BB_M2   sb_m2   0 V = max(max(abs(v(xb.g)-v(vdd)), abs(v(xb.g)-v(xb.bt))), abs(v(xb.bt)-v(vdd)))
BB_M7   sb_m7   0 V = max(max(abs(v(vdd)-v(xb.g)), abs(v(vdd)-v(xb.n7))), abs(v(xb.g)-v(xb.n7)))
BB_M6   sb_m6   0 V = max(max(abs(v(xb.smpb)-v(xb.n7)), abs(v(xb.smpb))), abs(v(xb.n7)))
BB_M1   sb_m1   0 V = max(max(abs(v(xb.ng1)-v(xb.bb)), abs(v(xb.ng1))), abs(v(xb.bb)))
BB_M8   sb_m8   0 V = max(max(abs(v(xb.smpd)-v(xb.x)), abs(v(xb.smpd)-v(xb.bb))), abs(v(xb.x)-v(xb.bb)))
BB_M8P  sb_m8p  0 V = max(max(abs(v(xb.smpb)-v(xb.x)), abs(v(xb.smpb)-v(xb.bb))), abs(v(xb.x)-v(xb.bb)))
BB_MM   sb_mm   0 V = max(max(max(abs(v(xb.smpb)-v(vdd)), abs(v(xb.smpb)-v(xb.smpd))), max(abs(v(xb.smpd)-v(vdd)), abs(v(xb.smpd)))), abs(v(xb.smpb)))
BB_M6X  sb_m6x  0 V = max(max(max(abs(v(xb.x)-v(xb.n7)), abs(v(xb.x)-v(xb.n6))), max(abs(v(xb.n7)-v(xb.n6)), abs(v(xb.ng1)-v(xb.n6)))), max(abs(v(xb.ng1)), abs(v(xb.n6))))
BB_M9   sb_m9   0 V = max(max(abs(v(xb.smpd)-v(vdd)), abs(v(xb.smpd)-v(xb.x))), abs(v(vdd)-v(xb.x)))
BB_MI   sb_mi   0 V = max(max(max(abs(v(smp)-v(vdd)), abs(v(smp)-v(xb.smpb))), max(abs(v(xb.smpb)-v(vdd)), abs(v(smp)))), abs(v(xb.smpb)))
BB_MJ   sb_mj   0 V = max(max(max(abs(v(xb.n7)-v(vdd)), abs(v(xb.n7)-v(xb.ng1))), max(abs(v(xb.ng1)-v(vdd)), abs(v(xb.n7)))), abs(v(xb.ng1)))
BB_MK   sb_mk   0 V = max(max(max(abs(v(smp)-v(vdd)), abs(v(smp)-v(xb.ng1))), max(abs(v(smp)-v(xb.ns)), abs(v(xb.ns)))), max(abs(v(xb.n7)-v(xb.ns)), abs(v(xb.ng1)-v(xb.ns))))
* junction forward bias: n+ nodes below VSS, p+ nodes above their well (VDD, or BT for M2 and M3), and the
* BT well below VSS
BFA fa 0 V = max(max(max(-v(xa.smpb), -v(xa.x)), max(-v(xa.bb), -v(xa.n7))), max(max(-v(xa.g), -v(src)), max(-v(vouta), -v(xa.bt))))
BFA2 fa2 0 V = max(max(max(v(xa.smpb)-v(vdd), v(xa.x)-v(vdd)), max(v(vdd)-v(xa.bt), v(xa.g)-v(xa.bt))), max(v(xa.ng1)-v(vdd), -v(xa.ng1)))
BFB fb 0 V = max(max(max(-v(xb.smpb), -v(xb.x)), max(-v(xb.bb), -v(xb.n7))), max(max(-v(xb.g), -v(vinb)), max(-v(voutb), -v(xb.bt))))
BFB2 fb2 0 V = max(max(max(v(xb.smpb)-v(vdd), v(xb.x)-v(vdd)), max(v(vdd)-v(xb.bt), v(xb.g)-v(xb.bt))), max(v(xb.ng1)-v(vdd), -v(xb.ng1)))
BCB cb 0 V = max(abs(v(xa.bt)-v(xa.bb)), abs(v(xb.bt)-v(xb.bb)))

.options reltol=1e-4 method=gear
.tran 0.02n 8050n 0 0.1n

.control
set num_threads=1
save v(sa_ms) v(sa_m4) v(sa_m3) v(sa_m2) v(sa_m7) v(sa_m6) v(sa_m1) v(sa_m8) v(sa_m9) v(sa_mi) v(sa_mj) v(sa_mk) v(sa_m8p) v(sa_mm) v(sa_m6x)
save v(sb_ms) v(sb_m4) v(sb_m3) v(sb_m2) v(sb_m7) v(sb_m6) v(sb_m1) v(sb_m8) v(sb_m9) v(sb_mi) v(sb_mj) v(sb_mk) v(sb_m8p) v(sb_mm) v(sb_m6x)
save v(fa) v(fa2) v(fb) v(fb2) v(cb)
run
meas tran a_ms max v(sa_ms) from=20n
meas tran a_m4 max v(sa_m4) from=20n
meas tran a_m3 max v(sa_m3) from=20n
meas tran a_m2 max v(sa_m2) from=20n
meas tran a_m7 max v(sa_m7) from=20n
meas tran a_m6 max v(sa_m6) from=20n
meas tran a_m1 max v(sa_m1) from=20n
meas tran a_m8 max v(sa_m8) from=20n
meas tran a_m9 max v(sa_m9) from=20n
meas tran a_m8p max v(sa_m8p) from=20n
meas tran a_mm max v(sa_mm) from=20n
meas tran a_m6x max v(sa_m6x) from=20n
meas tran a_mi max v(sa_mi) from=20n
meas tran a_mj max v(sa_mj) from=20n
meas tran a_mk max v(sa_mk) from=20n
meas tran b_ms max v(sb_ms) from=20n
meas tran b_m4 max v(sb_m4) from=20n
meas tran b_m3 max v(sb_m3) from=20n
meas tran b_m2 max v(sb_m2) from=20n
meas tran b_m7 max v(sb_m7) from=20n
meas tran b_m6 max v(sb_m6) from=20n
meas tran b_m1 max v(sb_m1) from=20n
meas tran b_m8 max v(sb_m8) from=20n
meas tran b_m9 max v(sb_m9) from=20n
meas tran b_m8p max v(sb_m8p) from=20n
meas tran b_mm max v(sb_mm) from=20n
meas tran b_m6x max v(sb_m6x) from=20n
meas tran b_mi max v(sb_mi) from=20n
meas tran b_mj max v(sb_mj) from=20n
meas tran b_mk max v(sb_mk) from=20n
meas tran f_a max v(fa) from=20n
meas tran f_a2 max v(fa2) from=20n
meas tran f_b max v(fb) from=20n
meas tran f_b2 max v(fb2) from=20n
meas tran c_b max v(cb) from=20n
let vmax_ms = max(a_ms, b_ms)
let vmax_m4 = max(a_m4, b_m4)
let vmax_m3 = max(a_m3, b_m3)
let vmax_m2 = max(a_m2, b_m2)
let vmax_m7 = max(a_m7, b_m7)
let vmax_m6 = max(a_m6, b_m6)
let vmax_m1 = max(a_m1, b_m1)
let vmax_m8 = max(a_m8, b_m8)
let vmax_m9 = max(a_m9, b_m9)
let vmax_mi = max(max(max(a_mi, b_mi), max(a_mj, b_mj)), max(a_mk, b_mk))
* the devices added in attempt 3: M8P, the SMPD inverter (MI7, MI8), M6C and M6B
let vmax_a3 = max(max(max(a_m8p, b_m8p), max(a_mm, b_mm)), max(a_m6x, b_m6x))
let vmax_v = max(max(max(vmax_ms, vmax_m4), max(vmax_m3, vmax_m2)), max(max(vmax_m7, vmax_m6), max(max(vmax_m1, vmax_m8), max(vmax_m9, vmax_mi))))
let vmax_v = max(vmax_v, vmax_a3)
let vfwd_v = max(max(f_a, f_a2), max(f_b, f_b2))
let vcb_v = c_b
echo "vmax_v = $&vmax_v"
echo "vmax_ms_v = $&vmax_ms"
echo "vmax_m4_v = $&vmax_m4"
echo "vmax_m3_v = $&vmax_m3"
echo "vmax_m2_v = $&vmax_m2"
echo "vmax_m7_v = $&vmax_m7"
echo "vmax_m6_v = $&vmax_m6"
echo "vmax_m1_v = $&vmax_m1"
echo "vmax_m8_v = $&vmax_m8"
echo "vmax_m9_v = $&vmax_m9"
echo "vmax_inv_v = $&vmax_mi"
echo "vmax_a3_v = $&vmax_a3"
echo "vfwd_v = $&vfwd_v"
echo "vcb_v = $&vcb_v"
.endc
.end
