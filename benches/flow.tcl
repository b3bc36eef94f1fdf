# Flow bench: the routed SAR logic from `make flow`, timed in OpenSTA at the slow and fast corners
source [file join [file dirname [info script]] ngspice_run.tcl]
source [file join [file dirname [info script]] routed.tcl]
bench::init flow
set started [clock milliseconds]

set reports build/flow/reports/sky130hd/outsar_sar/base
set logs build/flow/logs/sky130hd/outsar_sar/base
set library [file join [bench::env PDK_ROOT] sky130A/libs.ref/sky130_fd_sc_hd/lib]
set corners [dict create slow sky130_fd_sc_hd__ss_100C_1v60 fast sky130_fd_sc_hd__ff_n40C_1v95]

routed::check [list $reports/5_route_drc.rpt $logs/5_2_route.json]

# Detailed router's remaining violations, from its report and from its metrics
set violations 0
foreach line [split [bench::read_file $reports/5_route_drc.rpt] \n] {
    if {[string match "violation type:*" $line]} {
        incr violations
    }
}
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} [bench::read_file $logs/5_2_route.json] -> metric]} {
    bench::fail "$logs/5_2_route.json gives no detailedroute__route__drc_errors"
}
if {$metric != $violations} {
    bench::fail "the router's metrics give $metric violations and its report $violations"
}
puts "route_violations = $violations"

# One OpenSTA session for each corner, with that corner's Liberty alone
set body {
        set_timing_derate -early 0.95
        set_timing_derate -late 1.05
        check_setup -verbose
        foreach {kind min_max} {setup max hold min} {
            puts "$kind: [worst_slack -$min_max]"
            foreach path_end [find_timing_paths -path_delay $min_max -group_path_count 6 -sort_by_slack] {
                puts [format "path %s %s to %s, slack %.3f ns" $kind \
                    [get_full_name [get_property $path_end startpoint]] \
                    [get_full_name [get_property $path_end endpoint]] [get_property $path_end slack]]
            }
        }

        # Clock gates: each latch must reach a gate that OpenSTA times as a clock gate. A gate's enable
        # changes within a few gate delays of the edge that its hold check is taken at, so a hold slack
        # of more than half a period means the check is paired with the wrong edge.
        set latches [all_registers -level_sensitive -cells]
        puts "latches: [llength $latches]"
        foreach kind {setup hold} min_max {max min} {
            set worst {}
            foreach latch $latches {
                set ends [find_timing_paths -from $latch -path_group {gated clock} -path_delay $min_max]
                if {[llength $ends] == 0} {
                    puts "ungated latch: [get_full_name $latch] ($kind)"
                    continue
                }
                set slack [get_property [lindex $ends 0] slack]
                if {$kind eq "hold" && $slack > [get_property [get_clocks CLK] period] / 2} {
                    puts "misaligned latch: [get_full_name $latch] ($slack)"
                }
                if {$worst eq "" || $slack < $worst} {
                    set worst $slack
                }
            }
            puts "gating $kind: $worst"
        }
}
foreach {corner liberty} $corners {
    set log [file join $bench::run_dir sta_$corner.log]
    set text [routed::sta sta_$corner [file join $library $liberty.lib] $body]
    set slacks [dict create]
    foreach line [split $text \n] {
        if {[regexp {^Warning: There (is|are) } $line]} {
            bench::fail "check_setup at $liberty: $line; see $log"
        } elseif {[regexp {^(setup|hold): ([-+0-9.eE]+)$} $line -> kind value]} {
            dict set slacks $kind $value
        } elseif {[string match "path *" $line]} {
            puts "$corner $line"
        } elseif {[regexp {^ungated latch: (.*)$} $line -> latch]} {
            bench::fail "at $liberty the latch $latch feeds no gate timed as a clock gate; see $log"
        } elseif {[regexp {^misaligned latch: (.*)$} $line -> latch]} {
            bench::fail "at $liberty the hold check of the gate after $latch is a cycle off; see $log"
        } elseif {[regexp {^latches: (\d+)$} $line -> count]} {
            dict set slacks latches $count
        } elseif {[regexp {^gating (setup|hold): ([-+0-9.eE]*)$} $line -> kind value]} {
            dict set slacks gating_$kind $value
        }
    }
    if {![dict exists $slacks latches]} {
        bench::fail "OpenSTA at $liberty did not count the latches; see $log"
    }
    if {[dict get $slacks latches] > 0} {
        foreach kind {setup hold} {
            set value [dict get $slacks gating_$kind]
            if {![string is double -strict $value]} {
                bench::fail "OpenSTA at $liberty gave no $kind slack for the clock gates; see $log"
            }
            puts [format "gating_%s_slack_%s_ns = %.4f" $kind $corner $value]
        }
    }
    puts "$corner: [dict get $slacks latches] clock gate latches, each timed by a gating check"
    foreach kind {setup hold} {
        if {![dict exists $slacks $kind] || ![string is double -strict [dict get $slacks $kind]]
                || abs([dict get $slacks $kind]) > 1e6} {
            bench::fail "OpenSTA at $liberty gave no $kind slack; see $log"
        }
        puts [format "%s_slack_%s_ns = %.4f" $kind $corner [dict get $slacks $kind]]
    }
}

puts [format "flow bench run time %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
