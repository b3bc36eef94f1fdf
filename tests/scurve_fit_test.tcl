# Known-answer tests of the S-curve fit (benches/scurve_fit.tcl)
source [file join [file dirname [info script]] .. benches scurve_fit.tcl]

set passed 0
set failed 0
proc check {name condition} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAIL: $name"
    }
}

# Standard normal distribution (Abramowitz and Stegun 7.1.26, error under 1.5e-7)
proc phi {x} {
    set z [expr {abs($x) / sqrt(2.0)}]
    set t [expr {1.0 / (1.0 + 0.3275911 * $z)}]
    set erf [expr {1.0 - (((((1.061405429*$t - 1.453152027)*$t) + 1.421413741)*$t - 0.284496736)*$t + 0.254829592)*$t*exp(-$z*$z)}]
    return [expr {$x >= 0 ? 0.5 * (1.0 + $erf) : 0.5 * (1.0 - $erf)}]
}

proc curve {levels sigma offset} {
    set result {}
    foreach level $levels {
        lappend result [phi [expr {($level - $offset) / $sigma}]]
    }
    return $result
}

set levels {-5.0 -2.5 -1.2 0.0 1.2 2.5 5.0}

# Known sigma, twice that sigma, and an offset curve
foreach sigma {1.3 2.6 0.9} {
    set fit [scurve::sigma $levels [curve $levels $sigma 0.0]]
    check "sigma $sigma read as $fit" {abs($fit / $sigma - 1.0) < 0.005}
}
set fit [scurve::sigma $levels [curve $levels 1.3 0.4]]
check "offset curve read as $fit" {abs($fit / 1.3 - 1.0) < 0.005}

# Levels given in either order
set reversed [lreverse $levels]
set fit [scurve::sigma $reversed [curve $reversed 1.3 0.0]]
check "reversed levels read as $fit" {abs($fit / 1.3 - 1.0) < 0.005}

# Probit against known quantiles
check "probit(0.975)" {abs([scurve::probit 0.975] - 1.959964) < 1e-5}
check "probit(0.01)" {abs([scurve::probit 0.01] + 2.326348) < 1e-5}

# A falling curve (swapped sign) and too few levels inside the curve must fail
set falling {}
foreach fraction [curve $levels 1.3 0.0] {
    lappend falling [expr {1.0 - $fraction}]
}
check "falling curve rejected" {[catch {scurve::sigma $levels $falling}]}
check "steep curve rejected" {[catch {scurve::sigma $levels [curve $levels 0.1 0.0]}]}
check "unequal lists rejected" {[catch {scurve::sigma $levels {0.5 0.6}}]}

# Decision counting from wrdata files in tests/cases: known counts, and a garbled and a missing file
set cases [file join [file dirname [info script]] cases]
lassign [scurve::count_ones [file join $cases scurve_decisions.txt] 1.8 0.0] ones total
check "decisions counted as $ones of $total" {$ones == 2 && $total == 3}
check "garbled file rejected" {[catch {scurve::count_ones [file join $cases scurve_garbled.txt] 1.8 0.0}]}
check "missing file rejected" {[catch {scurve::count_ones [file join $cases no_such_file.txt] 1.8 0.0}]}

puts "scurve_fit: $passed passed, $failed failed"
exit [expr {$failed > 0}]
