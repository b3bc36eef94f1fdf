# SNDR and SFDR of a coherent, unwindowed record of output codes

namespace eval spectrum {
    variable full_scale_peak 768.0
    variable top_code 1535
    variable top_code_fine 3070
}

proc spectrum::read_codes {path count {top_code {}}} {
    if {$top_code eq ""} {
        set top_code $spectrum::top_code
    }
    if {[catch {open $path r} channel]} {
        error "cannot read code file $path"
    }
    set codes {}
    set row 0
    try {
        while {[gets $channel line] >= 0} {
            incr row
            set text [string trim $line]
            if {$text eq "" || [string index $text 0] eq "#"} {
                continue
            }
            # Read as decimal: Tcl would take a leading zero for octal
            if {![regexp {^-?[0-9]+$} $text]} {
                error "$path line $row is not an integer code: $line"
            }
            scan $text %d code
            if {$code < 0 || $code > $top_code} {
                error "$path line $row: code $text outside 0 to $top_code"
            }
            lappend codes $code
        }
    } finally {
        close $channel
    }
    if {[llength $codes] != $count} {
        error "$path holds [llength $codes] codes, expected $count"
    }
    return $codes
}

# DF counts half LSBs: read it on its own scale and return it in LSBs
proc spectrum::read_fine_codes {path count} {
    variable top_code_fine
    lmap code [spectrum::read_codes $path $count $top_code_fine] {expr {$code / 2.0}}
}

# Iterative radix-2 FFT, in place on two lists
proc spectrum::fft {real imaginary} {
    set n [llength $real]

    # bit-reversed order
    set j 0
    for {set i 1} {$i < $n} {incr i} {
        set bit [expr {$n >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
        if {$i < $j} {
            set swap [lindex $real $i]
            lset real $i [lindex $real $j]
            lset real $j $swap
            set swap [lindex $imaginary $i]
            lset imaginary $i [lindex $imaginary $j]
            lset imaginary $j $swap
        }
    }

    # twiddles
    set cosines {}
    set sines {}
    set angle [expr {-2.0 * acos(-1.0) / $n}]
    for {set k 0} {$k < $n / 2} {incr k} {
        lappend cosines [expr {cos($angle * $k)}]
        lappend sines [expr {sin($angle * $k)}]
    }

    # butterflies
    for {set size 2} {$size <= $n} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set stride [expr {$n / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [lindex $cosines [expr {$k * $stride}]]
            set wi [lindex $sines [expr {$k * $stride}]]
            for {set a $k} {$a < $n} {incr a $size} {
                set b [expr {$a + $half}]
                set br [lindex $real $b]
                set bi [lindex $imaginary $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $real $a]
                set ai [lindex $imaginary $a]
                lset real $b [expr {$ar - $tr}]
                lset imaginary $b [expr {$ai - $ti}]
                lset real $a [expr {$ar + $tr}]
                lset imaginary $a [expr {$ai + $ti}]
            }
        }
    }
    return [list $real $imaginary]
}

proc spectrum::measure {codes cycles} {
    variable full_scale_peak
    set n [llength $codes]
    if {$n < 8 || ($n & ($n - 1)) != 0} {
        error "record of $n samples: the length must be a power of two, 8 or more"
    }
    if {![string is integer -strict $cycles] || $cycles < 1 || $cycles >= $n / 2 || $cycles % 2 == 0} {
        error "$cycles cycles in $n samples: must be odd and between 1 and [expr {$n / 2 - 1}]"
    }

    # one-sided power a bin, a sine of amplitude A reading A^2/2
    set real {}
    set imaginary {}
    foreach code $codes {
        lappend real [expr {double($code)}]
        lappend imaginary 0.0
    }
    lassign [spectrum::fft $real $imaginary] real imaginary
    set power {}
    for {set k 1} {$k <= $n / 2} {incr k} {
        set scale [expr {$k == $n / 2 ? 1.0 : 2.0}]
        lappend power [expr {$scale * ([lindex $real $k] ** 2 + [lindex $imaginary $k] ** 2) / double($n) ** 2}]
    }

    # signal, spur and the rest
    set signal [lindex $power [expr {$cycles - 1}]]
    set rest 0.0
    set spur -1.0
    set spur_bin 0
    set k 0
    foreach bin_power $power {
        incr k
        if {$k == $cycles} {
            continue
        }
        set rest [expr {$rest + $bin_power}]
        if {$bin_power > $spur} {
            set spur $bin_power
            set spur_bin $k
        }
    }

    # A sine under half a code is taken as no signal at all
    if {$signal < 0.125} {
        error "no signal at bin $cycles (amplitude [format %.3g [expr {sqrt(2.0 * $signal)}]] codes)"
    }
    if {$spur >= $signal} {
        error "bin $spur_bin is larger than the signal at bin $cycles"
    }
    if {$rest <= 0.0} {
        error "nothing but the signal in the record"
    }

    set reference [expr {$full_scale_peak ** 2 / 2.0}]
    return [dict create \
        sndr_db [expr {10.0 * log10($signal / $rest)}] \
        sfdr_db [expr {10.0 * log10($signal / $spur)}] \
        signal_dbfs [expr {10.0 * log10($signal / $reference)}] \
        spur_bin $spur_bin \
        spur_dbfs [expr {10.0 * log10($spur / $reference)}]]
}
