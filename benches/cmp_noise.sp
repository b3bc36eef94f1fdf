outsar_comparator noise bench: first stage at mid-integration, .noise filtered by the integration window
* Method (design review R5). Instance xnz: CLK held high, the integration nodes FN and FP held by DC
* sources at the middle of their swing, inputs at VCM. The output of .noise is the differential current
* through the two holding sources, turned into a voltage by noiseless CCVSs (1 V/A), and the input reference
* is the INP source, so inoise_spectrum is the input-referred density e(f) (V/rtHz).
* Instance xtr runs free in a transient with a 1 mV input at VCM: it gives T, the integration time (CLK
* rise at 50% to the moment the latch nodes LP/LN leave ground, i.e. the second stage takes over, at
* 10% of VDD), the first-stage swing at T (sets the holding voltage) and the first-stage gain A1 at T.
* vn1^2 = integral e(f)^2 sinc^2(pi f T) df over 1 kHz .. 100 GHz (sinc^2 replaced by its average
* 1/(2 (pi f T)^2) above 2/T, where log points do not resolve its lobes).
* Second stage share (an estimate): its input-referred noise taken as sqrt(2 kT / C2) with C2 = 10 fF
* (latch node LP/LN capacitance, from the netlist's device sizes), divided by A1.
* Figures: vn_mv (total rms), vn1_mv (first stage), T_ns, e_nv (e at 10 MHz in nV/rtHz), a1 (gain at T).

Vdd vdd 0 {vdd}
Vss vss 0 0

* --- noise instance, biased at mid-integration
Vclkh clkh 0 {vdd}
Vinp inpn 0 dc {vcm} ac 1
Vinn innn 0 dc {vcm}
Xnz inpn innn clkh nzop nzon vdd vss outsar_comparator
Vhfn xnz.fn 0 dc 1.2
Vhfp xnz.fp 0 dc 1.2
Hp hp 0 Vhfn 1
Hn nzout hp Vhfp -1

* --- free-running instance for T and A1
Vclk clk 0 PULSE(0 {vdd} 5n 0.1n 0.1n 31.15n 62.5n)
Vtp inpt 0 {vcm+0.0005}
Vtn innt 0 {vcm-0.0005}
Xtr inpt innt clk trop tron vdd vss outsar_comparator
Ctp trop 0 10f
Ctn tron 0 10f
* temperature for kT, from the corner's .temp
Btemp tempc 0 V=temper

.control
set num_threads=1
save v(clk) v(xtr.fn) v(xtr.fp) v(xtr.lp) v(xtr.ln) v(tempc) v(vdd)
tran 5p 40n
meas tran vddv find v(vdd) at=1n > /dev/null
meas tran tc find v(tempc) at=1n > /dev/null
let hv = vddv/2
let v10 = 0.1*vddv
let lmax = v(xtr.lp)
let lmax = (v(xtr.lp) + v(xtr.ln))/2 + abs(v(xtr.lp) - v(xtr.ln))/2
let fcm = (v(xtr.fn) + v(xtr.fp))/2
let fdif = v(xtr.fp) - v(xtr.fn)
let tck = -1
let ttk = -1
meas tran tck when v(clk)=$&hv rise=1 > /dev/null
meas tran ttk when lmax=$&v10 rise=1 td=5n > /dev/null
if ttk > tck
  if tck > 0
    let tint = ttk - tck
    meas tran vsw find fcm at=$&ttk > /dev/null
    meas tran vdf find fdif at=$&ttk > /dev/null
    let a1 = vdf/1m
    let vmid = (vddv + vsw)/2
    set tint = $&tint
    set a1 = $&a1
    set tc = $&tc
    set vmid = $&vmid
    alter Vhfn dc = $vmid
    alter Vhfp dc = $vmid
    delete all
    noise v(nzout) Vinp dec 200 1k 100G
    setplot noise1
    let tint = $tint
    let a1 = $a1
    let tc = $tc
    let vmid = $vmid
    let f = frequency
    let e2 = inoise_spectrum^2
    let x = pi*f*tint
    let w = (sin(x)/x)^2
    let n = length(f)
    let k = 0
    while k < n
      if f[k] > 2/tint
        let w[k] = 1/(2*x[k]^2)
      end
      let k = k + 1
    end
    let y = e2*w
    let df = f[1,n-1] - f[0,n-2]
    let ym = (y[1,n-1] + y[0,n-2])/2
    let vn1sq = mean(ym*df)*(n-1)
    let kt = 1.380649e-23*(tc + 273.15)
    let vn2sq = 2*kt/10f/a1^2
    let vn_mv = sqrt(vn1sq + vn2sq)*1e3
    let vn1_mv = sqrt(vn1sq)*1e3
    let t_ns = tint*1e9
    let k = 0
    while f[k] < 10e6
      let k = k + 1
    end
    let e_nv = inoise_spectrum[k]*1e9
    echo "vn_mv = $&vn_mv"
    echo "vn1_mv = $&vn1_mv"
    echo "T_ns = $&t_ns"
    echo "e_nv = $&e_nv"
    echo "a1 = $&a1"
    echo "vmid_v = $&vmid"
  end
end
.endc
.end
