# outsar_comparator layout in Magic: writes outsar_comparator.gds

units internal
snap internal
load outsar_comparator -silent

proc u {x} { return [expr {round($x * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via1 on a gate bar: the bar is the metal1
proc barvia {x y} {
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc label_at {net x y layer} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $net c $layer
}

# metal2 track between two x positions at height y, labelled just outside its left via
proc track {net y x1 x2} {
    set lo [expr {min($x1, $x2)}]
    set hi [expr {max($x1, $x2)}]
    rect metal2 [expr {$lo - 0.2}] [expr {$y - 0.16}] [expr {$hi + 0.2}] [expr {$y + 0.16}]
    label_at $net [expr {$lo - 0.18}] $y metal2
}

# metal3 riser at x with a via2 at each height given
proc riser {x args} {
    set ys [lsort -real $args]
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    foreach y $ys { via2 $x $y }
}

# Transistors come from the kit's generator (nf=1), each in its own guard ring. NMOS have the gate
# contact on top (channel top at y), PMOS and MT1 below (channel bottom at y). The generator
# places its fixed box, which runs along the ring's centre line, from the lower-left corner; the
# offsets below are its geometry for these devices.
proc mos {name model w l cx y gateside} {
    global dev
    set half [expr {($l + 1.43) / 2}]
    if {$gateside eq "top"} {
        set chtop $y
        set chbot [expr {$y - $w}]
        set fby [expr {$chbot - 0.475}]
        set gate [list [expr {$chtop + 0.16}] [expr {$chtop + 0.39}]]
        set ringbot [expr {$chbot - 0.56}]
        set ringtop [expr {$chtop + 0.87}]
        set flags {topc 1 botc 0}
    } else {
        set chbot $y
        set chtop [expr {$y + $w}]
        if {[string match *pfet* $model]} {
            set fby [expr {$chbot - 0.835}]
            set ringbot [expr {$chbot - 0.92}]
            set gate [list [expr {$chbot - 0.435}] [expr {$chbot - 0.205}]]
        } else {
            set fby [expr {$chbot - 0.785}]
            set ringbot [expr {$chbot - 0.87}]
            set gate [list [expr {$chbot - 0.39}] [expr {$chbot - 0.16}]]
        }
        set ringtop [expr {$chtop + 0.56}]
        set flags {topc 0 botc 1}
    }
    box values [u [expr {$cx - $half}]] [u $fby] [u [expr {$cx - $half}]] [u $fby]
    magic::gencell sky130::$model $name w $w l $l nf 1 guard 1 {*}$flags
    set offset [expr {$l / 2 + 0.145}]
    if {$cx < 0} {
        set inner [expr {$cx + $offset}]
        set outer [expr {$cx - $offset}]
    } else {
        set inner [expr {$cx - $offset}]
        set outer [expr {$cx + $offset}]
    }
    set dev($name) [dict create cx $cx l $l chbot $chbot chtop $chtop gate $gate \
        padhalf [expr {max(0.145, $l / 2 - 0.02)}] ringbot $ringbot ringtop $ringtop \
        inner $inner outer $outer left [expr {$cx - $offset}] right [expr {$cx + $offset}]]
}

proc at {name {what cx}} {
    global dev
    return [dict get $dev($name) $what]
}

# source or drain strip carried in metal1 to height y; a supply strip also ties the ring it crosses
proc sd {name side y {tie 0}} {
    set x [at $name $side]
    if {$y < [at $name chbot]} {
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] [at $name chbot]
        set band [at $name ringbot]
    } else {
        rect metal1 [expr {$x - 0.115}] [at $name chtop] [expr {$x + 0.115}] [expr {$y + 0.16}]
        set band [expr {[at $name ringtop] - 0.17}]
    }
    if {$tie} {
        rect viali [expr {$x - 0.085}] $band [expr {$x + 0.085}] [expr {$band + 0.17}]
    }
    via1 $x $y
}

# gate contact carried in metal1 to the track at height y
proc gate {name y} {
    set x [at $name]
    set h [at $name padhalf]
    lassign [at $name gate] g1 g2
    rect metal1 [expr {$x - $h}] [expr {min($y - 0.16, $g1)}] [expr {$x + $h}] [expr {max($y + 0.16, $g2)}]
    via1 $x $y
}

# N and P gates of one column joined in metal1
proc column {nname pname} {
    set x [at $nname]
    rect metal1 [expr {$x - 0.145}] [lindex [at $nname gate] 0] [expr {$x + 0.145}] [lindex [at $pname gate] 1]
}

# Heights
set vss 7.385
set c0 {8.6 8.1}
set nt 10.6
set a 11.5; set b 12.0; set c 12.5; set d 13.0; set e 13.5; set f 14.0; set g 14.5
set pb 15.2
set c2 {18.3 18.8 19.3}
set vdd 19.9
set t1 21.0; set t2 22.0
set yclk -3.5; set yinp -4.0; set yinn -4.5
set xend 13.6

# Input pair, a cross-coupled quad of W=3 L=0.5 fingers, drawn here so that fingers share strips.
# Bottom row: dummy, MIN, MIN, MIP, MIP, dummy; top row: dummy, MIP, MIP, MIN, MIN, dummy. Strips
# 0, 1, 3, 5, 6 are X in both rows, strip 2 and 4 the drains between a device's two fingers. The
# dummies have gate, source and drain on X, so LVS drops them.
set pitch 0.79
set x0 -2.515
rect pwell -3.205 -1.54 3.205 7.65
foreach {y0 side} {0 bottom 3.6 top} {
    set y1 [expr {$y0 + 3}]
    rect ndiff $x0 $y0 [expr {-$x0}] $y1
    if {$side eq "bottom"} {
        set cy [expr {$y0 - 0.38}]
    } else {
        set cy [expr {$y1 + 0.21}]
    }
    set pad1 [expr {$cy - 0.06}]
    set pad2 [expr {$cy + 0.23}]
    for {set k 0} {$k < 6} {incr k} {
        set gx [expr {$x0 + 0.29 + $k * $pitch}]
        rect nmoslvt $gx $y0 [expr {$gx + 0.5}] $y1
        if {$side eq "bottom"} {
            rect poly $gx [expr {$cy - 0.08}] [expr {$gx + 0.5}] $y0
            rect poly $gx $y1 [expr {$gx + 0.5}] [expr {$y1 + 0.13}]
        } else {
            rect poly $gx $y1 [expr {$gx + 0.5}] [expr {$cy + 0.25}]
            rect poly $gx [expr {$y0 - 0.13}] [expr {$gx + 0.5}] $y0
        }
        rect locali $gx $cy [expr {$gx + 0.5}] [expr {$cy + 0.17}]
        rect polycont [expr {$gx + 0.165}] $cy [expr {$gx + 0.335}] [expr {$cy + 0.17}]
        rect viali [expr {$gx + 0.165}] $cy [expr {$gx + 0.335}] [expr {$cy + 0.17}]
        rect metal1 [expr {$gx + 0.135}] $pad1 [expr {$gx + 0.365}] $pad2
        set gatex($side,$k) $gx
    }
    for {set k 0} {$k < 7} {incr k} {
        set cx [expr {$x0 + 0.145 + $k * $pitch}]
        set strip($k) $cx
        rect locali [expr {$cx - 0.085}] [expr {$y0 - 0.02}] [expr {$cx + 0.085}] [expr {$y1 + 0.02}]
        rect ndiffc [expr {$cx - 0.085}] [expr {$y0 + 0.06}] [expr {$cx + 0.085}] [expr {$y1 - 0.06}]
        rect viali [expr {$cx - 0.085}] [expr {$y0 + 0.06}] [expr {$cx + 0.085}] [expr {$y1 - 0.06}]
        rect metal1 [expr {$cx - 0.13}] $y0 [expr {$cx + 0.13}] $y1
    }

    # gate bars, and each dummy gate tied to the X strip beside it
    foreach {k1 k2} {1 2 3 4} {
        rect metal1 [expr {$gatex($side,$k1) + 0.135}] $pad1 [expr {$gatex($side,$k2) + 0.365}] $pad2
    }
    rect metal1 [expr {$gatex($side,0) + 0.135}] $pad1 [expr {$strip(1) + 0.13}] $pad2
    rect metal1 [expr {$strip(5) - 0.13}] $pad1 [expr {$gatex($side,5) + 0.365}] $pad2
    rect metal1 [expr {$strip(1) - 0.13}] $pad1 [expr {$strip(1) + 0.13}] $y1
    rect metal1 [expr {$strip(5) - 0.13}] $pad1 [expr {$strip(5) + 0.13}] $y1
    set bar($side) [expr {($pad1 + $pad2) / 2}]
}

# X strips run through both rows down to the X bar
foreach k {0 1 3 5 6} {
    rect metal1 [expr {$strip($k) - 0.13}] -0.86 [expr {$strip($k) + 0.13}] 6.6
}
rect metal1 [expr {$strip(0) - 0.13}] -0.86 [expr {$strip(6) + 0.13}] -0.6
label_at X 0 -0.73 metal1

# guard ring, tied to VSS in metal1 on three sides and on the bottom beside MT1
foreach {layer} {psubdiff locali} {
    rect $layer -3.025 -1.36 3.025 -1.19
    rect $layer -3.025 7.3 3.025 7.47
    rect $layer -3.025 -1.36 -2.855 7.47
    rect $layer 2.855 -1.36 3.025 7.47
}
rect psubdiffcont -2.545 -1.36 -0.98 -1.19
rect psubdiffcont 0.98 -1.36 2.545 -1.19
rect psubdiffcont -2.545 7.3 2.545 7.47
rect psubdiffcont -3.025 -0.88 -2.855 6.99
rect psubdiffcont 2.855 -0.88 3.025 6.99
rect metal1 -3.085 7.24 3.085 7.53
rect viali -3.0 7.3 3.0 7.47
rect metal1 -3.085 -1.42 -2.795 7.53
rect metal1 2.795 -1.42 3.085 7.53
rect viali -3.025 -1.36 -2.855 7.47
rect viali 2.855 -1.36 3.025 7.47
rect metal1 -3.085 -1.42 0.19 -1.13
rect metal1 0.7 -1.42 3.085 -1.13
rect viali -3.0 -1.36 0.105 -1.19
rect viali 0.76 -1.36 3.0 -1.19
rect via1 -2.9 7.255 -1.5 7.515
rect via1 -1.1 7.255 1.1 7.515
rect via1 1.5 7.255 2.9 7.515

# FN and FP over the pair. The quad makes them cross once: on the axis of the bottom row, where
# FN jogs in metal2 and FP bridges it in metal3.
set fnx 1.3
foreach s {-1 1} {
    set net [expr {$s < 0 ? "FN" : "FP"}]
    via1 [expr {$s * 0.79}] 5.1
    track $net 5.1 [expr {$s * 0.79}] [expr {$s * $fnx}]
}
via1 0.79 2.0
rect metal2 [expr {-$fnx - 0.2}] 0.84 0.16 1.16
rect metal2 -0.16 0.84 0.16 2.16
rect metal2 -0.16 1.84 0.95 2.16
label_at FN -2.18 1.0 metal2
via1 -0.79 2.0
rect metal2 -0.95 1.84 -0.35 2.16
rect metal2 0.35 0.84 [expr {$fnx + 0.2}] 1.16
via2 0.55 1.0
via2 -0.55 2.0
rect metal3 0.35 0.8 0.75 1.7
rect metal3 -0.75 1.3 0.75 1.7
rect metal3 -0.75 1.3 -0.35 2.2
label_at FP 2.18 1.0 metal2

# FN's jog lies over the X strip on the axis, so FP gets the same overlap on an X strip of its own
rect metal2 1.42 0.84 1.74 2.48

# inputs, crossed below the tail
foreach s {-1 1} {
    set top [expr {$s < 0 ? "INP" : "INN"}]
    set bottom [expr {$s < 0 ? "INN" : "INP"}]
    set xt [expr {$s * 3.5}]
    set xb [expr {$s * 4.2}]
    barvia [expr {$s * 0.79}] $bar(top)
    rect metal2 [expr {$s * 0.63}] [expr {$bar(top) - 0.16}] [expr {$xt + $s * 0.2}] [expr {$bar(top) + 0.16}]
    barvia [expr {$s * 0.79}] $bar(bottom)
    rect metal2 [expr {$s * 0.63}] [expr {$bar(bottom) - 0.16}] [expr {$xb + $s * 0.2}] [expr {$bar(bottom) + 0.16}]
    riser $xt $bar(top) [expr {$top eq "INP" ? $yinp : $yinn}]
    riser $xb $bar(bottom) [expr {$bottom eq "INP" ? $yinp : $yinn}]
}
track INP $yinp -3.5 4.2
track INN $yinn -4.2 3.5

# tail, sharing the pair's ring
mos MT1 sky130_fd_pr__nfet_01v8 0.42 0.6 0 -2.17 bottom
rect metal1 -0.56 -1.75 -0.33 -1.13
rect viali -0.53 -1.36 -0.36 -1.19
rect metal1 0.33 -1.75 0.56 -0.6
gate MT1 $yclk

# Rows, mirrored about x = 0. Devices of unequal width stand 0.45 um apart: guard rings of
# unequal height must not share a side, because their contact rows then clash (licon.2).
# The CLK inverter (MCKN, MCKP, W=2) is drawn as two mirrored halves of W=1 so that CLKB reaches
# MT2 alike from both sides; LVS merges the halves.
set core {
    MLN1 MLN2 sky130_fd_pr__nfet_01v8     1   0.15 2.03  n
    MR1  MR2  sky130_fd_pr__nfet_01v8_lvt 1.5 0.5  4.235 n
    MSN  MRN  sky130_fd_pr__nfet_01v8     0.5 0.15 6.44  n
    MCKNA MCKNB sky130_fd_pr__nfet_01v8   1   0.15 8.47  n
    MA3  MB3  sky130_fd_pr__nfet_01v8     1.5 0.15 10.5  n
    MA4  MB4  sky130_fd_pr__nfet_01v8     1.5 0.15 12.08 n
    MLP1 MLP2 sky130_fd_pr__pfet_01v8     1   0.15 2.03  p
    MP1  MP2  sky130_fd_pr__pfet_01v8     1   0.15 4.235 p
    MSP  MRP  sky130_fd_pr__pfet_01v8     2   0.15 6.44  p
    MCKPA MCKPB sky130_fd_pr__pfet_01v8   1   0.15 8.47  p
    MA1  MB1  sky130_fd_pr__pfet_01v8     1.5 0.15 10.5  p
    MA2  MB2  sky130_fd_pr__pfet_01v8     1.5 0.15 12.08 p
}
foreach {left right model w l x row} $core {
    set y [expr {$row eq "n" ? $nt : $pb}]
    set side [expr {$row eq "n" ? "top" : "bottom"}]
    mos $left $model $w $l -$x $y $side
    mos $right $model $w $l $x $y $side
    set pair($left) $right
}
mos MT2 sky130_fd_pr__pfet_01v8 0.85 0.15 0 $pb bottom
foreach {n p} {MLN1 MLP1 MSN MSP MCKNA MCKPA MA3 MA1 MA4 MA2} {
    column $n $p
    column $pair($n) $pair($p)
}
rect nwell -13.135 14.1 13.135 17.94

# riser positions, mirrored about the axis
set xlp 3.4
set xsb 5.425
set xclkb 7.455
set xclk 9.485
set xoutp 11.29
set xoutn 13.2

# Channel C0: NMOS sources to VSS, drains on two levels
foreach s {-1 1} {
    foreach {name which level} {
        MR1 outer v   MR1 inner 0   MLN1 outer 0   MLN1 inner v
        MSN outer v   MSN inner 0   MCKNA outer v  MCKNA inner 0
        MA3 inner 0   MA3 outer 1   MA4 inner 1    MA4 outer v
    } {
        if {$s > 0} { set name $pair($name) }
        if {$level eq "v"} {
            sd $name $which $vss 1
        } else {
            sd $name $which [lindex $c0 $level]
        }
    }
}
rect metal2 -$xend [expr {$vss - 0.16}] $xend [expr {$vss + 0.16}]
label_at VSS [expr {0.2 - $xend}] $vss metal2
foreach s {-1 1} {
    set L [expr {$s < 0}]
    set ml [expr {$L ? "MR1" : "MR2"}]
    set mln [expr {$L ? "MLN1" : "MLN2"}]
    track [expr {$L ? "LP" : "LN"}] [lindex $c0 0] [at $ml inner] [at $mln outer]
    track [expr {$L ? "SB" : "RB"}] [lindex $c0 0] [at [expr {$L ? "MSN" : "MRN"}] inner] [expr {$s * $xsb}]
    track CLKB [lindex $c0 0] [at [expr {$L ? "MCKNA" : "MCKNB"}] inner] [expr {$s * $xclkb}]
    track [expr {$L ? "OUTP" : "OUTN"}] [lindex $c0 0] [at [expr {$L ? "MA3" : "MB3"}] inner] [expr {$s * $xoutp}]
    track [expr {$L ? "NA" : "NB"}] [lindex $c0 1] [at [expr {$L ? "MA3" : "MB3"}] outer] [at [expr {$L ? "MA4" : "MB4"}] inner]
}

# Channel C1: gates on levels a to g. The levels next to FN, FP, LP and LN stay empty in the core.
foreach s {-1 1} {
    set L [expr {$s < 0}]
    gate [expr {$L ? "MR1" : "MR2"}] $a
    gate [expr {$L ? "MP1" : "MP2"}] $f
    via1 [at [expr {$L ? "MLN1" : "MLN2"}]] $d
    via1 [at [expr {$L ? "MSN" : "MRN"}]] $c
    via1 [at [expr {$L ? "MCKNA" : "MCKNB"}]] $f
    via1 [at [expr {$L ? "MA3" : "MB3"}]] $e
    via1 [at [expr {$L ? "MA4" : "MB4"}]] $b
    track [expr {$L ? "FN" : "FP"}] $a [at [expr {$L ? "MR1" : "MR2"}]] [expr {$s * $fnx}]
    track [expr {$L ? "SB" : "RB"}] $e [expr {$s * $xsb}] [at [expr {$L ? "MA3" : "MB3"}]]
    track [expr {$L ? "OUTN" : "OUTP"}] $b [expr {$s * $xoutn}] [at [expr {$L ? "MA4" : "MB4"}]]
}
gate MT2 $g
# CLK reaches level f on both risers, so its track stops at the MP gates and stays clear of CLKB
# in the middle
track CLK $f -$xclk [at MP1]
track CLK $f [at MP2] $xclk
track CLKB $g -$xclkb $xclkb

# LP and LN cross on the axis: LN jogs in metal2, LP bridges it in metal3
track LP $c [at MSN] -0.55
track LN $c 0 [at MRN]
track LN $d [at MLN1] 0
rect metal2 -0.16 [expr {$c - 0.16}] 0.16 [expr {$d + 0.16}]
track LP $d 0.55 [at MLN2]
via2 -0.55 $c
via2 0.55 $d
rect metal3 -0.75 [expr {$c - 0.2}] -0.35 [expr {$c + 0.45}]
rect metal3 -0.75 [expr {$c + 0.05}] 0.75 [expr {$c + 0.45}]
rect metal3 0.35 [expr {$c + 0.05}] 0.75 [expr {$d + 0.2}]

# Channel C2: PMOS sources to VDD, drains on three levels
foreach s {-1 1} {
    foreach {name which level} {
        MP1 outer v    MP1 inner 0    MLP1 outer 2   MLP1 inner 1
        MSP outer v    MSP inner 0    MCKPA outer v  MCKPA inner 0
        MA1 inner v    MA1 outer 0    MA2 inner 0    MA2 outer v
    } {
        if {$s > 0} { set name $pair($name) }
        if {$level eq "v"} {
            sd $name $which $vdd 1
        } else {
            sd $name $which [lindex $c2 $level]
        }
    }
}
sd MT2 left [lindex $c2 1]
sd MT2 right $vdd 1
rect metal2 -$xend [expr {$vdd - 0.16}] $xend [expr {$vdd + 0.16}]
label_at VDD [expr {0.2 - $xend}] $vdd metal2
foreach s {-1 1} {
    set L [expr {$s < 0}]
    track [expr {$L ? "FN" : "FP"}] [lindex $c2 0] [at [expr {$L ? "MP1" : "MP2"}] inner] [expr {$s * $fnx}]
    track [expr {$L ? "SB" : "RB"}] [lindex $c2 0] [at [expr {$L ? "MSP" : "MRP"}] inner] [expr {$s * $xsb}]
    track CLKB [lindex $c2 0] [at [expr {$L ? "MCKPA" : "MCKPB"}] inner] [expr {$s * $xclkb}]
    track [expr {$L ? "OUTP" : "OUTN"}] [lindex $c2 0] [at [expr {$L ? "MA1" : "MB1"}] outer] [at [expr {$L ? "MA2" : "MB2"}] inner]
    track [expr {$L ? "LP" : "LN"}] [lindex $c2 2] [expr {$s * $xlp}] [at [expr {$L ? "MLP1" : "MLP2"}] outer]
}
track Y [lindex $c2 1] [at MLP1 inner] [at MLP2 inner]

# risers
foreach s {-1 1} {
    riser [expr {$s * $fnx}] 1.0 5.1 $a [lindex $c2 0]
    riser [expr {$s * $xlp}] [lindex $c0 0] $c [lindex $c2 2]
    riser [expr {$s * $xsb}] [lindex $c0 0] $e [lindex $c2 0]
    riser [expr {$s * $xclkb}] [lindex $c0 0] $g [lindex $c2 0]
    riser [expr {$s * $xclk}] $yclk $f
    riser [expr {$s * $xoutp}] [lindex $c0 0] [lindex $c2 0] [expr {$s < 0 ? $t1 : $t2}]
    riser [expr {$s * $xoutn}] [expr {$s < 0 ? $t2 : $t1}] $b
}
track CLK $yclk -$xclk $xclk

# Trims. Each crossing loads one of its nets more, and at a 0.3 mV input 0.1 fF more on FN than
# on FP moves the threshold by about 0.3 mV. These metal3 flags over the VSS track were sized from
# the extracted netlist until cmp_offset read within 0.05 mV of zero at every corner, at input
# common modes of 0.6 and 1.1 V.
rect metal3 -2.3 7.2 -0.78 7.9
rect metal3 3.2 7.6 3.6 8.4
rect metal3 3.6 7.6 5.9 7.9

# latch outputs cross above the core
track OUTP $t1 -$xoutp $xoutn
track OUTN $t2 -$xoutn $xoutp

gds write outsar_comparator.gds
quit -noprompt
