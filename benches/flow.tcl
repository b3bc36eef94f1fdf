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

        # Clock gates, found from the registers' clock pins back through buffers and inverters: each must
        # have an input where a setup and a hold check end. An enable changes within a few gate delays of
        # the edge its hold check is taken at, so a hold slack of more than half a period means the check
        # is paired with the wrong edge.
        set gates [dict create]
        foreach register_clock [all_registers -edge_triggered -clock_pins] {
            set pin $register_clock
            for {set level 0} {$level < 8} {incr level} {
                set driver [get_pins -quiet -of_objects [get_nets -of_objects $pin] -filter "direction == output"]
                if {[llength $driver] != 1} {
                    break
                }
                set cell [get_cells -of_objects $driver]
                set inputs [get_pins -of_objects $cell -filter "direction == input"]
                if {[llength $inputs] == 1} {
                    set pin $inputs
                    continue
                }
                set name [get_full_name $cell]
                if {[dict exists $gates $name]} {
                    break
                }
                set timed {}
                foreach input $inputs {
                    set slacks {}
                    foreach min_max {max min} {
                        # read each slack before the next search, which frees the path ends
                        set ends [find_timing_paths -to $input -path_delay $min_max]
                        if {[llength $ends] > 0} {
                            lappend slacks [get_property [lindex $ends 0] slack]
                        }
                    }
                    if {[llength $slacks] == 2} {
                        set timed $slacks
                    }
                }
                dict set gates $name $timed
                if {$timed eq ""} {
                    puts "ungated: $name"
                } elseif {[lindex $timed 1] > [get_property [get_clocks CLK] period] / 2} {
                    puts "misaligned: $name ([lindex $timed 1])"
                }
                break
            }
        }
        puts "clock gates: [dict size $gates]"
        foreach kind {setup hold} index {0 1} {
            set worst {}
            dict for {name timed} $gates {
                if {$timed ne "" && ($worst eq "" || [lindex $timed $index] < $worst)} {
                    set worst [lindex $timed $index]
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
        } elseif {[regexp {^ungated: (.*)$} $line -> gate]} {
            bench::fail "at $liberty the clock gate $gate has no setup and hold check; see $log"
        } elseif {[regexp {^misaligned: (.*)$} $line -> gate]} {
            bench::fail "at $liberty the hold check of the clock gate $gate is a cycle off; see $log"
        } elseif {[regexp {^clock gates: (\d+)$} $line -> count]} {
            dict set slacks gates $count
        } elseif {[regexp {^gating (setup|hold): ([-+0-9.eE]*)$} $line -> kind value]} {
            dict set slacks gating_$kind $value
        }
    }
    if {![dict exists $slacks gates]} {
        bench::fail "OpenSTA at $liberty did not count the clock gates; see $log"
    }
    if {[dict get $slacks gates] > 0} {
        foreach kind {setup hold} {
            set value [dict get $slacks gating_$kind]
            if {![string is double -strict $value]} {
                bench::fail "OpenSTA at $liberty gave no $kind slack for the clock gates; see $log"
            }
            puts [format "gating_%s_slack_%s_ns = %.4f" $kind $corner $value]
        }
    }
    puts "$corner: [dict get $slacks gates] clock gates, each with its setup and hold check"
    foreach kind {setup hold} {
        if {![dict exists $slacks $kind] || ![string is double -strict [dict get $slacks $kind]]
                || abs([dict get $slacks $kind]) > 1e6} {
            bench::fail "OpenSTA at $liberty gave no $kind slack; see $log"
        }
        puts [format "%s_slack_%s_ns = %.4f" $kind $corner [dict get $slacks $kind]]
    }
}

puts [format "flow bench run time %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
