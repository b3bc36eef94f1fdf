# Model parameters at this corner from the leaf cells through the top, and the model built to run on them
set root $bench::root
set run_dir $bench::run_dir

set vrefp [bench::env SIGNOFF_VREFP]
set vrefn [bench::env SIGNOFF_VREFN]
set vcm [bench::env SIGNOFF_VCM]
set temp [bench::env SIGNOFF_TEMP]
set lsb [expr {2.0 * ($vrefp - $vrefn) / 1024}]

# Sine settings
set sine [bench::read_settings tests/cases/model_sine.txt {samples cycles level_dbfs full_scale_v full_scale_x1_v seed}]
set samples [dict get $sine samples]
set cycles [dict get $sine cycles]
set level [expr {pow(10.0, [dict get $sine level_dbfs] / 20.0)}]
set amplitude [expr {$level * [dict get $sine full_scale_v]}]
set amplitude_x1 [expr {$level * [dict get $sine full_scale_x1_v]}]

# DAC weights of both sides with Cp, through the whole top in its hold state
set lines {}
foreach side {P N} {
    foreach bit {9 8 7 6 5 4 3 2 1 0 U} {
        lappend lines $side$bit
    }
}
lappend lines PQ

# Point a written deck at a copy of the corner's header that draws the kit's mismatch at this seed: ngspice
# keeps the first .option seed and ignores a later one, so the seed line is replaced, and the mismatch switch
# is set after the models.
proc seeded_deck {deck seed} {
    set run_dir $bench::run_dir
    set header_copy [file join $run_dir header_$seed.spice]
    if {![file exists $header_copy]} {
        set header [bench::read_file [bench::env SIGNOFF_HEADER]]
        if {[regsub -all -line -nocase {^\.option\s+seed\s*=\s*\S+\s*$} $header ".option seed=$seed" header] != 1} {
            bench::fail "the corner's header has no single .option seed line to replace"
        }
        bench::write_file $header_copy "$header\n.param mc_mm_switch=1\n"
    }
    set text [bench::read_file $deck]
    set include ".include [bench::env SIGNOFF_HEADER]\n"
    if {[string first $include $text] < 0} {
        bench::fail "the header's include was not found in $deck"
    }
    bench::write_file $deck [string map [list $include ".include $header_copy\n"] $text]
}

# Returns c_top and each line's {wp wn}; a seed draws the kit's mismatch.
proc dac_weights {{seed {}}} {
    set lines $::lines
    set run_dir $bench::run_dir
    set name [expr {$seed eq "" ? "weights" : "weights_$seed"}]

    set array_old "XDAC TOPP TOPN BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VREFN BPU BNU\n+ BPQ BNQ"
    set array_new ""
    foreach line $lines {
        append array_new "VW$line W$line B$line DC 0 AC 0\n"
    }
    append array_new "XDAC TOPP TOPN [join [lmap line [lrange $lines 0 9] {string cat W $line}]]"
    append array_new " [join [lmap line [lrange $lines 11 20] {string cat W $line}]] VREFN WPU WNU\n+ WPQ BNQ"
    set runs {}
    foreach line [string tolower $lines] {
        lappend runs "alter @v.xadc.vw$line\[acmag\] = 1" "ac lin 1 1meg 1meg" "let wp = real(v(xadc.topp))" \
            "let wn = real(v(xadc.topn))" "echo \"weight $line \$&wp \$&wn\"" "alter @v.xadc.vw$line\[acmag\] = 0"
    }
    set edits [list [list $array_old $array_new] [list WEIGHT_RUNS [join $runs \n]]]
    set deck [bench::write_deck benches/model_weights.sp $name.sp $edits]
    if {[string first "VWP9" [bench::read_file [file join $run_dir outsar_adc.spice]]] < 0} {
        bench::fail "the array instance was not found in the top: no weight sources were placed"
    }

    if {$seed ne ""} {
        seeded_deck $deck $seed
    }

    set log [bench::run $deck $name.log]
    set c_top [bench::figure [bench::figures $log] c_top $name]
    set weights [dict create]
    foreach line [split $log \n] {
        if {[regexp {^weight (\S+) (\S+) (\S+)} $line -> line_name wp wn]} {
            dict set weights [string toupper $line_name] [list $wp $wn]
        }
    }
    foreach line $lines {
        if {![dict exists $weights $line]} {
            bench::fail "the $name run printed no weight for line $line"
        }
    }
    return [dict create c_top $c_top weights $weights]
}

set nominal [dac_weights]
set c_top [dict get $nominal c_top]
set weights [dict get $nominal weights]

# Comparator noise and offset without mismatch
set noise_mv [bench::figure [bench::figures [bench::run [bench::write_deck benches/cmp_noise.sp noise.sp] noise.log]] vn_mv noise]
set offset_mv [bench::figure [bench::figures [bench::run [bench::write_deck benches/cmp_offset.sp offset.sp] offset.log]] offset_mv offset]

# Switch: held value against input, and the pre-set kick's residue
set log [bench::run [bench::write_deck benches/model_switch.sp switch.sp] switch.log]
set held {}
foreach line [split $log \n] {
    if {[regexp {^held (\d+) (\S+) (\S+)} $line -> k vin error]} {
        lappend held $k $vin $error
    }
}
if {[llength $held] != 36} {
    bench::fail "the switch run printed [expr {[llength $held] / 3}] held values, not 12"
}
set kick [expr {($vrefp - $vrefn) * 2.0 / 8.1}]
set residue_ratio [expr {([lindex $held 32] - [lindex $held 35]) / (2.0 * $kick)}]

# Switch aperture, from the CLK edge that ends the track to the instant the held value is taken, on ramps of
# the sine's largest slope a side through the top's own switch drive; lag of the bottom-plate lines
set slope [expr {$amplitude / 2.0 * 2.0 * acos(-1) * $cycles / ($samples * 16 * 62.5e-9)}]
set edits [list [list APERTURE_SLOPE [format %.6e $slope]] [list APERTURE_LOAD [format %.6e $c_top]]]
set deck [bench::write_deck benches/model_aperture.sp aperture.sp $edits]
set log [bench::run $deck aperture.log]
set timing [bench::figures $log]
if {abs([bench::figure $timing clock_edge_ns aperture] - 500.1) > 0.01} {
    bench::fail "the aperture run's CLK edge is not at 500.1 ns, where its ramps cross their levels"
}
set smp_delay_ns [bench::figure $timing smp_delay_ns aperture]
set line_tau_high [bench::figure $timing line_tau_high aperture]
set line_tau_low [bench::figure $timing line_tau_low aperture]
set level_low [bench::figure $timing level_low aperture]
set level_high [bench::figure $timing level_high aperture]
set aperture_low [expr {[bench::figure $timing aperture_low_ns aperture] * 1e-9}]
set aperture_high [expr {[bench::figure $timing aperture_high_ns aperture] * 1e-9}]
set aperture_per_v [expr {($aperture_high - $aperture_low) / ($level_high - $level_low)}]
set aperture_0v [expr {$aperture_low - $aperture_per_v * $level_low}]

# Parameter files: the full set, and the static one without the random terms (the transistor run has none)
proc write_params {path weights lines values} {
    set text ""
    foreach line $lines {
        lassign [dict get $weights $line] wp wn
        set side [string index $line 0]
        set bit [string tolower [string index $line 1]]
        append text [format "weight_%s%s %.9e\n" [string tolower $side] $bit [expr {$side eq "P" ? $wp : $wn}]]
    }
    dict for {name value} $values {
        if {$name eq "switch"} {
            foreach {vin error} $value {
                append text [format "switch_vin %.6f\nswitch_err %.6e\n" $vin $error]
            }
        } else {
            append text [format "%s %.9e\n" $name $value]
        }
    }
    bench::write_file $path $text
}

set switch_points {}
foreach {k vin error} [lrange $held 0 29] {
    lappend switch_points $vin $error
}
set values [dict create c_top $c_top temp_c $temp noise_rms [expr {$noise_mv * 1e-3}] \
    offset [expr {-$offset_mv * 1e-3}] residue_ratio $residue_ratio aperture_0v $aperture_0v \
    aperture_per_v $aperture_per_v line_tau_high $line_tau_high line_tau_low $line_tau_low \
    seed [dict get $sine seed] switch $switch_points]
write_params [file join $run_dir params.txt] $weights $lines $values
write_params [file join $run_dir params_static.txt] $weights $lines [dict replace $values c_top 0 noise_rms 0]

# Model build and runs: Icarus by default; a bench that runs long calibrations builds a Verilator binary of the
# same sources (model_verilated) and runs it with run_model's options through ::model_command.
set sources [concat [lmap file {model/outsar_model_tb.sv model/outsar_adc_model.sv} {file join $root $file}] \
    [lsort [glob -directory [file join $root rtl] *.sv]]]
if {[catch {exec iverilog -g2012 -o [file join $run_dir model.vvp] {*}$sources 2>@1} message]} {
    bench::fail "iverilog failed: $message"
}
set model_command [list vvp -n [file join $run_dir model.vvp]]

proc model_verilated {name args} {
    set dir [file join $bench::run_dir $name]
    if {[catch {exec verilator --binary --timing -j 1 -Wno-fatal --Mdir $dir --top-module outsar_model_tb \
            -o model_tb {*}$args {*}$::sources > [file join $bench::run_dir $name.build.log] 2>@1} message]} {
        bench::fail "the Verilator build of the model ($name) failed: see $name.build.log"
    }
    return [list [file join $dir model_tb]]
}

proc run_model {name args} {
    set run_dir $bench::run_dir
    set codes [file join $run_dir $name.codes]
    set common [list +vrefp=$::vrefp +vrefn=$::vrefn +vcm=$::vcm +codes=$codes]
    if {[catch {exec {*}$::model_command {*}$common {*}$args > [file join $run_dir $name.log] 2>@1} message]} {
        bench::fail "the model run $name failed: $message"
    }
    set text [bench::read_file [file join $run_dir $name.log]]
    if {[regexp -line {^(FATAL|ERROR|VVP ERROR|%Error).*$} $text line]} {
        bench::fail "the model run $name: $line"
    }
    return $codes
}
