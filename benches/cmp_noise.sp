outsar_comparator noise bench: first stage at mid-integration, .noise filtered by the integration window

Vdd vdd 0 {vdd}
Vss vss 0 0

* noise instance, CLK high, FN and FP held at mid-integration (R5)
Vclkh clkh 0 {vdd}
Vinp inpn 0 dc {vcm} ac 1
Vinn innn 0 dc {vcm}
Xnz inpn innn clkh nzop nzon vdd vss outsar_comparator
* holding sources, set from the transient before .noise
Vhfn xnz.fn 0 dc 1.2
Vhfp xnz.fp 0 dc 1.2
* their differential current as the output, through noiseless CCVSs (1 V/A)
Hp hp 0 Vhfn 1
Hn nzout hp Vhfp -1

* free-running instance for T and A1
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
* T, from CLK at 50% to the latch nodes leaving ground (the second stage taking over)
meas tran tck when v(clk)=$&hv rise=1 > /dev/null
meas tran ttk when lmax=$&v10 rise=1 td=5n > /dev/null
if ttk > tck
  if tck > 0
    let tint = ttk - tck
* first-stage swing and gain at T
    meas tran vsw find fcm at=$&ttk > /dev/null
    meas tran vdf find fdif at=$&ttk > /dev/null
    let a1 = vdf/1m
* FN and FP held halfway between VDD and their level at T
    let vmid = (vddv + vsw)/2
* carried into the noise plot as variables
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

* integration window sinc^2(pi f T). Above 2/T the log points miss its lobes, so its average is used there.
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
* The second stage's share is an estimate, sqrt(2 kT / C2) over A1, with C2 = 10 fF at LP and LN from
* the device sizes.
    let kt = 1.380649e-23*(tc + 273.15)
    let vn2sq = 2*kt/10f/a1^2
    let vn_mv = sqrt(vn1sq + vn2sq)*1e3
    let vn1_mv = sqrt(vn1sq)*1e3
    let t_ns = tint*1e9

* density at 10 MHz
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
