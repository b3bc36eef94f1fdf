Outsar calibration bench: the sampled offset of the switch pair and the comparator's offset, in the whole top
.include spice/outsar_adc.spice

* Run with the kit's mismatch drawn at the calibration bench's seed. Mismatch is drawn instance by instance in
* the order of the netlist, so the comparator and switches of the top are measured in the top itself: its copy
* drives the switches from a pulse (OSMP) and the comparator's inputs and clock from sources (OD, OCLK), and
* adds no device that draws. The logic is held in reset with the DAC at its reset state.
VDD vdd 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}
VCLK clk 0 0
VRST rst_n 0 0
VCAL cal 0 0
VINP srcp 0 {vcm}
VINN srcn 0 {vcm}
RSP srcp vinp 100
RSN srcn vinn 100
XADC vinp vinn vrefp vrefn clk rst_n vdd cal d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ df11 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0 valid busy vdd 0 outsar_adc

.control
set num_threads=1
save v(xadc.topp) v(xadc.topn) v(xadc.cmpp) v(xadc.cmpn)
* held TOPP - TOPN of a zero input, 40 ns after the switches open; the boost capacitors charge for the
* first 500 ns
tran 0.05n 800n
let dtop = v(xadc.topp) - v(xadc.topn)
meas tran switch_held find dtop at=740n
let switch_offset_mv = switch_held*1e3
echo "switch_offset_mv = $&switch_offset_mv"
destroy
* the comparator's input at which its decision flips, bisected as in the cmp_offset bench
let lo = -40m
let hi = 40m
let nok = 0
let k = 0
while k < 12
  let mid = (lo + hi)/2
  alter @v.xadc.vod[dc] = $&mid
  tran 20p 98n
  let dv = v(xadc.cmpp) - v(xadc.cmpn)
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
