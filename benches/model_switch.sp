Outsar model bench: the sampling switch's held value against its input, and the share of a pre-set kick left at the end of sampling
* One outsar_bootstrap behind 100 ohm into the top-plate load (6.1 pF plus a 2.0 pF MSB half whose far plate can
* step by Vref). SMP at 1 MS/s, tracks of 250 ns starting at 100 ns + k us. Tracks 0 to 9 sample VIN = 0.35 to
* 1.25 V in 0.1 V steps, each level set in the hold before its track so that every track starts from a step.
* Track 10 samples 0.8 V again with a +Vref kick of the 2.0 pF plate 31.25 ns before SMP falls, as the pre-set
* does, and track 11 the same with the kick reversed. Held values are read 20 ns after SMP falls.
VDD vdd 0 {vdd}
VSS vss 0 0
VSMP smp 0 PULSE(0 {vdd} 100n 0.2n 0.2n 249.8n 1u)
VSRC src 0 PWL(0 0.35 700n 0.35 702n 0.45 1700n 0.45 1702n 0.55 2700n 0.55 2702n 0.65 3700n 0.65 3702n 0.75
+ 4700n 0.75 4702n 0.85 5700n 0.85 5702n 0.95 6700n 0.95 6702n 1.05 7700n 1.05 7702n 1.15 8700n 1.15 8702n 1.25
+ 9700n 1.25 9702n 0.8)
RSRC src vin 100
XSW vin vout smp vdd vss outsar_bootstrap
CL vout 0 6.1p
CK vout kb 2.0p
VK kb 0 PWL(0 {vrefn} 10318.75n {vrefn} 10320.75n {vrefp} 11318.75n {vrefp} 11320.75n {vrefn})

.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear
.tran 0.05n 11400n 0 0.5n

.control
set num_threads=1
save v(vout) v(src)
run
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
