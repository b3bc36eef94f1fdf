# Fine output word: SNDR and SFDR of DF/2 from the model on this corner's parameters, beside D from the same run
source [file join [file dirname [info script]] ngspice_run.tcl]
source [file join [file dirname [info script]] spectrum.tcl]
bench::init model_fine
source [file join [file dirname [info script]] model_parameters.tcl]

set params +outsar_params=[file join $run_dir params.txt]
set results [dict create]
foreach {name level_dbfs} [list full [dict get $sine level_dbfs] small -40] {
    set amplitude_now [expr {pow(10.0, $level_dbfs / 20.0) * [dict get $sine full_scale_v]}]
    set codes [run_model sine_$name +mode=sine +samples=$samples +cycles=$cycles +amplitude=$amplitude_now \
        +range=1 $params +fine=[file join $run_dir sine_$name.fine]]
    dict set results $name coarse [spectrum::measure [spectrum::read_codes $codes $samples] $cycles]
    dict set results $name fine [spectrum::measure [spectrum::read_fine_codes [file join $run_dir sine_$name.fine] $samples] $cycles]
}

# Figures
foreach name {full small} suffix {{} _small} {
    set coarse [dict get $results $name coarse]
    set fine [dict get $results $name fine]
    puts [format "signal%s_dbfs = %.2f" $suffix [dict get $fine signal_dbfs]]
    puts [format "sndr_fine%s_db = %.2f" $suffix [dict get $fine sndr_db]]
    puts [format "sfdr_fine%s_db = %.2f" $suffix [dict get $fine sfdr_db]]
    puts [format "sndr_coarse%s_db = %.2f" $suffix [dict get $coarse sndr_db]]
}
