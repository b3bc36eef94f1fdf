# SNDR against input amplitude, x1.5 and x1, D and DF/2, from the model with one corner's parameters
# usage: tclsh doc/plots/sndr_sweep.tcl PARAMS.txt OUT.csv
source [file join [file dirname [info script]] ../../benches/spectrum.tcl]

proc fail {message} {
    puts stderr "sndr_sweep: $message"
    exit 1
}

lassign $argv params out
if {$params eq "" || $out eq ""} {
    fail "usage: tclsh doc/plots/sndr_sweep.tcl PARAMS.txt OUT.csv"
}
if {![file readable $params]} {
    fail "no parameter file $params: run signoff run signoff/outsar.toml first"
}
set root [file normalize [file join [file dirname [info script]] ../..]]
set work [file join [file dirname [file normalize $out]] sweep]
file mkdir $work

# Model build
set sources [concat [lmap file {model/outsar_model_tb.sv model/outsar_adc_model.sv} {file join $root $file}] \
    [lsort [glob -directory [file join $root rtl] *.sv]]]
if {[catch {exec iverilog -g2012 -o [file join $work model.vvp] {*}$sources 2>@1} message]} {
    fail "iverilog failed: $message"
}

# Sweep
set samples 4096
set cycles 2003
set csv [open $out w]
puts $csv "mode,level_dbfs,amplitude_v,sndr_db"
foreach {mode full_scale range} {x1.5 0.9 1 x1 0.6 0} {
    foreach level {-40 -30 -20 -10 -6 -3 -1 -0.5} {
        set amplitude [expr {$full_scale * pow(10.0, $level / 20.0)}]
        set codes [file join $work codes.txt]
        set fine [file join $work fine.txt]
        if {[catch {exec vvp -n [file join $work model.vvp] +mode=sine +samples=$samples +cycles=$cycles \
                +amplitude=$amplitude +range=$range +vrefp=1.1 +vrefn=0.5 +vcm=0.8 +codes=$codes +fine=$fine \
                +outsar_params=[file normalize $params] 2>@1} message]} {
            fail "model run failed: $message"
        }
        set coarse [spectrum::measure [spectrum::read_codes $codes $samples] $cycles]
        set fine_result [spectrum::measure [spectrum::read_fine_codes $fine $samples] $cycles]
        puts $csv [format "%s D,%.1f,%.6f,%.3f" $mode $level $amplitude [dict get $coarse sndr_db]]
        puts $csv [format "%s DF/2,%.1f,%.6f,%.3f" $mode $level $amplitude [dict get $fine_result sndr_db]]
    }
}
close $csv
