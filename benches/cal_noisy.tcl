# Calibration on transistors with the comparator's noise injected (seeded, sized from .noise at the corner):
# the words that the transistors' codes give against the spread of the model's words over noise seeds, on the
# same fixed-seed array and comparator offset
source [file join [file dirname [info script]] ngspice_run.tcl]
source [file join [file dirname [info script]] spectrum.tcl]
bench::init cal_noisy
set start_ms [clock milliseconds]
source [file join [file dirname [info script]] model_parameters.tcl]
source [file join [file dirname [info script]] calibration.tcl]

set settings [bench::read_settings tests/cases/cal_noisy.txt {repeat_log2 seed model_seeds}]
set repeat_log2 [dict get $settings repeat_log2]
set seed [dict get $settings seed]
set repeat [expr {1 << $repeat_log2}]
set conversions [expr {12 * $repeat}]
set library build/cosim/outsar_sar_repeat$repeat_log2.so
if {![file exists [file join $root $library]]} {
    bench::fail "$library is missing: make cal-transistors builds it"
}

# The array's weights, and the offsets of the switch pair and the comparator, drawn at this seed in the top
set array [dac_weights $seed]
lassign [seeded_offset $seed] switch_offset_mv comparator_offset_mv offset_seed

# Model: the same logic and array with noise, over noise seeds
set model_command [model_verilated verilated -GCAL_REPEAT_LOG2=$repeat_log2]
set model_words {}
for {set noise_seed 1} {$noise_seed <= [dict get $settings model_seeds]} {incr noise_seed} {
    set params [file join $run_dir params_noise_$noise_seed.txt]
    write_params $params [dict get $array weights] $lines [dict replace $values c_top [dict get $array c_top] \
        offset $offset_seed seed $noise_seed]
    set path [file join $run_dir model_words_$noise_seed.txt]
    run_model cal_$noise_seed +mode=sine +samples=1 +cycles=1 +amplitude=0 +range=1 +outsar_params=$params \
        +calibrate=1 +words=$path
    lappend model_words [read_words $path]
}

# Transistors with the comparator's noise: one seeded draw a CLK cycle in series with its positive input, as in
# the ramp bench, in this run's copy of the top only
set comparator "XCMP TOPP TOPN CMPCLKB CMPP CMPN VDD VSS outsar_comparator"
set noisy [format {VNCMP NZ 0 DC 0 TRRANDOM(2 62.5n 40.123n %.6e 0)
RNCMP NZ NZF 1k
CNCMP NZF 0 1p
ENCMP CINP TOPP NZF 0 1
XCMP CINP TOPN CMPCLKB CMPP CMPN VDD VSS outsar_comparator} [expr {$noise_mv * 1e-3}]]
set edits [list [list build/cosim/outsar_sar.so $library] [list $comparator $noisy] \
    [list {t0+25*tc+100n} "t0+[expr {$conversions + 1}]*tc+100n"] [list {while k le 24} "while k le $conversions"]]
set deck [bench::write_deck benches/cal_agreement.sp transistors.sp $edits]
set top [bench::read_file [file join $run_dir outsar_adc.spice]]
if {[string first ENCMP $top] < 0 || [string first outsar_sar_repeat$repeat_log2.so $top] < 0} {
    bench::fail "the top's copy was not edited: no noise or not the logic of $repeat repeats"
}
seeded_deck $deck $seed
set transistor_start [clock milliseconds]
set log [bench::run $deck transistors.log]
set transistor_seconds [expr {([clock milliseconds] - $transistor_start) / 1000.0}]
set codes [printed_codes $log $conversions]
set transistor_words [words_from_codes $codes $repeat]

# Figures
puts "repeat = $repeat"
puts [format "noise_mv = %.4f" $noise_mv]
puts [format "switch_offset_mv = %.4f" $switch_offset_mv]
puts [format "comparator_offset_mv = %.4f" $comparator_offset_mv]
set worst_z 0.0
foreach name $calibration::word_names {
    set samples [lmap words $model_words {dict get $words $name}]
    set mean [expr {[::tcl::mathop::+ {*}$samples] / [llength $samples]}]
    set spread [expr {sqrt([::tcl::mathop::+ {*}[lmap x $samples {expr {($x - $mean) ** 2}}]] / ([llength $samples] - 1))}]
    set z [expr {abs([dict get $transistor_words $name] - $mean) / max($spread, 1.0 / 256)}]
    set worst_z [expr {max($worst_z, $z)}]
    puts [format "word %s: transistors %+.3f LSB, model %+.3f +- %.3f LSB over %d noise seeds" $name \
        [dict get $transistor_words $name] $mean $spread [llength $samples]]
}
puts [format "word_z = %.2f" $worst_z]
puts [format "transistor_minutes = %.1f" [expr {$transistor_seconds / 60.0}]]
