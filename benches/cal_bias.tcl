# Calibration bias: the model's calibration of one fixed-seed array with the comparator offset stepped over a
# LSB in quarter steps, its words against the array's known steps. The repeat count is raised so that the
# noise's own spread sits well under the bias this looks for.
source [file join [file dirname [info script]] ngspice_run.tcl]
source [file join [file dirname [info script]] spectrum.tcl]
bench::init cal_bias
set start_ms [clock milliseconds]
source [file join [file dirname [info script]] model_parameters.tcl]
source [file join [file dirname [info script]] calibration.tcl]

set seed 1
set repeat_log2 16
set model_command [model_verilated verilated -GCAL_REPEAT_LOG2=$repeat_log2]

set array [dac_weights $seed]
set known [known_words [dict get $array weights]]
set nominal_offset [dict get $values offset]

set bias 0.0
foreach quarter {0 1 2 3 4} {
    set offset [expr {$nominal_offset + $quarter * $lsb / 4.0}]
    set params [file join $run_dir params_$quarter.txt]
    write_params $params [dict get $array weights] $lines \
        [dict replace $values c_top [dict get $array c_top] offset $offset]
    set words_path [file join $run_dir words_$quarter.txt]
    run_model cal_$quarter +mode=sine +samples=1 +cycles=1 +amplitude=0 +range=1 +outsar_params=$params \
        +calibrate=1 +words=$words_path
    set words [read_words $words_path]
    set errors {}
    foreach name $calibration::word_names {
        set error [expr {[dict get $words $name] - [dict get $known $name]}]
        lappend errors [format "%s %+.4f" $name $error]
        set bias [expr {max($bias, abs($error))}]
    }
    puts [format "offset %+.3f LSB: word errors (LSB) %s" [expr {$offset / $lsb}] [join $errors ", "]]
}

puts [format "noise_mv = %.4f" $noise_mv]
puts "repeat = [expr {1 << $repeat_log2}]"
puts [format "bias_lsb = %.4f" $bias]
puts [format "run_time_s = %.0f" [expr {([clock milliseconds] - $start_ms) / 1000.0}]]
