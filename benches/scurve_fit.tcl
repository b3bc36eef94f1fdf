# S-curve fit of the comparator's decisions: fraction of ones a level, probit line, sigma

namespace eval scurve {}

# Decisions of one level from an ngspice wrdata file (time, CLK, time, OUTP). The latched decision is read
# just before each rising clock edge after t_start, so it is the previous cycle's result.
proc scurve::count_ones {path vdd t_start} {
    if {[catch {open $path r} channel]} {
        error "no decision file $path"
    }
    set ones 0
    set total 0
    set previous {}
    set row 0
    while {[gets $channel line] >= 0} {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 0]] \
                || ![string is double -strict [lindex $fields 1]] || ![string is double -strict [lindex $fields 3]]} {
            close $channel
            error "$path line $row is not time, CLK, time, OUTP: $line"
        }
        lassign $fields time clock - output
        if {$previous ne {}} {
            lassign $previous previous_clock previous_output
            if {$previous_clock < $vdd / 2.0 && $clock >= $vdd / 2.0 && $time > $t_start} {
                incr total
                if {$previous_output > $vdd / 2.0} {
                    incr ones
                }
            }
        }
        set previous [list $clock $output]
    }
    close $channel
    return [list $ones $total]
}

# Inverse of the standard normal distribution (Acklam's rational approximation, relative error 1.2e-9)
proc scurve::probit {p} {
    if {$p <= 0.0 || $p >= 1.0} {
        error "probit of $p"
    }
    set a {-3.969683028665376e+01 2.209460984245205e+02 -2.759285104469687e+02 1.383577518672690e+02 -3.066479806614716e+01 2.506628277459239e+00}
    set b {-5.447609879822406e+01 1.615858368580409e+02 -1.556989798598866e+02 6.680131188771972e+01 -1.328068155288572e+01}
    set c {-7.784894002430293e-03 -3.223964580411365e-01 -2.400758277161838e+00 -2.549732539343734e+00 4.374664141464968e+00 2.938163982698783e+00}
    set d {7.784695709041462e-03 3.224671290700398e-01 2.445134137142996e+00 3.754408661907416e+00}
    lassign $a a1 a2 a3 a4 a5 a6
    lassign $b b1 b2 b3 b4 b5
    lassign $c c1 c2 c3 c4 c5 c6
    lassign $d d1 d2 d3 d4
    set low 0.02425
    if {$p < $low} {
        set q [expr {sqrt(-2.0 * log($p))}]
        return [expr {((((($c1*$q + $c2)*$q + $c3)*$q + $c4)*$q + $c5)*$q + $c6) / (((($d1*$q + $d2)*$q + $d3)*$q + $d4)*$q + 1.0)}]
    }
    if {$p > 1.0 - $low} {
        return [expr {-[scurve::probit [expr {1.0 - $p}]]}]
    }
    set q [expr {$p - 0.5}]
    set r [expr {$q * $q}]
    return [expr {((((($a1*$r + $a2)*$r + $a3)*$r + $a4)*$r + $a5)*$r + $a6)*$q / ((((($b1*$r + $b2)*$r + $b3)*$r + $b4)*$r + $b5)*$r + 1.0)}]
}

# Sigma of the decisions' input-referred noise, in the unit of the levels: the inverse slope of the
# least-squares line through (level, probit(fraction)), using levels whose fraction is inside 3% to 97%
proc scurve::sigma {levels fractions} {
    if {[llength $levels] != [llength $fractions]} {
        error "[llength $levels] levels but [llength $fractions] fractions"
    }
    set xs {}
    set ys {}
    foreach level $levels fraction $fractions {
        if {$fraction > 0.03 && $fraction < 0.97} {
            lappend xs $level
            lappend ys [scurve::probit $fraction]
        }
    }
    set n [llength $xs]
    if {$n < 3} {
        error "fewer than three levels inside the S-curve"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxy <= 0.0} {
        error "the decisions do not rise with the input"
    }
    return [expr {$sxx / $sxy}]
}
