# Model over fixed-seed arrays with the kit's MIM mismatch: SNDR and SFDR of D and DF/2 before and after the
# logic's foreground calibration
source [file join [file dirname [info script]] ngspice_run.tcl]
source [file join [file dirname [info script]] spectrum.tcl]
bench::init model_cal
set start_ms [clock milliseconds]
source [file join [file dirname [info script]] model_parameters.tcl]
source [file join [file dirname [info script]] calibration.tcl]

set seeds {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20}
set shown_lines {P9 N9 P8 N8 P7 N7 P6 N6}

# The model's calibration (its default of 128 repeats, 1536 conversions) takes Icarus seconds an array, Verilator
# a fraction of one
set model_command [model_verilated verilated]

proc sine_figures {seed name codes fine_codes} {
    if {[catch {
        set coarse [spectrum::measure [spectrum::read_codes $codes $::samples] $::cycles]
        set fine [spectrum::measure [spectrum::read_fine_codes $fine_codes $::samples] $::cycles]
    } message]} {
        bench::fail "array of seed $seed, $name: $message"
    }
    return [list $coarse $fine]
}

# One array: its weights drawn at the seed, the model's sine on them before and after a calibration, the
# words against the known ones, and its figures
proc array_figures {seed} {
    set run_dir $bench::run_dir
    set array [dac_weights $seed]
    set params [file join $run_dir params_$seed.txt]
    write_params $params [dict get $array weights] $::lines [dict replace $::values c_top [dict get $array c_top]]

    set sine [list +mode=sine +samples=$::samples +cycles=$::cycles +amplitude=$::amplitude +range=1 \
        +outsar_params=$params]
    set fine_codes [file join $run_dir sine_$seed.fine]
    set codes [run_model sine_$seed {*}$sine +fine=$fine_codes]
    lassign [sine_figures $seed before $codes $fine_codes] coarse fine

    set words_path [file join $run_dir words_$seed.txt]
    set cal_fine_codes [file join $run_dir cal_$seed.fine]
    set cal_codes [run_model cal_$seed {*}$sine +fine=$cal_fine_codes +calibrate=1 +words=$words_path]
    lassign [sine_figures $seed after $cal_codes $cal_fine_codes] cal_coarse cal_fine
    set words [read_words $words_path]
    set known [known_words [dict get $array weights]]
    set word_errors [dict map {name value} $words {expr {$value - [dict get $known $name]}}]

    return [dict create weights [dict get $array weights] word_errors $word_errors \
        sndr_db [dict get $coarse sndr_db] sfdr_db [dict get $coarse sfdr_db] \
        sndr_fine_db [dict get $fine sndr_db] sfdr_fine_db [dict get $fine sfdr_db] \
        cal_sndr_coarse_db [dict get $cal_coarse sndr_db] cal_sfdr_coarse_db [dict get $cal_coarse sfdr_db] \
        cal_sndr_db [dict get $cal_fine sndr_db] cal_sfdr_db [dict get $cal_fine sfdr_db]]
}

# Arrays
set arrays [dict create]
foreach seed $seeds {
    set result [array_figures $seed]
    set drawn [dict get $result weights]
    if {$drawn eq $weights} {
        bench::fail "the array of seed $seed has the nominal weights: the mismatch switch did not act"
    }
    dict for {other earlier} $arrays {
        if {$drawn eq [dict get $earlier weights]} {
            bench::fail "seeds $other and $seed drew the same array: the seed did not reach the draw"
        }
    }
    dict set arrays $seed $result
    puts [format "array %2d before: D %.2f dB SNDR, %.2f dB SFDR; DF/2 %.2f dB SNDR, %.2f dB SFDR" $seed \
        [dict get $result sndr_db] [dict get $result sfdr_db] [dict get $result sndr_fine_db] [dict get $result sfdr_fine_db]]
    puts [format "array %2d after:  D %.2f dB SNDR, %.2f dB SFDR; DF/2 %.2f dB SNDR, %.2f dB SFDR" $seed \
        [dict get $result cal_sndr_coarse_db] [dict get $result cal_sfdr_coarse_db] \
        [dict get $result cal_sndr_db] [dict get $result cal_sfdr_db]]
    puts "array [format %2d $seed] word errors (LSB): [dict map {name value} [dict get $result word_errors] {format %+.3f $value}]"
}

# Weight spread against the nominal array, each side on its own
foreach line $shown_lines {
    set nominal_lsb [side_lsb $weights $line]
    set square 0.0
    set largest 0.0
    foreach seed $seeds {
        set error [expr {[side_lsb [dict get $arrays $seed weights] $line] - $nominal_lsb}]
        set square [expr {$square + $error ** 2}]
        set largest [expr {max($largest, abs($error))}]
    }
    puts [format "weight spread %s (nominal %.2f LSB): rms %.3f LSB, largest %.3f LSB over %d arrays" \
        $line $nominal_lsb [expr {sqrt($square / [llength $seeds])}] $largest [llength $seeds]]
}

# Calibration words against the known ones, over the arrays
foreach name $calibration::word_names {
    set errors [lmap seed $seeds {dict get $arrays $seed word_errors $name}]
    set square [::tcl::mathop::+ {*}[lmap error $errors {expr {$error ** 2}}]]
    puts [format "word %s error: rms %.3f LSB, largest %.3f LSB over %d arrays" $name \
        [expr {sqrt($square / [llength $errors])}] [::tcl::mathfunc::max {*}[lmap error $errors {expr {abs($error)}}]] \
        [llength $errors]]
}

# Figures: the worst array of each
foreach figure {sndr_db sfdr_db sndr_fine_db sfdr_fine_db cal_sndr_coarse_db cal_sfdr_coarse_db cal_sndr_db cal_sfdr_db} \
        name {sndr_mm_db sfdr_mm_db sndr_fine_mm_db sfdr_fine_mm_db cal_sndr_coarse_db cal_sfdr_coarse_db cal_sndr_db cal_sfdr_db} {
    set worst_seed [lindex $seeds 0]
    foreach seed $seeds {
        if {[dict get $arrays $seed $figure] < [dict get $arrays $worst_seed $figure]} {
            set worst_seed $seed
        }
    }
    puts [format "%s = %.2f" $name [dict get $arrays $worst_seed $figure]]
    puts "worst $name at seed $worst_seed"
}
puts [format "run_time_s = %.0f" [expr {([clock milliseconds] - $start_ms) / 1000.0}]]
