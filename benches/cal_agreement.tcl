# Calibration on transistors against the model: the whole ADC with one fixed-seed mismatched array runs every
# calibration state once without noise, and its codes and the words they give are compared with the model's,
# which runs the same logic on that array's weights and that comparator's offset
source [file join [file dirname [info script]] ngspice_run.tcl]
source [file join [file dirname [info script]] spectrum.tcl]
bench::init cal_agreement
set start_ms [clock milliseconds]
source [file join [file dirname [info script]] model_parameters.tcl]
source [file join [file dirname [info script]] calibration.tcl]

set seed 1
set repeat_log2 1
set cal_input 0.35e-3
set conversions [expr {12 << $repeat_log2}]

# The array's weights, and the offsets of the switch pair and the comparator, drawn at this seed in the top
set array [dac_weights $seed]
lassign [seeded_offset $seed] switch_offset_mv comparator_offset_mv offset_seed

# Model, noiseless, with the logic of two repeats
set params [file join $run_dir params_$seed.txt]
write_params $params [dict get $array weights] $lines [dict replace $values c_top 0 noise_rms 0 \
    offset $offset_seed]
set model_command [model_verilated verilated -GCAL_REPEAT_LOG2=$repeat_log2]
set model_words_path [file join $run_dir model_words.txt]
set model_codes_path [file join $run_dir model_cal_codes.txt]
run_model cal +mode=sine +samples=1 +cycles=1 +amplitude=0 +range=1 +outsar_params=$params +calibrate=1 \
    +cal_input=$cal_input +words=$model_words_path +cal_codes=$model_codes_path
set model_codes [lmap line [split [string trim [bench::read_file $model_codes_path]] \n] {
    if {![string is integer -strict $line]} {
        bench::fail "unreadable calibration code in $model_codes_path: $line"
    }
    set line
}]
if {[llength $model_codes] != $conversions} {
    bench::fail "the model wrote [llength $model_codes] calibration codes, not $conversions"
}
set model_words [read_words $model_words_path]

# The words that the codes give, first checked on the model's own codes against the words its logic wrote
set repeat [expr {1 << $repeat_log2}]
set derived [words_from_codes $model_codes $repeat]
foreach name $calibration::word_names {
    if {abs([dict get $derived $name] - [dict get $model_words $name]) > 1e-6} {
        bench::fail "the words derived from the model's codes differ from its logic's ($name: [dict get $derived $name] against [dict get $model_words $name])"
    }
}

# Transistors, noiseless, the same array drawn at the same seed
set edits [list [list build/cosim/outsar_sar.so build/cosim/outsar_sar_repeat$repeat_log2.so]]
set deck [bench::write_deck benches/cal_agreement.sp transistors.sp $edits]
if {[string first outsar_sar_repeat$repeat_log2.so [bench::read_file [file join $run_dir outsar_adc.spice]]] < 0} {
    bench::fail "the logic library was not replaced in the top's copy"
}
seeded_deck $deck $seed
set log [bench::run $deck transistors.log]
set busy_conversions [bench::figure [bench::figures $log] busy_conversions transistors]
if {$busy_conversions != $conversions} {
    bench::fail "BUSY lasted $busy_conversions conversions on transistors, not $conversions"
}
set transistor_codes [printed_codes $log $conversions]
set transistor_words [words_from_codes $transistor_codes $repeat]

# Figures
puts [format "switch_offset_mv = %.4f" $switch_offset_mv]
puts [format "comparator_offset_mv = %.4f" $comparator_offset_mv]
set code_diff 0
set k 1
foreach transistor $transistor_codes model $model_codes {
    puts "calibration conversion $k: transistors $transistor, model $model"
    set code_diff [expr {max($code_diff, abs($transistor - $model))}]
    incr k
}
set word_diff 0.0
foreach name $calibration::word_names {
    set difference [expr {[dict get $transistor_words $name] - [dict get $model_words $name]}]
    puts [format "word %s: transistors %+.3f LSB, model %+.3f LSB" $name [dict get $transistor_words $name] \
        [dict get $model_words $name]]
    set word_diff [expr {max($word_diff, abs($difference))}]
}
puts "code_diff_lsb = $code_diff"
puts [format "word_diff_lsb = %.3f" $word_diff]
puts [format "run_time_s = %.0f" [expr {([clock milliseconds] - $start_ms) / 1000.0}]]
