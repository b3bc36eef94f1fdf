# Model bench: the leaf cells characterised at this corner, the real-number model run on them, and the static inputs on transistors
source [file join [file dirname [info script]] ngspice_run.tcl]
source [file join [file dirname [info script]] spectrum.tcl]
bench::init model
source [file join [file dirname [info script]] model_parameters.tcl]

# Static inputs
proc static_inputs {path} {
    set values [dict create]
    foreach {- name value} [regexp -all -inline {\m(n[1-8])=([-+]?[0-9.]+)} [bench::read_file $path]] {
        dict set values $name $value
    }
    if {[dict size $values] != 8} {
        bench::fail "$path does not give the eight static inputs n1 to n8"
    }
    return [lmap k {1 2 3 4 5 6 7 8} {dict get $values n$k}]
}

set inputs_lsb [static_inputs [file join $root tests/cases/static_inputs.spice]]
set inputs_path [file join $run_dir static_inputs.txt]
bench::write_file $inputs_path "[join [lmap n $inputs_lsb {format %.9e [expr {$n * $lsb}]}] \n]\n"
set model_static [spectrum::read_codes [run_model static +mode=static +inputs=$inputs_path \
    +outsar_params=[file join $run_dir params_static.txt]] 8]

# Sines in both ranges
set params +outsar_params=[file join $run_dir params.txt]
set wide [spectrum::measure [spectrum::read_codes [run_model sine +mode=sine +samples=$samples +cycles=$cycles \
    +amplitude=$amplitude +range=1 $params] $samples] $cycles]
set narrow [spectrum::measure [spectrum::read_codes [run_model sine_x1 +mode=sine +samples=$samples +cycles=$cycles \
    +amplitude=$amplitude_x1 +range=0 $params] $samples] $cycles]

# The same static inputs on transistors: the static deck cut after its eight inputs
set edits [list [list {.tran 0.2n {t0+12*tc+1050n}} {.tran 0.2n {t0+8*tc+1050n}}] [list {repeat 12} {repeat 8}]]
set deck [bench::write_deck benches/static.sp static.sp $edits]
if {[string first {repeat 8} [bench::read_file $deck]] < 0 || [string first {t0+8*tc+1050n} [bench::read_file $deck]] < 0} {
    bench::fail "the static deck's run length was not found: the copy would run all of its inputs"
}
set log [bench::run $deck static.log]
set transistor_static {}
foreach line [split $log \n] {
    if {[regexp {^conversion (\d+): input \S+ mV, code (\d+)} $line -> k code] && $k <= 8} {
        lappend transistor_static $code
    }
}
if {[llength $transistor_static] != 8} {
    bench::fail "the static run printed [llength $transistor_static] codes of the eight inputs"
}

# Figures
puts [format "c_top_pf = %.4f" [expr {$c_top * 1e12}]]
puts [format "alpha_p = %.6f" [expr {1024 * [lindex [dict get $weights P0] 0] / 2.0}]]
puts [format "noise_mv = %.4f" $noise_mv]
puts [format "offset_mv = %.4f" $offset_mv]
puts [format "residue_ratio = %.3e" $residue_ratio]
set code_diff 0
foreach n $inputs_lsb transistor $transistor_static model $model_static {
    puts [format "static input %+d LSB: transistors %d, model %d" $n $transistor $model]
    set code_diff [expr {max($code_diff, abs($transistor - $model))}]
}
puts "code_diff_lsb = $code_diff"
puts [format "signal_dbfs = %.2f" [dict get $wide signal_dbfs]]
puts [format "sndr_db = %.2f" [dict get $wide sndr_db]]
puts [format "sfdr_db = %.2f" [dict get $wide sfdr_db]]
puts [format "sndr_x1_db = %.2f" [dict get $narrow sndr_db]]
puts [format "sndr_gain_db = %.2f" [expr {[dict get $wide sndr_db] - [dict get $narrow sndr_db]}]]
