# Known-answer tests of the spectrum measurement (benches/spectrum.tcl)
source [file join [file dirname [info script]] .. benches spectrum.tcl]

source [file join [file dirname [info script]] known_answer.tcl]

set pi [expr {acos(-1.0)}]
set n 4096
set cycles 2003

# Record of real codes around mid-scale: tones is a list of {amplitude bin_frequency phase}
proc record {tones sigma seed} {
    global n pi
    expr {srand($seed)}
    set codes {}
    for {set i 0} {$i < $n} {incr i} {
        set value 767.5
        foreach {amplitude frequency phase} $tones {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $frequency * $i / $n + $phase)}]
        }
        if {$sigma > 0.0} {
            # Box-Muller
            set u [expr {1.0 - rand()}]
            set value [expr {$value + $sigma * sqrt(-2.0 * log($u)) * cos(2.0 * $pi * rand())}]
        }
        lappend codes $value
    }
    return $codes
}

proc within {measured expected tolerance} {
    expr {abs($measured - $expected) < $tolerance}
}

# Sine with white noise and a third harmonic
set amplitude 700.0
set sigma 2.0
set harmonic 3.0
set tolerance 0.5
set third [expr {(3 * $cycles) % $n}]
if {$third > $n / 2} {
    set third [expr {$n - $third}]
}
set codes [record [list $amplitude $cycles 0.3 $harmonic [expr {3 * $cycles}] 1.1] $sigma 20240611]
set elapsed [lindex [time {set broken [catch {spectrum::measure $codes $cycles} result]}] 0]
set sndr_expected [expr {10.0 * log10(($amplitude ** 2 / 2.0) / ($sigma ** 2 + $harmonic ** 2 / 2.0))}]
set sfdr_expected [expr {20.0 * log10($amplitude / $harmonic)}]
if {$broken} {
    puts "measure failed: $result"
    set result {}
    set sndr NaN
    set sfdr NaN
} else {
    set sndr [dict get $result sndr_db]
    set sfdr [dict get $result sfdr_db]
    puts [format "sine with noise and harmonic: SNDR %.2f dB (expected %.2f), SFDR %.2f dB (expected %.2f), %.0f ms" \
        $sndr $sndr_expected $sfdr $sfdr_expected [expr {$elapsed / 1000.0}]]
}
check "SNDR within $tolerance dB" {[within $sndr $sndr_expected $tolerance]}
check "SFDR within $tolerance dB" {[within $sfdr $sfdr_expected $tolerance]}
check "spur at the folded third harmonic, bin $third" {[dict get $result spur_bin] == $third}
check "signal level in dBFS" {[within [dict get $result signal_dbfs] [expr {20.0 * log10($amplitude / 768.0)}] 0.05]}
check "spur level in dBFS" {[within [dict get $result spur_dbfs] [expr {20.0 * log10($harmonic / 768.0)}] $tolerance]}
check "4096 points in under 2 s" {$elapsed < 2e6}

# The wrong answers must lie outside the tolerance
set power_factor [expr {10.0 * log10(2.0)}]
set amplitude_factor [expr {20.0 * log10(2.0)}]
check "SNDR off by 2x in power rejected" {![within $sndr [expr {$sndr_expected + $power_factor}] $tolerance]
    && ![within $sndr [expr {$sndr_expected - $power_factor}] $tolerance]}
check "SNDR as noise over signal rejected" {![within $sndr [expr {-$sndr_expected}] $tolerance]}
check "SFDR off by 2x in amplitude rejected" {![within $sfdr [expr {$sfdr_expected + $amplitude_factor}] $tolerance]
    && ![within $sfdr [expr {$sfdr_expected - $amplitude_factor}] $tolerance]}
check "SFDR off by 2x in power rejected" {![within $sfdr [expr {$sfdr_expected + $power_factor}] $tolerance]
    && ![within $sfdr [expr {$sfdr_expected - $power_factor}] $tolerance]}
check "SFDR as spur over signal rejected" {![within $sfdr [expr {-$sfdr_expected}] $tolerance]}

# Unequal spurs in both orders
set low_bin 101
set high_bin 1501
foreach {name low high larger_bin} [list "larger spur at the lower bin" 2.0 0.5 $low_bin \
        "larger spur at the higher bin" 0.5 2.0 $high_bin] {
    set codes [record [list $amplitude $cycles 0.0 $low $low_bin 0.7 $high $high_bin 2.1] 0.0 1]
    if {[catch {spectrum::measure $codes $cycles} result]} {
        puts "measure failed: $result"
        set result {}
    }
    check "$name: SFDR" {[within [dict get $result sfdr_db] [expr {20.0 * log10($amplitude / 2.0)}] 0.01]}
    check "$name: spur bin $larger_bin" {[dict get $result spur_bin] == $larger_bin}
    check "$name: SNDR" {[within [dict get $result sndr_db] \
        [expr {10.0 * log10($amplitude ** 2 / (2.0 ** 2 + 0.5 ** 2))}] 0.01]}
}

# Records that must be rejected
set good [record [list $amplitude $cycles 0.0] 1.0 7]
check "length not a power of two rejected" {[fails_with {spectrum::measure [lrange $good 0 3999] 1999} "*power of two*"]}
check "even cycles rejected" {[fails_with {spectrum::measure $good 2002} "*must be odd*"]}
check "cycles past Nyquist rejected" {[fails_with {spectrum::measure $good 2049} "*must be odd*"]}
check "zero cycles rejected" {[fails_with {spectrum::measure $good 0} "*must be odd*"]}
check "constant record rejected" {[fails_with {spectrum::measure [lrepeat $n 768] $cycles} "no signal*"]}
check "signal at another bin rejected" {[fails_with {spectrum::measure $good 1001} "no signal*"]}
set two_tones [record [list $amplitude $cycles 0.0 10.0 1001 0.0] 1.0 7]
check "spur above the signal rejected" {[fails_with {spectrum::measure $two_tones 1001} "*larger than the signal*"]}

# Code files in tests/cases
set cases [file join [file dirname [info script]] cases]
check "code file read" {[spectrum::read_codes [file join $cases spectrum_codes.txt] 7] eq {0 768 1535 12 767 1024 3}}
check "missing code file rejected" {[fails_with {spectrum::read_codes [file join $cases no_such_file.txt] 7} "cannot read*"]}
check "garbled code file rejected" {[fails_with {spectrum::read_codes [file join $cases spectrum_garbled.txt] 7} "*not an integer*"]}
check "short code file rejected" {[fails_with {spectrum::read_codes [file join $cases spectrum_short.txt] 7} "*holds 3 codes, expected 7"]}
check "code out of range rejected" {[fails_with {spectrum::read_codes [file join $cases spectrum_range.txt] 4} "*outside 0 to 1535"]}
check "fine code file read" {[spectrum::read_codes [file join $cases spectrum_fine_codes.txt] 5 3070] eq {0 1 1536 3069 3070}}
check "fine code file rejected on the coarse scale" {[fails_with {spectrum::read_codes [file join $cases spectrum_fine_codes.txt] 5} "*1536 outside 0 to 1535"]}
check "fine codes read in LSBs" {[spectrum::read_fine_codes [file join $cases spectrum_fine_codes.txt] 5] eq {0.0 0.5 768.0 1534.5 1535.0}}
check "fine code out of range rejected" {[fails_with {spectrum::read_codes [file join $cases spectrum_fine_range.txt] 3 3070} "*3071 outside 0 to 3070"]}

puts "spectrum: $passed passed, $failed failed"
exit [expr {$failed > 0}]
