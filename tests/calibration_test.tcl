# Known-answer tests of the calibration benches' own arithmetic (benches/calibration.tcl)
source [file join [file dirname [info script]] .. benches calibration.tcl]

source [file join [file dirname [info script]] known_answer.tcl]

proc near {a b} {
    expr {abs($a - $b) < 1e-9}
}

# Codes of a calibration with two repeats, each step's pairs as {X R X R}: every X one code above its R
# gives d = 1 for a P-side bit, -1 for an N-side bit and 1 for decision 1
proc codes_with {steps} {
    set codes {}
    foreach {x r} $steps {
        lappend codes $x $r $x $r
    }
    return $codes
}

set nominal [words_from_codes [codes_with {65 64 63 64 65 64 63 64 64 64 64 64}] 2]
check "nominal steps give zero words" {[near [dict get $nominal e_p6] 0] && [near [dict get $nominal e_n6] 0] &&
    [near [dict get $nominal e_p7] 0] && [near [dict get $nominal e_n7] 0] && [near [dict get $nominal e1p] 0] &&
    [near [dict get $nominal e1n] 0]}

# P6 one LSB high (X two codes above R): e_p6 = 1, and e_p7 carries it into decision 1's words
set high [words_from_codes [codes_with {66 64 63 64 65 64 63 64 64 64 64 64}] 2]
check "a high P6 step" {[near [dict get $high e_p6] 1] && [near [dict get $high e_p7] 1] &&
    [near [dict get $high e1p] 1] && [near [dict get $high e1n] 1] && [near [dict get $high e_n6] 0]}

# N7 half a LSB small: its X sits half a code less below R on average (one pair of two at R's code)
set codes [codes_with {65 64 63 64 65 64 63 64 64 64 64 64}]
lset codes 12 64
set low [words_from_codes $codes 2]
check "a small N7 step, averaged over the pairs" {[near [dict get $low e_n7] -0.5] && [near [dict get $low e_p7] 0] &&
    [near [dict get $low e1p] -0.5] && [near [dict get $low e1n] -0.5]}

# D1P and D1N differ: each word follows its own step only
set decision [words_from_codes [codes_with {65 64 63 64 65 64 63 64 62 64 66 64}] 2]
check "decision 1 steps of both signs" {[near [dict get $decision e1p] -2] && [near [dict get $decision e1n] 2]}
check "the same steps in the other order" {[near [dict get [words_from_codes [codes_with {65 64 63 64 65 64 63 64 66 64 62 64}] 2] e1p] 2]}

check "a short code list rejected" {[fails_with {words_from_codes {64 64 64} 2} "3 calibration codes, not 12 x 2"]}
check "a code out of range rejected" {[fails_with {words_from_codes [lreplace [codes_with {65 64 63 64 65 64 63 64 64 64 64 64}] 5 5 128] 2} "*128 is not an integer*"]}

# Known words from weights: an exact binary array gives zero; P9 0.3 LSB and N7 0.2 LSB high are seen where
# they belong (weights in units of Vref a side, one LSB = 1/512)
proc weights_with {errors} {
    set weights [dict create]
    foreach side {P N} {
        foreach bit {9 8 7 6 5 4 3 2 1 0} lsb {128 128 128 64 32 16 8 4 2 1} {
            set value [expr {$lsb / 512.0}]
            if {[dict exists $errors $side$bit]} {
                set value [expr {$value + [dict get $errors $side$bit] / 512.0}]
            }
            dict set weights $side$bit [list $value $value]
        }
    }
    return $weights
}
set exact [known_words [weights_with {}]]
check "exact array, zero known words" {[::tcl::mathfunc::max {*}[lmap {name value} $exact {expr {abs($value)}}]] < 1e-9}
set drawn [known_words [weights_with {P9 0.3 N7 0.2}]]
check "P9 and N7 errors in their words" {[near [dict get $drawn e1p] 0.3] && [near [dict get $drawn e1n] 0.0] &&
    [near [dict get $drawn e_n7] 0.2] && [near [dict get $drawn e_p7] 0] && [near [dict get $drawn e_p6] 0]}

# Codes printed by the transistor deck
set printed "cal conversion 1: code 64\nnoise line\ncal conversion 2: code 127\n"
check "printed codes read" {[printed_codes $printed 2] eq {64 127}}
check "too few printed codes rejected" {[fails_with {printed_codes $printed 3} "*printed 2 calibration codes, not 3"]}

# Word files
set cases [file join [file dirname [info script]] cases]
check "word file read" {[near [dict get [read_words [file join $cases cal_words.txt]] e1n] -0.125]}
check "missing word file rejected" {[fails_with {read_words [file join $cases no_such_file.txt]} "cannot read*"]}
check "garbled word file rejected" {[fails_with {read_words [file join $cases cal_words_garbled.txt]} "unreadable line*"]}
check "incomplete word file rejected" {[fails_with {read_words [file join $cases cal_words_short.txt]} "*gives no word e1n"]}

puts "calibration: $passed passed, $failed failed"
exit [expr {$failed > 0}]
