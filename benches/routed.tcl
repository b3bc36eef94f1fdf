# Shared procedures of the benches that read the routed SAR logic (flow, logic power)

namespace eval routed {
    variable work build/flow
    variable results build/flow/results/sky130hd/outsar_sar/base
    variable sdc flow/constraint.sdc
}

# The flow's results must exist and be newer than every source of the flow
proc routed::check {files} {
    variable work
    variable results
    foreach file [concat [list $work/flow.done $results/6_final.v $results/6_final.spef] $files] {
        if {![file exists $file]} {
            bench::fail "$file is missing: run make flow"
        }
    }
    foreach source [concat rtl/outsar_sar.sv [glob flow/*]] {
        if {[file mtime $source] > [file mtime $work/flow.done]} {
            bench::fail "$source is newer than the flow's result: run make flow"
        }
    }
}

# One OpenSTA session on the routed netlist and its SPEF with one Liberty; body runs after the SDC.
# Returns the log; any Error line fails the bench.
proc routed::sta {name liberty body} {
    variable results
    variable sdc
    set script [file join $bench::run_dir $name.tcl]
    bench::write_file $script [string map [list %LIBERTY% $liberty %NETLIST% $results/6_final.v \
        %SPEF% $results/6_final.spef %SDC% $sdc %BODY% $body] {
    if {[catch {
        read_liberty %LIBERTY%
        read_verilog %NETLIST%
        link_design outsar_sar
        read_spef %SPEF%
        set ::clock_tree_built 1
        read_sdc %SDC%
        %BODY%
    } message]} {
        puts "Error: $message"
        exit 1
    }
}]
    set log [file join $bench::run_dir $name.log]
    if {[catch {exec sta -no_init -no_splash -exit $script > $log 2>@1} message]} {
        bench::fail "OpenSTA failed with [file tail $liberty] ([string trim $message]); see $log"
    }
    set text [bench::read_file $log]
    foreach line [split $text \n] {
        if {[regexp {^Error} $line]} {
            bench::fail "OpenSTA with [file tail $liberty]: $line; see $log"
        }
    }
    return $text
}
