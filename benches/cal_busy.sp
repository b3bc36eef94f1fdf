Outsar calibration length: BUSY from the product's logic library with the top's own bridges, CAL raised once
.include spice/outsar_adc.spice
* The logic block of the top (outsar_logic: build/cosim/outsar_sar.so in d_cosim with the top's input and
* output bridges) alone, without the analog blocks: BUSY's length is the logic's count of calibration
* conversions, which the comparator's decisions do not change. The comparator outputs toggle every 125 ns so
* that the calibration's decisions are not all one way.
.param tclk = 62.5n

VCLK clk 0 PULSE(0 {vdd} {tclk} 0.2n 0.2n {tclk/2 - 0.2n} {tclk})
VRST rst_n 0 PWL(0 0 50n 0 50.2n {vdd})
VRANGE range 0 {vdd}
* CAL high for 2 us from 3 us: taken at the next conversion boundary, once
VCAL cal 0 PWL(0 0 3u 0 3.0002u {vdd} 5u {vdd} 5.0002u 0)
VCMPP cmpp 0 PULSE(0 {vdd} 30n 0.2n 0.2n 62.3n 125n)
VCMPN cmpn 0 PULSE({vdd} 0 30n 0.2n 0.2n 62.3n 125n)
XSAR clk rst_n range cal cmpp cmpn smpl cmpclkl dpl9 dpl8 dpl7 dpl6 dpl5 dpl4 dpl3 dpl2 dpl1 dpl0 dplu dplq
+ dnl9 dnl8 dnl7 dnl6 dnl5 dnl4 dnl3 dnl2 dnl1 dnl0 dnlu d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid busy
+ df11 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0 outsar_logic
VVDD nvdd 0 {vdd}

* 12 288 conversions of the product's calibration and 0.3 ms more: a longer BUSY leaves busy_fall unmeasured,
* which voids the run
.tran 10n 12.6m
.control
set num_threads=1
save v(busy) v(nvdd)
run
let half = v(nvdd)[0]/2
meas tran busy_rise when v(busy)=$&half rise=1
meas tran busy_fall when v(busy)=$&half fall=1
* a conversion is 16 CLK cycles, 1 us
let busy_conversions = floor((busy_fall - busy_rise)/1u + 0.5)
let busy_start_us = busy_rise*1e6
echo "busy_start_us = $&busy_start_us"
echo "busy_conversions = $&busy_conversions"
.endc
.end
