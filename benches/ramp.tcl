# Ramp bench: comparator noise and decision time at this corner, then the ramp transient with that noise
source [file join [file dirname [info script]] ngspice_run.tcl]
bench::init ramp

# Slope and crossings
set crossings [bench::read_settings tests/cases/ramp_crossings.txt {slope offsets_ns decision_fractions}]
set slope [dict get $crossings slope]
set t0 250e-9
set tc 1e-6
set t_polarity 187.5e-9
set window_start 87.5e-9
set window_end 280e-9

# Noise and decision time of the comparator at this corner
set noise [bench::figures [bench::run [bench::write_deck benches/cmp_noise.sp noise.sp] noise.log]]
set vn [expr {[bench::figure $noise vn_mv noise] * 1e-3}]
set speed [bench::figures [bench::run [bench::write_deck benches/cmp_speed.sp speed.sp] speed.log]]
set t_decision [expr {[bench::figure $speed t_dec_ns speed] * 1e-9}]

# Crossings: before, at and after the polarity comparison, then over the decision time; both slopes
set offsets [lmap ns [dict get $crossings offsets_ns] {expr {$ns * 1e-9}}]
foreach fraction [dict get $crossings decision_fractions] {
    lappend offsets [expr {$fraction * $t_decision}]
}
set slots {}
foreach sign {1 -1} {
    foreach offset $offsets {
        lappend slots [list $sign $offset]
    }
}

# Input: a held value outside each slot's window, moved while the switches are off
set points [list 0 0 [expr {$t0 + 600e-9}] 0]
set k 1
foreach slot $slots {
    lassign $slot sign offset
    set start [expr {$t0 + $k * $tc}]
    set crossing [expr {$start + $t_polarity + $offset}]
    set low [expr {$sign * $slope * ($start + $window_start - $crossing)}]
    set high [expr {$sign * $slope * ($start + $window_end - $crossing)}]
    lappend points [expr {$start - $tc + 620e-9}] $low [expr {$start + $window_start}] $low
    lappend points [expr {$start + $window_end}] $high [expr {$start + 600e-9}] $high
    incr k
}
set source "VD vd 0 PWL("
foreach {time value} $points {
    append source [format "\n+ %.6e %.6e" $time $value]
}
append source ")"

# Noise in series with the comparator's positive input, in this run's copy of the top only. One seeded draw
# a CLK cycle, 40.123 ns after CLK rises (the comparator is in reset then); the 123 ps keep its time points
# off the clock's, where two nearly coincident breakpoints stalled ngspice. The RC gives the steps a 1 ns edge.
set comparator "XCMP TOPP TOPN CMPCLKB CMPP CMPN VDD VSS outsar_comparator"
set noisy [format {VNCMP NZ 0 DC 0 TRRANDOM(2 62.5n 40.123n %.6e 0)
RNCMP NZ NZF 1k
CNCMP NZF 0 1p
ENCMP CINP TOPP NZF 0 1
XCMP CINP TOPN CMPCLKB CMPP CMPN VDD VSS outsar_comparator} $vn]
set edits [list [list RAMP_SOURCE $source] [list RAMP_SLOTS [llength $slots]] [list $comparator $noisy]]
set deck [bench::write_deck benches/ramp.sp ramp.sp $edits]
if {[string first ENCMP [bench::read_file [file join $bench::run_dir outsar_adc.spice]]] < 0} {
    bench::fail "the comparator instance was not found in the top: no noise was injected"
}
set log [bench::run $deck ramp.log]
set ramp [bench::figures $log]

puts [format "noise_mv = %.4f" [expr {$vn * 1e3}]]
puts [format "t_decision_ns = %.3f" [expr {$t_decision * 1e9}]]
set k 0
foreach line [split $log \n] {
    if {[string match "slot *" $line]} {
        lassign [lindex $slots $k] sign offset
        puts [format "%s (slope %s, crossing %+.2f ns from the polarity comparison)" $line \
            [expr {$sign > 0 ? "rising" : "falling"}] [expr {$offset * 1e9}]]
        incr k
    }
}
if {$k != [llength $slots]} {
    bench::fail "the ramp run printed $k slot lines, not [llength $slots]"
}
puts [format "residue_mv = %.3f" [bench::figure $ramp residue_mv ramp]]
puts [format "tpre_pct = %.3f" [bench::figure $ramp tpre_pct ramp]]
