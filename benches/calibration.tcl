# Shared procedures of the calibration benches (model_cal, cal_bias, cal_agreement): array weights in LSB, the
# words an exact calibration would write, and the model's word file

namespace eval calibration {
    variable word_names {e_p6 e_n6 e_p7 e_n7 e1p e1n}
}

# A side's weight in LSB of D: its step moves TOPP - TOPN by w x Vref, and the LSB is 2 Vref/1024
proc side_lsb {weights line} {
    set index [expr {[string index $line 0] eq "P" ? 0 : 1}]
    expr {512.0 * [lindex [dict get $weights $line] $index]}
}

# The words that an exact calibration of these weights would write (doc/sar_logic.md, Foreground
# calibration), in LSB of the low bits' own scale
proc known_words {weights} {
    foreach line {P9 P8 P7 P6 N9 N8 N7 N6} {
        set w($line) [side_lsb $weights $line]
    }
    set low_p [::tcl::mathop::+ {*}[lmap bit {5 4 3 2 1 0} {side_lsb $weights P$bit}]]
    set low_n [::tcl::mathop::+ {*}[lmap bit {5 4 3 2 1 0} {side_lsb $weights N$bit}]]
    set unit [expr {($low_p + $low_n) / 126.0}]
    set e_p6 [expr {($w(P6) - $low_p) / $unit - 1}]
    set e_n6 [expr {($w(N6) - $low_n) / $unit - 1}]
    set e_p7 [expr {($w(P7) - $w(P6) - $low_p) / $unit - 1 + $e_p6}]
    set e_n7 [expr {($w(N7) - $w(N6) - $low_n) / $unit - 1 + $e_n6}]
    set e1p [expr {($w(P9) + $w(N8) - $w(P7) - $w(N7)) / $unit + $e_p7 + $e_n7}]
    set e1n [expr {($w(P8) + $w(N9) - $w(P7) - $w(N7)) / $unit + $e_p7 + $e_n7}]
    return [dict create e_p6 $e_p6 e_n6 $e_n6 e_p7 $e_p7 e_n7 $e_n7 e1p $e1p e1n $e1n]
}

proc read_words {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set words [dict create]
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "unreadable line in $path: $line"
        }
        dict set words {*}$line
    }
    foreach name $calibration::word_names {
        if {![dict exists $words $name]} {
            error "$path gives no word $name"
        }
    }
    return $words
}

# The words that a calibration's codes give (doc/sar_logic.md, Foreground calibration): codes in the
# logic's order, each step's pairs of X and R
proc words_from_codes {codes repeat} {
    if {[llength $codes] != 12 * $repeat} {
        error "[llength $codes] calibration codes, not 12 x $repeat"
    }
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 127} {
            error "calibration code $code is not an integer from 0 to 127"
        }
    }
    foreach step {p6 n6 p7 n7 d1p d1n} sign {1 -1 1 -1 1 1} index {0 1 2 3 4 5} {
        set acc 0
        foreach {x r} [lrange $codes [expr {$index * 2 * $repeat}] [expr {($index + 1) * 2 * $repeat - 1}]] {
            incr acc [expr {$x - $r}]
        }
        set d($step) [expr {$sign * $acc / double($repeat)}]
    }
    set e_p6 [expr {$d(p6) - 1}]
    set e_n6 [expr {$d(n6) - 1}]
    set e_p7 [expr {$d(p7) - 1 + $e_p6}]
    set e_n7 [expr {$d(n7) - 1 + $e_n6}]
    return [dict create e_p6 $e_p6 e_n6 $e_n6 e_p7 $e_p7 e_n7 $e_n7 \
        e1p [expr {$d(d1p) + $e_p7 + $e_n7}] e1n [expr {$d(d1n) + $e_p7 + $e_n7}]]
}

# The offset that the model adds to TOPP - TOPN for the whole top at a seed: the switch pair's held offset of a
# zero input less the comparator's flip point, both measured in the top's own draw (benches/cal_offset.sp)
proc seeded_offset {seed} {
    set switch_old "XSWP VINP TOPP SMPB VDD VSS outsar_bootstrap\nXSWN VINN TOPN SMPB VDD VSS outsar_bootstrap"
    set switch_new "VOSMP OSMP VSS PULSE(0 {vdd} 500n 0.2n 0.2n 200n 1)\nXSWP VINP TOPP OSMP VDD VSS outsar_bootstrap\nXSWN VINN TOPN OSMP VDD VSS outsar_bootstrap"
    set comparator_old "XCMP TOPP TOPN CMPCLKB CMPP CMPN VDD VSS outsar_comparator"
    set comparator_new "VOD OD VSS DC 0\nVOCM OCM VSS {vcm}\nEOINP OINP OCM OD VSS 0.5\nEOINN OINN OCM OD VSS -0.5\nVOCLK OCLK VSS PULSE(0 {vdd} 5n 0.1n 0.1n 31.15n 62.5n)\nXCMP OINP OINN OCLK CMPP CMPN VDD VSS outsar_comparator"
    set deck [bench::write_deck benches/cal_offset.sp offset_top_$seed.sp [list [list $switch_old $switch_new] [list $comparator_old $comparator_new]]]
    set top [bench::read_file [file join $bench::run_dir outsar_adc.spice]]
    if {[string first VOSMP $top] < 0 || [string first EOINP $top] < 0} {
        error "the switches or the comparator were not found in the top's copy"
    }
    seeded_deck $deck $seed
    set figures [bench::figures [bench::run $deck offset_top_$seed.log]]
    set switch_mv [bench::figure $figures switch_offset_mv offset_top_$seed]
    set comparator_mv [bench::figure $figures offset_mv offset_top_$seed]
    return [list $switch_mv $comparator_mv [expr {($switch_mv - $comparator_mv) * 1e-3}]]
}

# The calibration codes that a run of benches/cal_agreement.sp printed, one a conversion
proc printed_codes {log conversions} {
    set codes {}
    foreach line [split $log \n] {
        if {[regexp {^cal conversion (\d+): code (\d+)$} $line -> k code]} {
            lappend codes $code
        }
    }
    if {[llength $codes] != $conversions} {
        error "the transistor run printed [llength $codes] calibration codes, not $conversions"
    }
    return $codes
}
