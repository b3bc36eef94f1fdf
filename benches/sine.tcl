# Sine bench: a stretch of the model bench's sine on transistors against the model on this corner's parameters
source [file join [file dirname [info script]] ngspice_run.tcl]
source [file join [file dirname [info script]] spectrum.tcl]
bench::init sine

set started [clock milliseconds]
source [file join [file dirname [info script]] model_parameters.tcl]
set parameters_s [expr {([clock milliseconds] - $started) / 1000.0}]

set count 24
set frequency [expr {$cycles / ($samples * 16 * 62.5e-9)}]

# Transistors
set edits [list [list SINE_AMPLITUDE [format %.9e $amplitude]] [list SINE_FREQUENCY [format %.9e $frequency]] \
    [list SINE_SAMPLES $count]]
set deck [bench::write_deck benches/sine.sp sine.sp $edits]
set text [bench::read_file $deck]
if {[regexp {SINE_[A-Z]+} $text name]} {
    bench::fail "$name was left in the deck copy"
}

# The model's clock and reset follow the deck's sources: first CLK rise and RST_N release at half swing
if {![regexp -line {^VCLK clk 0 PULSE\(0 \{vdd\} ([0-9.]+)n ([0-9.]+)n ([0-9.]+)n ([0-9.]+)n 62\.5n\)$} $text -> \
        clock_delay clock_rise clock_fall clock_high]} {
    bench::fail "the deck's CLK source was not found"
}
if {abs($clock_rise / 2 + $clock_high + $clock_fall / 2 - 31.25) > 1e-6} {
    bench::fail "the deck's CLK is not high for half of its 62.5 ns period"
}
if {![regexp -line {^VRST rst_n 0 PWL\(0 0 ([0-9.]+)n 0 ([0-9.]+)n \{vdd\}\)$} $text -> reset_start reset_end]} {
    bench::fail "the deck's RST_N source was not found"
}
set clock_start [expr {$clock_delay + $clock_rise / 2}]
set reset_release [expr {($reset_start + $reset_end) / 2}]

set started [clock milliseconds]
set log [bench::run $deck sine.log]
set transistor_s [expr {([clock milliseconds] - $started) / 1000.0}]
set instants {}
set inputs {}
set transistor_codes {}
foreach line [split $log \n] {
    if {[regexp {^sample (\d+): sampled at (\S+) ns, input (\S+) mV, code (\d+)$} $line -> k instant input code]} {
        if {$k != [llength $transistor_codes] + 1} {
            bench::fail "the transistor run printed sample $k out of order"
        }
        lappend instants $instant
        lappend inputs $input
        lappend transistor_codes $code
    }
}
if {[llength $transistor_codes] != $count} {
    bench::fail "the transistor run printed [llength $transistor_codes] codes, not $count"
}

# Model
set started [clock milliseconds]
set codes [run_model sine_stretch +mode=sine +samples=$samples +cycles=$cycles +amplitude=$amplitude +range=1 \
    +conversions=$count +clock_start=$clock_start +reset_release=$reset_release \
    +outsar_params=[file join $run_dir params_static.txt]]
set model_s [expr {([clock milliseconds] - $started) / 1000.0}]
set model_codes [spectrum::read_codes $codes $count]

# Figures
set code_diff 0
set k 1
foreach instant $instants input $inputs transistor $transistor_codes model $model_codes {
    set diff [expr {$transistor - $model}]
    puts [format "sample %2d at %.3f ns: input %+9.3f mV, transistors %4d, model %4d, difference %+d" \
        $k $instant $input $transistor $model $diff]
    set code_diff [expr {max($code_diff, abs($diff))}]
    incr k
}
puts "code_diff_lsb = $code_diff"
puts [format "smp_delay_ns = %.3f" $smp_delay_ns]
puts [format "aperture_low_ns = %.3f" [expr {$aperture_low * 1e9}]]
puts [format "aperture_high_ns = %.3f" [expr {$aperture_high * 1e9}]]
puts [format "line_tau_high_ns = %.3f" [expr {$line_tau_high * 1e9}]]
puts [format "line_tau_low_ns = %.3f" [expr {$line_tau_low * 1e9}]]
puts [format "parameters_s = %.1f" $parameters_s]
puts [format "transistor_s = %.1f" $transistor_s]
puts [format "model_s = %.2f" $model_s]
