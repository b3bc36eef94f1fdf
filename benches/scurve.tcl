# Comparator S-curve under an injected white noise, against the noise bench's e^2/(2T) prediction
#
# ngspice simulates no device noise in a transient, so a seeded TRRANDOM source (one draw every 50 ps, flat
# to far beyond 1/T) of known density is put in series with the input. The decisions' spread is compared
# with e / sqrt(2 T), T measured as benches/cmp_noise.sp does (CLK at 50% to the latch nodes leaving ground
# at 10% of VDD). The method the second review found wrong (integrating from 1/T up) would read 4.4.
source [file join [file dirname [info script]] ngspice_run.tcl]
source [file join [file dirname [info script]] scurve_fit.tcl]
bench::init scurve

set vdd [bench::env SIGNOFF_VDD]
set vcm [bench::env SIGNOFF_VCM]
# injected density, V/rtHz one-sided, far above the device noise (about 12 nV/rtHz)
set density 100e-9
set step 50e-12
set draw_sigma [expr {$density / sqrt(2.0 * $step)}]
# 100 MHz: a 0.3 mV decision takes 4.2 ns at most at any corner (row cmp_decision)
set period 10e-9
set decisions 120
set levels_mv {-5.0 -2.5 -1.2 0.0 1.2 2.5 5.0}
set t_stop [expr {5e-9 + $decisions * $period}]

# Clock edges sit 17 ps off the 50 ps grid of the noise draws: nearly coincident breakpoints stall ngspice
set deck [format {comparator S-curve with injected white noise
.include %s
.include %s
Vdd vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} %.6e 0.1n 0.1n %.6e %.6e)
Vdc dcp 0 DC {vcm}
Vnz nz dcp DC 0 TRRANDOM(2 %.6e 0 %.6e 0)
Rnz nz inp 100
Cnz inp 0 1f
Vinn inn 0 DC {vcm}
X1 inp inn clk outp outn vdd 0 outsar_comparator
Cop outp 0 10f
Con outn 0 10f
* a free-running copy without noise for T
Vtp tp 0 DC {vcm+0.0005}
Vtn tn 0 DC {vcm-0.0005}
X2 tp tn clk top ton vdd 0 outsar_comparator
Ctp top 0 10f
Ctn ton 0 10f
.control
set num_threads=1
save v(clk) v(outp) v(x2.lp) v(x2.ln)
} [bench::env SIGNOFF_HEADER] [bench::env SIGNOFF_NETLIST] [expr {5e-9 + 17e-12}] \
    [expr {$period / 2 - 1e-10}] $period $step $draw_sigma]

set index 0
foreach level $levels_mv {
    append deck "alter Vdc dc = [expr {$vcm + $level * 1e-3}]\n"
    append deck "tran 50p $t_stop\n"
    append deck "wrdata [file join $bench::run_dir level$index.txt] v(clk) v(outp)\n"
    if {$index == 0} {
        append deck "let lmax = (v(x2.lp) + v(x2.ln))/2 + abs(v(x2.lp) - v(x2.ln))/2\n"
        append deck "meas tran tck when v(clk)=[expr {$vdd / 2.0}] rise=2\n"
        append deck "meas tran ttk when lmax=[expr {$vdd / 10.0}] rise=2\n"
        append deck "let tint_ns = (ttk - tck)*1e9\n"
        append deck "echo \"TINT \$&tint_ns\"\n"
    }
    incr index
}
append deck ".endc\n.end\n"
set path [file join $bench::run_dir scurve.sp]
bench::write_file $path $deck
set log [bench::run $path scurve.log]
if {![regexp -line {^TINT\s+(\S+)} $log -> tint_ns] || ![string is double -strict $tint_ns]} {
    bench::fail "the run printed no integration time; see $bench::run_dir/scurve.log"
}

# Fraction of ones a level, then the probit fit
set fractions {}
set index 0
foreach level $levels_mv {
    if {[catch {scurve::count_ones [file join $bench::run_dir level$index.txt] $vdd [expr {5e-9 + $period}]} counts]} {
        bench::fail $counts
    }
    lassign $counts ones total
    if {$total < $decisions - 2} {
        bench::fail "level $level mV gave $total decisions, not $decisions"
    }
    set fraction [expr {double($ones) / $total}]
    lappend fractions $fraction
    puts [format "level %+.1f mV: fraction of ones %.3f" $level $fraction]
    incr index
}
if {[catch {scurve::sigma $levels_mv $fractions} measured]} {
    bench::fail $measured
}
set predicted [expr {$density / sqrt(2.0 * $tint_ns * 1e-9) * 1e3}]
puts [format "T_ns = %.3f" $tint_ns]
puts [format "predicted_mv = %.3f" $predicted]
puts [format "measured_mv = %.3f" $measured]
puts [format "ratio = %.3f" [expr {$measured / $predicted}]]
