Outsar model bench: the sampling switch's held value against its input, and the share of a pre-set kick left at the end of sampling
VDD vdd 0 {vdd}
VSS vss 0 0
VSMP smp 0 PULSE(0 {vdd} 100n 0.2n 0.2n 249.8n 1u)
* Tracks 0 to 9 sample 0.35 to 1.25 V, each level set in the hold before, so every track starts from a step.
* Tracks 10 and 11 sample 0.8 V.
VSRC src 0 PWL(0 0.35 700n 0.35 702n 0.45 1700n 0.45 1702n 0.55 2700n 0.55 2702n 0.65 3700n 0.65 3702n 0.75
+ 4700n 0.75 4702n 0.85 5700n 0.85 5702n 0.95 6700n 0.95 6702n 1.05 7700n 1.05 7702n 1.15 8700n 1.15 8702n 1.25
+ 9700n 1.25 9702n 0.8)
RSRC src vin 100
XSW vin vout smp vdd vss outsar_bootstrap

* top-plate load, CK an MSB half
CL vout 0 6.1p
CK vout kb 2.0p
* pre-set kick, 31.25 ns before SMP falls in track 10 and reversed in track 11
VK kb 0 PWL(0 {vrefn} 10318.75n {vrefn} 10320.75n {vrefp} 11318.75n {vrefp} 11320.75n {vrefn})

.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear
.tran 0.05n 11400n 0 0.5n

.control
set num_threads=1
save v(vout) v(src)
run
* held values 20 ns after SMP falls
let k = 0
repeat 12
  let t_held = 370n + k*1u
  meas tran held find v(vout) at=$&t_held
  meas tran vin find v(src) at=$&t_held
  let error = held - vin
  echo "held $&k $&vin $&error"
  let k = k + 1
end
.endc
.end
