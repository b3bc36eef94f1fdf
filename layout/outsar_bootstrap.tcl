# outsar_bootstrap: one device row between two metal3 channels, MIM capacitors above

set cell outsar_bootstrap
set pitch 0.8
set gap 1.4

# um on the 5 nm grid
proc grid {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}
proc dbu {v} {expr {round($v * 200.0)}}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [dbu $x1] [dbu $y1] [dbu $x2] [dbu $y2]
    paint $layer
}

# Vias are only queued here and painted after all metal, so that no later metal paint lands on a cut.
set cuts {}
proc cut {layer x y h} {lappend ::cuts [list $layer $x $y $h]}

proc via1 {x y dir} {
    if {$dir eq "v"} {set a 0.13; set b 0.16} else {set a 0.16; set b 0.13}
    rect metal1 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    rect metal2 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    cut via1 $x $y 0.13
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via2 $x $y 0.14
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via3 $x $y 0.16
}

# Channel tracks, nearest to the devices first. SMP runs between VDD and VSS: next to NG1 and N7, its
# 0.2 ns edges lifted NG1 to 2.02 V in the stress bench at ff (2.00 V with this order).
set lower {G X BB BT VSS VDD VIN VOUT N7 N6 NG1 NS}
set upper {SMPB SMPD G X NG1 N7 BT BB VDD SMP VSS}
set taps {}

proc track {side net} {
    set i [lsearch -exact [set ::$side] $net]
    if {$i < 0} {error "no $side track for $net"}
    if {$side eq "lower"} {return [expr {-1.0 - $i * $::pitch}]}
    return [expr {$::ytop + 1.0 + $i * $::pitch}]
}

# metal2 from a pin to its net's track
proc drop {side x y net} {
    set ytrack [track $side $net]
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ytrack
    via2 $x $ytrack
    lappend ::taps [list $side $net $x]
}

cellname create $cell
load $cell

# device row: name type w l nf drain gate source body
set row {
    XMS  n 8    0.15 2 VOUT G    VIN  VSS
    XM4  n 0.42 1    1 VIN  G    BB   VSS
    XM7  n 4    0.15 1 G    VDD  N7   VSS
    XM3  p 4    0.15 1 G    X    BT   BT
    XM2  p 2    0.15 1 BT   G    VDD  BT
    XM1  n 8    0.15 1 BB   NG1  VSS  VSS
    XM8  n 0.42 1    1 X    SMPD BB   VSS
    XM9  p 0.42 0.15 1 X    SMPD VDD  VDD
    XMI8 n 0.42 0.15 1 SMPD SMPB VSS  VSS
    XMI7 p 0.42 0.15 1 VDD  SMPB SMPD VDD
    XM8P p 1.5  0.15 1 X    SMPB BB   VDD
    XMI1 p 0.42 0.15 1 SMPB SMP  VDD  VDD
    XMI2 n 0.42 0.15 1 VSS  SMP  SMPB VSS
    XM6  n 1    0.15 1 N7   SMPB VSS  VSS
    XMC  n 2    2    1 VSS  SMPB VSS  VSS
    XMCP p 4    4    1 VDD  SMPB VDD  VDD
    XM6C n 2    0.15 1 N7   X    N6   VSS
    XM6B n 2    0.15 1 N6   NG1  VSS  VSS
    XMI3 p 0.42 0.15 1 NG1  N7   VDD  VDD
    XMI5 p 0.42 0.5  1 NG1  SMP  VDD  VDD
    XMI4 n 0.42 0.15 1 NG1  N7   NS   VSS
    XMI6 n 0.42 0.15 1 NS   SMP  VSS  VSS
}

# row height
set ytop 0
foreach {name type w l nf d gate s b} $row {
    set ytop [expr {max($ytop, $w + ($type eq "p" ? 1.84 : $nf == 1 ? 1.68 : 1.99))}]
}

# Devices on SMPB and SMPD hang from the top of the row, the rest stand on y = 0. Every femtofarad on
# SMPB adds about 36 ps to the turn-off time at ss, and SMPD about 12 ps, with 5 ns as the limit.
set high {XM8 XM9 XMI8 XMI7 XM8P XMI1 XMI2 XM6 XMC XMCP}

# closer spacing inside that group, where no column passes: gap after the device named
set close {XM9 0.6 XMI7 0 XM8P 0 XMI2 0.4 XM6 0.4 XMC 0.6}

# Each device is the kit's generator cell with its own guard ring, single fingers contacted at the top
# only. Offsets from the generator: stripes at +-(L/2 + 0.145), the stripe centre offset from the cell
# origin, the ring's metal1 a distance ring below the stripes.
set x 2.0
set gaps {}
set devs {}
foreach {name type w l nf d gate s b} $row {
    if {$type eq "p"} {
        set model pfet_01v8; set edge 0.835; set gatepad 0.205
        set offset -0.18; set margin 0.92; set ring 0.475
    } elseif {$nf == 1} {
        set model nfet_01v8; set edge 0.78; set gatepad 0.16
        set offset -0.155; set margin 0.84; set ring 0.475
    } else {
        set model nfet_01v8; set edge 0.78; set gatepad 0.16
        set offset 0; set margin 0.995; set ring 0.785
    }
    set halfheight [expr {$w / 2.0 + $margin}]
    set stripe [expr {$nf == 2 ? 0.48 : $l / 2.0 + 0.145}]
    set halfwidth [expr {$stripe + $edge}]
    if {[llength $devs]} {lappend gaps [expr {$x - $space / 2}]}
    set space [expr {[dict exists $close $name] ? [dict get $close $name] : $gap}]
    set cx [expr {$x + $halfwidth}]
    set x [expr {$cx + $halfwidth + $space}]
    set y0 [expr {$name in $high ? $ytop - 2 * $halfheight : 0}]
    set opts [list w $w l $l nf $nf viagb 100]
    if {$nf == 1} {lappend opts botc 0}
    set master [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$opts]
    load $cell
    getcell $master child 0 0 parent [grid $cx]um [grid [expr {$y0 + $halfheight}]]um
    identify $name
    set cy [expr {$y0 + $halfheight + $offset}]
    lappend devs [list $name $type $w $nf $d $gate $s $b $cx $cy $stripe $gatepad $ring]
}

foreach dev $devs {
    lassign $dev name type w nf d gate s b cx cy stripe gatepad ring
    set ysd [expr {$cy - $w / 2.0 + 0.16}]
    if {$nf == 2} {
        set pins [list [expr {$cx - $stripe}] $s $cx $d [expr {$cx + $stripe}] $s]
        set gx [expr {$cx + 0.24}]
    } else {
        set pins [list [expr {$cx - $stripe}] $s [expr {$cx + $stripe}] $d]
        set gx $cx
    }
    foreach {px net} $pins {
        via1 $px $ysd v
        lappend lowpins [list $px $ysd $net]
    }
    set yg [expr {$cy + $w / 2.0 + $gatepad + 0.16}]
    via1 $gx $yg v
    lappend uppins [list $gx $yg $gate]
    set xr [expr {$cx - $stripe - 0.57}]
    set yr [expr {$cy - $w / 2.0 - $ring}]
    via1 $xr $yr h
    lappend lowpins [list $xr $yr $b]
}
set ytop [expr {$ytop + 0.2}]

# SMPB and SMPD leave their inverters (MI1 and MI2, MI8 and MI7, the second of each mirrored) on a
# metal1 strap just under the pair and rise in the gap between them
set straps {SMPB XMI1 SMPD XMI8}
set ends {}
foreach pin $lowpins {
    lassign $pin px py net
    if {[dict exists $straps $net]} {dict lappend ends $net $px $py} else {drop lower $px $py $net}
}
foreach {net pair} $ends {
    lassign $pair x1 y1 x2 y2
    set ystrap [expr {min($y1, $y2) - 1.25}]
    rect metal1 $x1 [expr {$ystrap - 0.13}] $x2 [expr {$ystrap + 0.13}]
    foreach {px py} $pair {
        rect metal2 [expr {$px - 0.1}] $ystrap [expr {$px + 0.1}] $py
        via1 $px $ystrap h
    }
    set xrise [lindex $gaps [lsearch -index 0 $devs [dict get $straps $net]]]
    via1 $xrise $ystrap h
    drop upper $xrise $ystrap $net
}
foreach pin $uppins {lassign $pin px py net; drop upper $px $py $net}

# MS's two gate fingers are contacted at opposite ends: join them round its left side in metal1
lassign [lindex $devs 0] name type w nf d gate s b cx cy
set ylow [expr {$cy - $w / 2.0 - 0.275}]
set yhigh [expr {$cy + $w / 2.0 + 0.275}]
set xloop [expr {$cx - 1.26 - 0.3}]
rect metal1 [expr {$xloop - 0.115}] [expr {$ylow - 0.115}] [expr {$cx - 0.24}] [expr {$ylow + 0.115}]
rect metal1 [expr {$xloop - 0.115}] [expr {$ylow - 0.115}] [expr {$xloop + 0.115}] [expr {$yhigh + 0.115}]
rect metal1 [expr {$xloop - 0.115}] [expr {$yhigh - 0.115}] [expr {$cx + 0.24}] [expr {$yhigh + 0.115}]

# free columns: two in each wide gap, and 0.6 um either side of a single-finger gate above the row
set free {}
set i 0
foreach {name type w l nf d gate s b} $row {
    if {$i < [llength $gaps] && ![dict exists $close $name] && $name ni {XMI1 XMI8}} {
        set xgap [lindex $gaps $i]
        lappend free [expr {$xgap - 0.3}] [expr {$xgap + 0.3}]
    }
    incr i
}
foreach dev $devs {
    lassign $dev name type w nf d gate s b cx
    if {$nf == 1} {lappend free [expr {$cx - 0.6}] [expr {$cx + 0.6}]}
}
proc takeslot {x} {
    set i [lsearch -exact -real $::free $x]
    if {$i < 0} {error "slot $x taken"}
    set ::free [lreplace $::free $i $i]
    return $x
}

# channel to channel links, in the gap after the device named
foreach {net after} {G XM7 BT XM3 VSS XM2 BB XM1 X XM8 N7 XM6B NG1 XMI3 VDD XMI5} {
    set i [lsearch -index 0 $devs $after]
    set xlink [takeslot [expr {[lindex $gaps $i] - 0.3}]]
    set y0 [track lower $net]
    set y1 [track upper $net]
    rect metal2 [expr {$xlink - 0.1}] $y0 [expr {$xlink + 0.1}] $y1
    via2 $xlink $y0
    via2 $xlink $y1
    lappend taps [list lower $net $xlink] [list upper $net $xlink]
}

# MIM capacitors in a row above the upper channel, each plate dropped to the channel in the free column
# nearest its middle. Bottom plate (metal3): a tab down from the plate. Top plate: a metal4 strap down
# to a via3/via2 stack, 1.6 um below the plate (capm keeps 1.34 um from other metal3).
set ydrop [expr {[track upper [lindex $upper end]] + 1.0}]
set ymim [expr {$ydrop + 1.6}]
proc nearest {lo hi avoid} {
    set best {}
    foreach x $::free {
        if {$x >= $lo && $x <= $hi && ($avoid eq "" || abs($x - $avoid) >= 0.8)} {
            if {$best eq "" || abs($x - ($lo + $hi) / 2) < abs($best - ($lo + $hi) / 2)} {set best $x}
        }
    }
    if {$best eq ""} {error "no free slot in $lo..$hi"}
    return [takeslot $best]
}
set xnext 1.0
foreach {name side top bottom} {XCB 25 BT BB XCD 4 SMPD VSS XCX 4 X VDD XCBB 9 BB VSS XCN 5 NG1 VSS} {
    set h [expr {$side / 2.0}]
    set cx [expr {$xnext + $h + 0.93}]
    set cy [expr {$ymim + $h + 0.2}]
    set xnext [expr {$cx + $h + 0.93 + 1.5}]
    set master [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    load $cell
    getcell $master child 0 0 parent [grid $cx]um [grid $cy]um
    identify $name

    set xtop [nearest [expr {$cx - $h - 0.3}] [expr {$cx + $h - 1.15}] ""]
    rect metal4 [expr {$xtop - 0.2}] [expr {$ydrop - 0.2}] [expr {$xtop + 0.2}] [expr {$cy - $h + 0.3}]
    via3 $xtop $ydrop
    via2 $xtop $ydrop
    set xbottom [nearest [expr {$cx - $h - 0.7}] [expr {$cx + $h + 0.7}] $xtop]
    rect metal3 [expr {$xbottom - 0.2}] [expr {$ydrop - 0.2}] [expr {$xbottom + 0.2}] [expr {$cy - $h}]
    via2 $xbottom $ydrop
    foreach {xcolumn net} [list $xtop $top $xbottom $bottom] {
        set ytrack [track upper $net]
        rect metal2 [expr {$xcolumn - 0.1}] $ytrack [expr {$xcolumn + 0.1}] $ydrop
        via2 $xcolumn $ytrack
        lappend taps [list upper $net $xcolumn]
    }
}

# tracks, each only as long as its taps, labelled on the first
set named {}
foreach side {lower upper} {
    foreach net [set $side] {
        set xtaps {}
        foreach t $taps {
            if {[lindex $t 0] eq $side && [lindex $t 1] eq $net} {lappend xtaps [lindex $t 2]}
        }
        set xtaps [lsort -real $xtaps]
        if {![llength $xtaps]} continue
        set ytrack [track $side $net]
        set x0 [expr {[lindex $xtaps 0] - 0.3}]
        rect metal3 $x0 [expr {$ytrack - 0.2}] [expr {[lindex $xtaps end] + 0.3}] [expr {$ytrack + 0.2}]
        if {$net ni $named} {
            lappend named $net
            box values [dbu [expr {$x0 + 0.2}]] [dbu $ytrack] [dbu [expr {$x0 + 0.2}]] [dbu $ytrack]
            label $net c metal3
            if {$net in {VIN VOUT SMP VDD VSS}} {port make}
        }
    }
}

foreach c $cuts {
    lassign $c layer x y h
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

select top cell
gds write $cell.gds

quit -noprompt
