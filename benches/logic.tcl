# Logic bench: the Verilator bench of outsar_sar around the model, and the Icarus reset test
source [file join [file dirname [info script]] ngspice_run.tcl]
bench::init logic

set root $bench::root
set dir [file normalize $bench::run_dir]
set rtl [file join $root rtl outsar_sar.sv]

# Run a build or simulation step in the run folder; its output goes to a log, and a non-zero exit fails
proc step {what log args} {
    set path [file join $::dir $log]
    set start [clock milliseconds]
    set status [catch {exec {*}$args > $path 2>@1} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$status} {
        bench::fail "$what failed ([string trim [lindex [split $message \n] 0]]); see $path"
    }
    puts [format "%s: %.1f s" $what $seconds]
    return [bench::read_file $path]
}

proc echo_failures {text} {
    foreach line [split $text \n] {
        if {[string match "fail:*" $line]} {
            puts $line
        }
    }
}

# The gain, the doubled codes of both ranges and the x1 ends as sar_logic.md states them
set doc [bench::read_file [file join $root doc sar_logic.md]]
if {![regexp {In the RTL: `GAIN_Q = (\d+)`} $doc -> gain_q]} {
    bench::fail "doc/sar_logic.md states no GAIN_Q (In the RTL: `GAIN_Q = N`)"
}
if {![regexp {the doubled codes are\s*\n\s*\n\s*(\d[\d, ]*\d)\s*\n} $doc -> doubled]} {
    bench::fail "doc/sar_logic.md lists no doubled codes"
}
set doubled [string map {" " ""} $doubled]
if {![regexp {In x1 the doubled codes are\s*\n\s*\n\s*(\d[\d, ]*\d)\s*\n} $doc -> doubled_x1]} {
    bench::fail "doc/sar_logic.md lists no x1 doubled codes"
}
set doubled_x1 [string map {" " ""} $doubled_x1]
if {![regexp {the x1 ends are D = (\d+) at c = 0 and D = (\d+) at c = 1023} $doc -> low_x1 high_x1]} {
    bench::fail "doc/sar_logic.md states no x1 ends (the x1 ends are D = N at c = 0 and D = N at c = 1023)"
}

cd $dir

# Verilator: the bench, the model and the logic
set build [file join $dir verilator]
step "verilator build" verilator_build.log \
    verilator --binary --timing -j 2 --Mdir $build --top-module outsar_logic_tb -o outsar_logic_tb \
    [file join $root tests logic outsar_logic_tb.sv] [file join $root model outsar_adc_model.sv] $rtl
set logic [step "verilator run" logic.log \
    [file join $build outsar_logic_tb] +gain_q=$gain_q +doubled=$doubled \
    +doubled_x1=$doubled_x1 +ends_x1=$low_x1,$high_x1]

# Icarus: the reset test on the same logic
set vvp [file join $dir outsar_reset_tb.vvp]
step "icarus build" reset_build.log \
    iverilog -g2012 -o $vvp [file join $root tests logic outsar_reset_tb.sv] $rtl
set reset [step "icarus run" reset.log vvp -n $vvp]

echo_failures $logic
echo_failures $reset
puts [format "failures = %d" [bench::figure [bench::figures $logic] failures "Verilator"]]
puts [format "reset_unknowns = %d" [bench::figure [bench::figures $reset] reset_unknowns "Icarus"]]
