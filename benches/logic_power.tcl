# Power bench post script: the routed SAR logic's power at tt from its own activity, added to the deck's analog_uw
source [file join [file dirname [info script]] ngspice_run.tcl]
source [file join [file dirname [info script]] routed.tcl]
bench::init logic_power
set started [clock milliseconds]

set results $routed::results
set kit [file join [bench::env PDK_ROOT] sky130A/libs.ref/sky130_fd_sc_hd]
set testbench benches/logic_power_tb.sv
set vcd [file join $bench::run_dir logic_power.vcd]

routed::check [list $testbench $kit/verilog/primitives.v $kit/verilog/sky130_fd_sc_hd.v \
    $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib [file join $bench::run_dir run.log]]

# Analog share from the deck
set analog [bench::figures [bench::read_file [file join $bench::run_dir run.log]]]
set analog_uw [bench::figure $analog analog_uw "power deck"]

# Gate-level activity in Icarus, functional cell models
set binary [file join $bench::run_dir logic_power.vvp]
set log [file join $bench::run_dir logic_power_sim.log]
if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o $binary $testbench $results/6_final.v \
        $kit/verilog/primitives.v $kit/verilog/sky130_fd_sc_hd.v > $log 2>@1} message]} {
    bench::fail "iverilog failed ([string trim $message]); see $log"
}
if {[catch {exec vvp -n $binary +vcd=$vcd >> $log 2>@1} message]} {
    bench::fail "vvp failed ([string trim $message]); see $log"
}
set text [bench::read_file $log]
if {[regexp -line {^.*(FAIL|ERROR|Error|error).*$} $text line]} {
    bench::fail "the activity run: [string trim $line]; see $log"
}
if {![regexp -line {^conversions \d+, VALID pulses \d+$} $text summary]} {
    bench::fail "the activity run did not finish; see $log"
}
puts $summary
if {![file exists $vcd] || [file size $vcd] == 0} {
    bench::fail "the activity run wrote no $vcd"
}

# Power in OpenSTA at tt, routed parasitics
set text [routed::sta logic_power_sta $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib [string map [list %VCD% $vcd] {
        read_vcd -scope logic_power_tb/dut %VCD%
        report_activity_annotation
        report_power -digits 6
}]]
set total {}
foreach line [split $text \n] {
    regexp {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s} $line -> total
}
if {![string is double -strict $total] || $total <= 0} {
    bench::fail "OpenSTA printed no total power; see [file join $bench::run_dir logic_power_sta.log]"
}

set logic_uw [expr {$total * 1e6}]
puts [format "logic_uw = %.3f" $logic_uw]
puts [format "total_uw = %.3f" [expr {$analog_uw + $logic_uw}]]
puts [format "logic power run time %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
