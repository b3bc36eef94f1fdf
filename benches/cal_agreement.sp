Outsar calibration on transistors: every calibration state once noiseless, and the code of each conversion
.include spice/outsar_adc.spice

* The logic is the copy with two repeats a step (build/cosim/outsar_sar_repeat1.so): 24 calibration conversions,
* each X and R of every step with and without the half-LSB unit. The bench runs this deck with the kit's
* mismatch drawn at its seed. A 0.35 mV input keeps R's residue off a code threshold, so that a code does not
* turn on microvolts between the transistors and the model.
.param vin_cal = 0.35m
.param t0=250n tc=1u

VDD vdd 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}
VCLK clk 0 PULSE(0 {vdd} 62.5n 0.2n 0.2n 31.05n 62.5n)
VRST rst_n 0 PWL(0 0 105n 0 105.2n {vdd})
* CAL is high from the start: the calibration starts with the second conversion after reset
VCAL cal 0 {vdd}
BINP srcp 0 V = {vcm} + 0.5*vin_cal
BINN srcn 0 V = {vcm} - 0.5*vin_cal
RSP srcp vinp 100
RSN srcn vinn 100
XADC vinp vinn vrefp vrefn clk rst_n vdd cal d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ df11 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0 valid busy vdd 0 outsar_adc
VLEVEL nlevel 0 {(vrefp+vrefn)/2}
VVDD nvdd 0 {vdd}

.tran 0.2n {t0+25*tc+100n}
.control
set num_threads=1
save v(busy) v(valid) v(xadc.smpb) v(xadc.bn5) v(xadc.bn4) v(xadc.bn3) v(xadc.bn2) v(xadc.bn1) v(xadc.bn0)
+ v(xadc.cmpp) v(nlevel) v(nvdd)
run
let level = v(nlevel)[0]
let half = v(nvdd)[0]/2
* c7 = {BN[5:0], decision 10}: bottom plates at the VREFP level are 1, CMPP is the tenth decision
let c7 = 64*(v(xadc.bn5) gt level) + 32*(v(xadc.bn4) gt level) + 16*(v(xadc.bn3) gt level)
let c7 = c7 + 8*(v(xadc.bn2) gt level) + 4*(v(xadc.bn1) gt level) + 2*(v(xadc.bn0) gt level)
let c7 = c7 + (v(xadc.cmpp) gt half)
meas tran busy_rise when v(busy)=$&half rise=1
meas tran busy_fall when v(busy)=$&half fall=1
let busy_conversions = floor((busy_fall - busy_rise)/1u + 0.5)
echo "busy_conversions = $&busy_conversions"
* Calibration conversion k samples at SMP's fall k+1 (conversion 1 is the first after reset); its code is in
* the copy register and on BN from the fall of cycle 14 until the fall of cycle 15, 656 to 719 ns later.
let k = 1
while k le 24
  let kf = k + 1
  meas tran tsm when v(xadc.smpb)=$&half fall=$&kf
  let tq = tsm + 700n
  meas tran code find c7 at=$&tq
  let code = floor(code + 0.5)
  echo "cal conversion $&k: code $&code"
  let k = k + 1
end
.endc
.end
