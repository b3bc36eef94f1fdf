# Layout picture of $CELL (CELL.mag or CELL.gds in the working directory) as the PNG file $PNG
set cell $env(CELL)
set png $env(PNG)
set longside 1000

# Magic's own PNM plot draws only contacts when run with -dnull (no display styles are
# loaded), so we flatten the cell, read its rectangles back and paint the picture here.
if {[file exists $cell.mag]} {
    load $cell -silent
} else {
    gds readonly true
    gds read $cell.gds
    load $cell -silent
}
set flat ${cell}_plotflat
flatten -nolabels $flat
load $flat -silent
save $flat

# layer groups, bottom to top: name, types (a contact is in the groups of both its layers), colour, opacity
set groups {
    {nwell   {nwell}                                                    {200 200 120} 0.35}
    {diff    {ndiff pdiff nsubdiff psubdiff ndiffc pdiffc nsubdiffcont psubdiffcont} {60 170 60} 0.55}
    {gate    {nmos pmos nmoslvt pmoslvt pmoshvt}                        {150 60 60} 0.80}
    {poly    {poly polycont}                                            {210 40 40} 0.60}
    {li      {locali ndiffc pdiffc nsubdiffcont psubdiffcont polycont viali} {120 90 200} 0.40}
    {metal1  {metal1 viali via1}                                        {40 90 230} 0.45}
    {metal2  {metal2 via1 via2}                                         {220 60 200} 0.40}
    {metal3  {metal3 via2 via3}                                         {30 180 190} 0.45}
}
set bit 1
foreach g $groups {
    lassign $g name types rgb alpha
    foreach t $types {
        if {![info exists layerbit($t)]} { set layerbit($t) 0 }
        set layerbit($t) [expr {$layerbit($t) | $bit}]
    }
    lappend bits $bit $rgb $alpha
    set bit [expr {$bit << 1}]
}

# rectangles of the flattened cell
set f [open $flat.mag r]
set layer ""
set rects {}
while {[gets $f line] >= 0} {
    if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
    if {[info exists layerbit($layer)] && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
        lappend rects $layerbit($layer) $x1 $y1 $x2 $y2
    }
}
close $f
file delete $flat.mag

set xmin 1e9; set ymin 1e9; set xmax -1e9; set ymax -1e9
foreach {b x1 y1 x2 y2} $rects {
    set xmin [expr {min($xmin, $x1)}]; set ymin [expr {min($ymin, $y1)}]
    set xmax [expr {max($xmax, $x2)}]; set ymax [expr {max($ymax, $y2)}]
}
set scale [expr {double($longside) / max($xmax - $xmin, $ymax - $ymin)}]
set w [expr {int(ceil(($xmax - $xmin) * $scale))}]
set h [expr {int(ceil(($ymax - $ymin) * $scale))}]

# one byte a pixel holds the mask of the layer groups present there
foreach b [lsort -unique [dict values [array get layerbit]]] {
    set ormap($b) {}
    for {set c 0} {$c < 256} {incr c} {
        lappend ormap($b) [format %c $c] [format %c [expr {$c | $b}]]
    }
}
set blank [string repeat \x00 $w]
for {set r 0} {$r < $h} {incr r} { set row($r) $blank }
foreach {b x1 y1 x2 y2} $rects {
    set c1 [expr {int(($x1 - $xmin) * $scale)}]
    set c2 [expr {max($c1, int(ceil(($x2 - $xmin) * $scale)) - 1)}]
    set r1 [expr {$h - int(ceil(($y2 - $ymin) * $scale))}]
    set r2 [expr {max($r1, $h - 1 - int(($y1 - $ymin) * $scale))}]
    for {set r $r1} {$r <= $r2} {incr r} {
        set seg [string map $ormap($b) [string range $row($r) $c1 $c2]]
        set row($r) [string replace $row($r) $c1 $c2 $seg]
    }
}

# colour of each mask: the groups blended over a white background
set colours {}
for {set m 0} {$m < 256} {incr m} {
    lassign {255.0 255.0 255.0} red green blue
    foreach {b rgb alpha} $bits {
        if {$m & $b} {
            lassign $rgb cr cg cb
            set red [expr {$red * (1 - $alpha) + $cr * $alpha}]
            set green [expr {$green * (1 - $alpha) + $cg * $alpha}]
            set blue [expr {$blue * (1 - $alpha) + $cb * $alpha}]
        }
    }
    lappend colours [format %c $m] [format %c%c%c [expr {int($red)}] [expr {int($green)}] [expr {int($blue)}]]
}
set raw ""
for {set r 0} {$r < $h} {incr r} {
    append raw \x00 [string map $colours $row($r)]
}

proc png_chunk {type data} {
    set body $type$data
    return [binary format I [string length $data]]$body[binary format I [zlib crc32 $body]]
}
set raw [encoding convertto iso8859-1 $raw]
set out [open $png wb]
puts -nonewline $out "\x89PNG\r\n\x1a\n"
puts -nonewline $out [png_chunk IHDR [binary format IIccccc $w $h 8 2 0 0 0]]
puts -nonewline $out [png_chunk IDAT [zlib compress $raw 9]]
puts -nonewline $out [png_chunk IEND ""]
close $out
puts "wrote $png, $w x $h pixels"
quit -noprompt
