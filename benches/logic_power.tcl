# Power bench post script: the routed SAR logic's power at tt from its own activity, added to the deck's analog_uw
source [file join [file dirname [info script]] ngspice_run.tcl]
source [file join [file dirname [info script]] routed.tcl]
bench::init logic_power
set started [clock milliseconds]

set results $routed::results
set kit [file join [bench::env PDK_ROOT] sky130A/libs.ref/sky130_fd_sc_hd]
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set testbench benches/logic_power_tb.sv
set sdf [file join $bench::run_dir logic_power.sdf]
set vcd [file join $bench::run_dir logic_power.vcd]

routed::check [list $testbench $kit/verilog/primitives.v $kit/verilog/sky130_fd_sc_hd.v $liberty \
    [file join $bench::run_dir run.log]]

# Analog share from the deck
set analog [bench::figures [bench::read_file [file join $bench::run_dir run.log]]]
set analog_uw [bench::figure $analog analog_uw "power deck"]

# Routed delays at tt
# The SDC's derates are timing margins, not delays, so they are taken off before the SDF is written. The
# shortest and longest CLK to CMPCLK rise are kept to compare with the gate-level run.
set text [routed::sta logic_power_sdf $liberty [string map [list %SDF% $sdf] {
        unset_timing_derate
        write_sdf -no_timestamp -no_version -divider . -include_typ -digits 4 %SDF%
        foreach min_max {min max} {
            report_checks -path_delay $min_max -rise_from [get_ports CLK] -rise_to [get_ports CMPCLK] \
                -unconstrained -digits 4
        }
}]]
set sta_delays {}
foreach path [lrange [split [string map {Startpoint: \x01} $text] \x01] 1 end] {
    if {[regexp -line {^\s*[0-9.]+\s+([0-9.]+)\s+clock CLK \(rise edge\)$} $path -> edge]
            && [regexp -line {^\s*([0-9.]+)\s+data arrival time$} $path -> arrival]} {
        lappend sta_delays [expr {$arrival - $edge}]
    }
}
if {[llength $sta_delays] != 2} {
    bench::fail "OpenSTA gave no CLK to CMPCLK delay; see [file join $bench::run_dir logic_power_sdf.log]"
}
lassign $sta_delays sta_shortest sta_longest

# OpenSTA leaves the typical value of the header's voltage and temperature empty, which Icarus reports as an
# error, so the triplets are filled in.
set text [bench::read_file $sdf]
if {![regsub -all {(-?[0-9.]+)::(-?[0-9.]+)} $text {\1:\1:\2} text]} {
    bench::fail "$sdf has no header triplets to fill in; see [file join $bench::run_dir logic_power_sdf.log]"
}
bench::write_file $sdf $text
foreach kind {IOPATH INTERCONNECT} {
    if {![regexp "\\($kind " $text]} {
        bench::fail "$sdf has no $kind delays"
    }
}

# Gate-level activity in Icarus with the kit's timing models and the SDF
# The kit's timing model of lpflow_bleeder_1 names a VPWR pin that it does not have and stops elaboration, so
# its guard is defined to leave that cell out. The netlist has no bleeder, and one would fail to link here.
set binary [file join $bench::run_dir logic_power.vvp]
set build_log [file join $bench::run_dir logic_power_build.log]
set log [file join $bench::run_dir logic_power_sim.log]
if {[catch {exec iverilog -g2012 -gspecify -ginterconnect -DSKY130_FD_SC_HD__LPFLOW_BLEEDER_1_V -o $binary \
        $testbench $results/6_final.v $kit/verilog/primitives.v $kit/verilog/sky130_fd_sc_hd.v > $build_log 2>@1} message]} {
    bench::fail "iverilog failed ([string trim $message]); see $build_log"
}
if {[catch {exec vvp -n $binary +vcd=$vcd +sdf=$sdf > $log 2>@1} message]} {
    bench::fail "vvp failed ([string trim $message]); see $log"
}

# Icarus keeps no timing checks (the flow bench times them), so that is the one SDF warning let through
set text [bench::read_file $log]
set ignored 0
foreach line [split $text \n] {
    if {[regexp {^SDF WARNING: .*: TIMINGCHECK not supported\.$} $line]} {
        incr ignored
    } elseif {[regexp {SDF|FAIL|ERROR|Error|error|Could not} $line]} {
        bench::fail "the activity run: [string trim $line]; see $log"
    }
}
if {![regexp -line {^conversions \d+, VALID pulses \d+$} $text summary]} {
    bench::fail "the activity run did not finish; see $log"
}
puts $summary
if {![file exists $vcd] || [file size $vcd] == 0} {
    bench::fail "the activity run wrote no $vcd"
}

# Without the SDF the timing models have no delay and CMPCLK rises with CLK. Icarus takes the typical
# value of each arc, which lies between OpenSTA's shortest and longest, so a delay in that range shows that
# the SDF reached the run. Each arc is rounded to 1 ps, hence the 5 ps allowance.
if {![regexp -line {^CMPCLK delay ([-0-9.]+) ns$} $text -> run_delay] || $run_delay <= 0} {
    bench::fail "the activity run measured no CMPCLK delay; see $log"
}
puts [format "CLK to CMPCLK rise: %.4f ns in Icarus, %.4f to %.4f ns in OpenSTA; %d timing check blocks left out" \
    $run_delay $sta_shortest $sta_longest $ignored]
if {$run_delay < $sta_shortest - 0.005 || $run_delay > $sta_longest + 0.005} {
    bench::fail "the SDF was not applied: CMPCLK rises [format %.4f $run_delay] ns after CLK in Icarus against $sta_shortest to $sta_longest ns in OpenSTA"
}

# Power in OpenSTA at tt, routed parasitics
set text [routed::sta logic_power_sta $liberty [string map [list %VCD% $vcd] {
        read_vcd -scope logic_power_tb/dut %VCD%
        report_activity_annotation
        report_power -digits 6
}]]
set sta_log [file join $bench::run_dir logic_power_sta.log]
foreach key {vcd unannotated} {
    if {![regexp -line "^$key\\s+(\\d+)\$" $text -> count($key)]} {
        bench::fail "OpenSTA printed no $key count in its activity annotation; see $sta_log"
    }
}
puts "activity annotated from the VCD: $count(vcd) pins, unannotated: $count(unannotated)"
if {$count(vcd) == 0 || $count(unannotated) != 0} {
    bench::fail "the VCD annotates $count(vcd) pins and leaves $count(unannotated) to default activity; see $sta_log"
}

set groups {Sequential sequential Combinational combinational Clock clock Macro macro Pad pad Total total}
foreach {group name} $groups {
    if {![regexp -line "^$group\\s+\\S+\\s+\\S+\\s+\\S+\\s+(\\S+)\\s" $text -> watts]
            || ![string is double -strict $watts]} {
        bench::fail "OpenSTA printed no $group power; see $sta_log"
    }
    set power($name) [expr {$watts * 1e6}]
}
if {$power(total) <= 0} {
    bench::fail "OpenSTA printed a total power of zero; see $sta_log"
}

set logic_uw $power(total)
foreach {group name} [lrange $groups 0 end-2] {
    puts [format "logic_%s_uw = %.3f" $name $power($name)]
}
puts [format "logic_uw = %.3f" $logic_uw]
puts [format "total_uw = %.3f" [expr {$analog_uw + $logic_uw}]]
puts [format "logic power run time %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
