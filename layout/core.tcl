# device sizes, as in netlist/*.spice (total w and l in um, fingers)
array set size {
    xp1            {240 1 24}
    xp1c           {16 0.5 2}
    xn4            {40 0.45 4}
    xn2            {16 1 4}
    xr             {1 4.6}
    xrsil          {0.5 87.5}
    xp2            {240 1 24}
    xp2c           {16 0.5 2}
    xn1            {4 1 1}
    xp4            {120 1 12}
    xn3            {20 0.45 2}
    xn7            {2 1 1}
    xp3            {8 0.5 1}
    xr2            {0.5 28.8}
    xn5            {20 0.45 2}
    xn6            {2 1 1}
    xs1            {1 20 1}
    xs2            {2 0.45 1}
    xs4            {1 1 1}
    xs3            {2 1 1}
    xs5            {2 1 1}
    xs6            {4 1 1}
    xp6            {1200 1 120}
    xp7            {80 0.5 10}
    xp8            {1440 1 144}
    xp9            {160 0.5 16}
    xp10           {240 1 24}
    xp11           {240 1 24}
    xp11c          {16 0.5 2}
    xn8            {120 1 12}
    xra            {2 13.2}
    xn9            {120 1 12}
    xrb            {2 61.5}
    xp12           {280 1 28}
    xp12c          {16 0.5 2}
    xr5            {1 4}
    xc7a           {57.5 57.5}
    xc7b           {57.5 57.5}
    xc8            {57.5 57.5}
    xc1            {30 30}
    xr3            {1 0.96}
    xc4a           {57.5 57.5}
    xc4b           {57.5 57.5}
    xc4c           {57.5 57.5}
    xc4d           {57.5 57.5}
    xc4e           {57.5 57.5}
    xc4f           {57.5 57.5}
    xc4g           {57.5 57.5}
    xc4h           {57.5 57.5}
    xc2            {36 36}
    xc3            {30 30}
    xm3            {16 0.45 2}
    xm4            {2 0.13 1}
    xm6            {400 0.5 40}
    xmirror.xr3    {1 20}
    xmirror.xc3    {36 36}
    xr4            {1 3.3}
    xmirror.xc4a   {56.6 56.6}
    xmirror.xc4b   {56.6 56.6}
    xm5            {120 0.45 12}
    xm1            {10 0.2 2}
    xm7            {800 0.45 80}
    xm12           {100 0.45 10}
    xm8            {0.85 0.2 1}
    xr1            {1 3.25}
    xc1a           {56.6 56.6}
    xc1b           {56.6 56.6}
    xc5            {50 50}
    xm9            {120 0.45 12}
    xm2            {20 0.13 4}
    xm10           {800 0.45 80}
    xm13           {100 0.45 10}
    xm11           {2 0.13 1}
    xmirror.xr2    {1 1.9}
    xc2a           {56.6 56.6}
    xc2b           {56.6 56.6}
    xc6            {50 50}
    xrs_drv        {1 19}
    xcs_drv        {41 41}
    xrd_drv        {96 0.5}
    xrs_pa         {1 19}
    xcs_pa1        {58 58}
    xcs_pa2        {58 58}
    xrd_pa         {312 0.5}
    xdrv.xcs       {120 0.2 24}
    xdrv.xcg       {960 0.45 96}
    xpa.xcs        {400 0.13 80}
    xpa.xcg        {1200 0.45 120}
}

# fingers between the tap columns of each rf device and its replica
array set group {
    xdrv.xcs 2
    xdrv.xcg 4
    xpa.xcs  4
    xpa.xcg  4
    xm1      2
    xm2      4
    xm5      4
    xm9      4
}

# pitches in um
set grid 0.01
set gap 2.0
set slot 0.9
set track_space 0.6
set stub_width 0.5
set via_size 0.5

proc snap {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc extent {layer x1 y1 x2 y2} {
    select clear
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

# via stack from a metal up to metal4 at one point
proc stack {x y from {width 0} {height 0}} {
    global via_size
    if {$width == 0} {set width $via_size}
    if {$height == 0} {set height $via_size}
    set vias {metal1 via1 metal2 via2 metal3 via3}
    for {set index [lsearch $vias $from]} {$index < 6} {incr index 2} {
        rect [lindex $vias [expr {$index + 1}]] [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
            [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    }
}

# placement along a row, which follows each cell's bounding box
array set row_x {top 0 bottom 0}
set stubs {}
set cells {}

proc place {row name generator args} {
    global row_x row_base gap cells
    box 0um 0um 0um 0um
    eval [list magic::gencell sg13g2::$generator $name] $args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set height [expr {$y2 - $y1}]
    set left [expr {$row_x($row) + 2.0}]
    if {$row eq "top"} {
        set bottom $row_base(top)
    } else {
        set bottom [expr {$row_base(bottom) - $height}]
    }
    move to [snap $left]um [snap $bottom]um
    select cell $name
    set placed [box values]
    select clear
    lappend cells $name
    return $placed
}

proc advance {row right} {
    global row_x gap
    if {$right + $gap > $row_x($row)} {
        set row_x($row) [expr {$right + $gap}]
    }
}

proc stub {row net x y {width 0}} {
    global stubs stub_width
    if {$width == 0} {set width $stub_width}
    lappend stubs [list $row $net [snap $x] [snap $y] $width]
}

# stub positions: three slots (source, gate, drain) in each group, a group every 12 um
proc groups {x1 x2} {
    set width [expr {$x2 - $x1}]
    set count [expr {max(1, int($width / 12.0))}]
    set centres {}
    for {set index 0} {$index < $count} {incr index} {
        lappend centres [expr {$x1 + ($index + 0.5) * $width / $count}]
    }
    return $centres
}

# from a generator cell's bounding box to the centre of its guard ring's side
set ring_inset 0.46

proc mos {row name generator w l nf drain gate source bulk args} {
    global slot stub_width geometry ring_inset
    array set option {local {} sides {left right} vias {} tie narrow group {}}
    array set option $args
    set wide $stub_width
    set pitch $slot

    # one finger: source left, drain right, full vias; more: source vias low, drain vias high,
    # unless the caller turns them round
    set finger [expr {$w / $nf}]
    set vias [expr {$nf == 1 ? {100 100} : {-30 +30}}]
    if {$option(vias) ne {}} {set vias $option(vias)}
    set cell [list w $finger l $l guard 1 conn_gates 1 topc 1 botc 1 gtc 0 gbc 0 full_metal 0 \
        viasrc [lindex $vias 0] viadrn [lindex $vias 1] viagate 0]

    # An rf device is drawn as cells of a few fingers whose rings overlap, so that a tap column
    # stands between every group and each finger's body sits within a few fingers of a tap. The
    # tap columns stop short of the gate straps, which join across them.
    set seams {}
    if {$option(group) eq {} || $option(group) >= $nf} {
        lassign [place $row $name $generator {*}$cell nf $nf] x1 y1 x2 y2
    } else {
        set count [expr {$nf / $option(group)}]
        if {$count * $option(group) != $nf} {error "$name: $nf fingers do not split into groups of $option(group)"}
        lassign [place $row $name.0 $generator {*}$cell nf $option(group) rlcov 80] x1 y1 x2 y2
        set step [expr {$x2 - $x1 - 2 * $ring_inset}]
        for {set index 1} {$index < $count} {incr index} {
            put $name.$index $generator [expr {$x1 + $index * $step}] $y1 {*}$cell nf $option(group) rlcov 80
            lappend seams [expr {$x1 + $ring_inset + $index * $step}]
        }
        set x2 [expr {$x1 + $count * $step + 2 * $ring_inset}]
    }
    set middle [expr {($y1 + $y2) / 2.0}]
    set centre [expr {($x1 + $x2) / 2.0}]
    if {$nf == 1} {
        lassign [extent metal2 $x1 $y1 $centre $y2] sx1 sy1 sx2 sy2
        lassign [extent metal2 $centre $y1 $x2 $y2] dx1 dy1 dx2 dy2
    } elseif {[lindex $vias 0] < 0} {
        lassign [extent metal2 $x1 $y1 $x2 $middle] sx1 sy1 sx2 sy2
        lassign [extent metal2 $x1 $middle $x2 $y2] dx1 dy1 dx2 dy2
    } else {
        lassign [extent metal2 $x1 $middle $x2 $y2] sx1 sy1 sx2 sy2
        lassign [extent metal2 $x1 $y1 $x2 $middle] dx1 dy1 dx2 dy2
    }
    set inner1 [expr {min($centre - 0.3, $x1 + 0.7)}]
    set inner2 [expr {max($centre + 0.3, $x2 - 0.7)}]
    lassign [extent metal1 $inner1 $middle $inner2 $y2] - - - gate_top
    lassign [extent metal1 $inner1 $y1 $inner2 $middle] - gate_bottom - -
    set taps psubdiffcont,hvpsubdiffcont,nsubdiffcont,hvnsubdiffcont
    lassign [extent $taps $x1 [expr {$middle - 0.3}] $inner1 [expr {$middle + 0.3}]] ring_left - - -
    lassign [extent $taps $inner2 [expr {$middle - 0.3}] $x2 [expr {$middle + 0.3}]] - - ring_right -
    if {$gate_top < $middle || $gate_bottom > $middle || $ring_left > $inner1 || $ring_right < $inner2} {
        error "$name: gate straps or ring sides not found ($x1 $y1 $x2 $y2: $gate_top $gate_bottom $ring_left $ring_right)"
    }
    set centres [groups $x1 $x2]
    set left [expr {[lindex $centres 0] - $pitch - $wide / 2.0 - 0.1}]
    set right [expr {[lindex $centres end] + $pitch + $wide / 2.0 + 0.1}]

    # source and drain straps
    if {$nf == 1} {
        set xs [expr {$centre - $pitch}]
        set xd [expr {$centre + $pitch}]
        rect metal2 [expr {min($sx1, $xs - 0.25)}] $sy1 [expr {max($sx2, $xs + 0.25)}] $sy2
        rect metal2 [expr {min($dx1, $xd - 0.25)}] $dy1 [expr {max($dx2, $xd + 0.25)}] $dy2

        # a lone bottom gate contact is below the metal1 minimum area, so it is lengthened over the ring
        rect metal1 [expr {$centre - 0.14}] [expr {$gate_bottom - 0.35}] [expr {$centre + 0.14}] [expr {$gate_bottom + 0.05}]
    } else {
        rect metal2 [expr {min($sx1, $left)}] $sy1 [expr {max($sx2, $right)}] $sy2
        rect metal2 [expr {min($dx1, $left)}] $dy1 [expr {max($dx2, $right)}] $dy2
    }

    lassign [extent metal1 $inner1 [expr {$middle - 0.3}] $inner2 [expr {$middle + 0.3}]] strip1 - strip2 -
    set geometry($name) [list box [list $x1 $y1 $x2 $y2] gate_bottom $gate_bottom gate_top $gate_top \
        strips [list $strip1 $strip2] \
        source [list [expr {min($sx1, $left)}] $sy1 [expr {max($sx2, $right)}] $sy2] \
        drain [list [expr {min($dx1, $left)}] $dy1 [expr {max($dx2, $right)}] $dy2]]

    # Each tap column, the outer ones too, goes up through Via1 to a vss bar in the gap between
    # the source and drain straps, which meets the ring's tie at the device's end. The gate
    # straps join across the inner columns. The bar keeps 0.24 um from the straps, because both
    # are wider than 0.39 um and run side by side for more than 1 um (M2.e).
    if {$seams ne {}} {
        set bar_low [expr {min($sy2, $dy2) + 0.24}]
        set bar_high [expr {max($sy1, $dy1) - 0.24}]
        if {$bar_high - $bar_low < 0.24} {error "$name: no room for the tap bar between its straps"}
        set columns [list [expr {$x1 + $ring_inset}] {*}$seams [expr {$x2 - $ring_inset}]]
        set bar_left [expr {$x1 + $ring_inset - 0.155}]
        set bar_right [expr {$x2 - $ring_inset + 0.155}]
        if {$option(tie) eq "wide"} {
            if {"left" in $option(sides)} {set bar_left [expr {$x1 - 0.5}]}
            if {"right" in $option(sides)} {set bar_right [expr {$x2 + 0.5}]}
        } else {
            set bar_left [expr {$x1 - 0.75}]
            set bar_right [expr {$x2 + 0.75}]
        }
        rect metal2 $bar_left $bar_low $bar_right $bar_high

        # Metal3 and Metal4 double the bar where it keeps 0.6 um from the straps' wide plates
        # (M3.f, M4.f), that is in the common-gate devices' wider gap.
        set low [expr {min($sy2, $dy2) + 0.6}]
        set high [expr {max($sy1, $dy1) - 0.6}]
        if {$option(tie) eq "wide" && $high - $low >= 0.5} {
            vias metal2 metal4 $bar_left $low $bar_right $high
        }
        foreach xc $columns {
            vias metal1 metal2 [expr {$xc - 0.155}] $bar_low [expr {$xc + 0.155}] $bar_high
        }
        foreach xc $seams {
            rect metal1 [expr {$xc - 0.75}] [expr {$gate_top - 0.16}] [expr {$xc + 0.75}] $gate_top
            rect metal1 [expr {$xc - 0.75}] $gate_bottom [expr {$xc + 0.75}] [expr {$gate_bottom + 0.16}]
        }
    }

    # bulk on the sides of the ring
    foreach side $option(sides) {
        if {$side eq "left"} {
            set xb [expr {$x1 - 0.5}]
            set edge [expr {$ring_left + 0.1}]
        } else {
            set xb [expr {$x2 + 0.5}]
            set edge [expr {$ring_right - 0.1}]
        }
        if {$option(tie) eq "wide"} {
            # the ring side tied along its length, for the rf devices whose bulk must not move
            set outer [expr {$side eq "left" ? $x1 - 1.9 : $x2 + 1.9}]
            set inner [expr {$side eq "left" ? $x1 - 0.2 : $x2 + 0.2}]
            rect metal1 $outer [expr {$y1 + 0.5}] $edge [expr {$y2 - 0.5}]
            # Magic writes each via piece's Metal2 0.06 um wider on either side than the plate
            # between the pieces, so the plate's Metal2 is drawn that wide along its whole length.
            # The tap bar ends in it and would otherwise leave a notch where its edge falls just
            # inside a gap between pieces (M2.b).
            set wide_outer [expr {$side eq "left" ? $outer - 0.06 : $outer + 0.06}]
            set wide_inner [expr {$side eq "left" ? $inner + 0.06 : $inner - 0.06}]
            rect metal2 $wide_outer [expr {$y1 + 0.5}] $wide_inner [expr {$y2 - 0.5}]
            vias metal1 metal4 $outer [expr {$y1 + 0.5}] $inner [expr {$y2 - 0.5}]
            stub $row $bulk [expr {($outer + $inner) / 2.0}] $middle 1.7
        } else {
            rect metal1 [expr {$xb - 0.25}] [expr {$middle - 0.25}] $edge [expr {$middle + 0.25}]
            stack $xb $middle metal1
            stub $row $bulk $xb $middle
        }
    }

    foreach centre $centres {
        set xs [expr {$centre - $pitch}]
        set xd [expr {$centre + $pitch}]

        # gate strap runs up across the ring, which has no top contacts
        set yg [expr {$y2 + 0.7}]
        rect metal1 [expr {$centre - 0.15}] [expr {$gate_top - 0.1}] [expr {$centre + 0.15}] $yg
        stack $centre $yg metal1

        set ys [expr {($sy1 + $sy2) / 2.0}]
        set yd [expr {($dy1 + $dy2) / 2.0}]
        if {"source" ni $option(local)} {
            stack $xs $ys metal2 $wide [expr {max(0.5, $sy2 - $sy1)}]
            stub $row $source $xs $ys $wide
        }
        if {"drain" ni $option(local)} {
            stack $xd $yd metal2 $wide [expr {max(0.5, $dy2 - $dy1)}]
            stub $row $drain $xd $yd $wide
        }
        stub $row $gate $centre $yg
    }
    advance $row [expr {$x2 + 1.0}]
}

proc res {row name generator w l end1 end2 bulk {options {}}} {
    global slot
    lassign [eval [list place $row $name $generator w $w l $l bar 0] $options] x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    set centre [expr {($x1 + $x2) / 2.0}]
    lassign [extent metal2 $x1 $middle $x2 $y2] ax1 ay1 ax2 ay2
    lassign [extent metal2 $x1 $y1 $x2 $middle] bx1 by1 bx2 by2
    lassign [extent metal1 $x1 $y1 $x2 $y2] mx1 my1 mx2 my2
    set xa [expr {$centre - $slot}]
    set xb [expr {$centre + $slot}]
    set xg [expr {$centre + 2 * $slot}]

    # end straps
    set ya [expr {($ay1 + $ay2) / 2.0}]
    set yb [expr {($by1 + $by2) / 2.0}]
    rect metal2 [expr {$xa - 0.25}] $ay1 $ax2 $ay2
    rect metal2 $bx1 $by1 [expr {$xb + 0.25}] $by2
    stack $xa $ya metal2
    stack $xb $yb metal2

    # bulk tab below the ring
    set yt [expr {$y1 - 0.7}]
    rect metal1 [expr {$centre - 0.15}] [expr {$my1 + 0.1}] [expr {$centre + 0.15}] $yt
    rect metal1 [expr {$centre - 0.15}] [expr {$yt - 0.25}] [expr {$xg + 0.25}] [expr {$yt + 0.25}]
    stack $xg $yt metal1

    stub $row $end1 $xa $ya
    stub $row $end2 $xb $yb
    stub $row $bulk $xg $yt
    advance $row [expr {max($x2, $xg + 0.3) + 0.7}]
}

# The reference resistor beside the beta multiplier pair, wired on its own straps so that no
# track or single via lies in series with it. The four xn2 sources drop onto an rsrc bus below
# the row and xn1's source rises onto a vss bus above it, each through the same strap. xr's upper
# head takes rsrc, its lower head meets xrsil's lower head, and a column between the two resistors
# brings xrsil's upper head back to the vss bus, which is tied to vss at xn1's own source stub.
proc reference {units unit} {
    global size geometry
    set strap_top 0
    foreach name [concat $units [list $unit]] {
        array set device $geometry($name)
        lassign $device(box) x1 y1 x2 y2
        set centre [expr {($x1 + $x2) / 2.0}]
        set source($name) [extent metal2 $x1 $y1 [expr {$centre - 0.3}] $y2]
        set strap_top [expr {max($strap_top, $y2)}]
    }

    # xr, its heads and its ring
    lassign $size(xr) w l
    lassign [place top xr rppd w $w l $l bar 0] rx1 ry1 rx2 ry2
    set middle [expr {($ry1 + $ry2) / 2.0}]
    lassign [extent metal2 $rx1 $middle $rx2 $ry2] ax1 ay1 ax2 ay2
    lassign [extent metal2 $rx1 $ry1 $rx2 $middle] bx1 by1 bx2 by2
    lassign [extent metal1 $rx1 $ry1 $rx2 $ry2] mx1 my1 mx2 my2
    set strap_top [expr {max($strap_top, $ry2)}]
    advance top [expr {$rx2 + 3.5}]

    # xrsil has no ring, because the generator's ring lies 0.2 um from the cell's own EXTBlock,
    # short of the 0.31 um that EXTB.c asks
    lassign $size(xrsil) w l
    lassign [place top xrsil rsil w $w l $l bar 0 guard 0] sx1 sy1 sx2 sy2
    set smiddle [expr {($sy1 + $sy2) / 2.0}]
    lassign [extent metal2 $sx1 $smiddle $sx2 $sy2] ux1 uy1 ux2 uy2
    lassign [extent metal2 $sx1 $sy1 $sx2 $smiddle] lx1 ly1 lx2 ly2
    advance top [expr {$sx2 + 1.0}]

    # buses, each 1.4 um of Metal2 under Metal3
    set low1 [expr {$ry1 - 1.9}]
    set low2 [expr {$ry1 - 0.5}]
    set high1 [expr {$strap_top + 1.3}]
    set high2 [expr {$strap_top + 2.7}]
    set column1 [expr {$rx2 + 1.5}]
    set column2 [expr {$rx2 + 3.5}]
    set first [lindex $source([lindex $units 0]) 0]

    # rsrc: the xn2 drops, the bus and a riser left of xr onto its upper head
    foreach name $units {
        lassign $source($name) x1 y1 x2 y2
        rect metal2 $x1 $low1 $x2 [expr {$y1 + 0.2}]
    }
    set riser1 [expr {$rx1 - 1.6}]
    set riser2 [expr {$rx1 - 0.2}]
    vias metal2 metal3 $first $low1 $riser2 $low2
    vias metal2 metal3 $riser1 $low1 $riser2 [expr {$ay2 - 0.2}]
    rect metal2 $riser1 $ay1 $ax2 $ay2

    # rsplit: xr's lower head across to xrsil's lower head
    rect metal2 $bx1 $by1 [expr {$column1 + 1.4}] $by2
    rect metal2 $column1 $ly1 [expr {$column1 + 1.4}] $by2
    rect metal2 $column1 $ly1 $lx2 $ly2

    # vss: xn1's riser, the bus over xr and the column up to xrsil's upper head
    lassign $source($unit) x1 y1 x2 y2
    rect metal2 $x1 [expr {$y2 - 0.2}] $x2 $high2
    vias metal2 metal3 $x1 $high1 $column2 $high2
    vias metal2 metal3 $column1 $high1 $column2 $uy2
    rect metal2 $column1 $uy1 $ux2 $uy2

    # xr's ring tied up to the vss bus
    set centre [expr {($rx1 + $rx2) / 2.0}]
    rect metal1 [expr {$centre - 0.3}] [expr {$my2 - 0.3}] [expr {$centre + 0.3}] [expr {$high1 + 0.6}]
    vias metal1 metal2 [expr {$centre - 0.3}] $high1 [expr {$centre + 0.3}] [expr {$high1 + 0.6}]
}

# the nearest x to a preferred one where a metal4 pad clears every stub of the row and every x taken
proc free_x {row preferred taken} {
    global stubs
    for {set step 0} {$step < 2000} {incr step} {
        set offset [expr {($step + 1) / 2 * 0.1}]
        set x [expr {$step % 2 ? $preferred + $offset : $preferred - $offset}]
        set clear 1
        foreach entry $stubs {
            lassign $entry stub_row net sx sy width
            if {$stub_row eq $row && abs($x - $sx) < $width / 2.0 + 1.0} {
                set clear 0
                break
            }
        }
        foreach other $taken {
            if {abs($x - $other) < 3.0} {set clear 0}
        }
        if {$clear} {return [snap $x]}
    }
    error "no free x for a capacitor tab near $preferred"
}

# mim capacitor, top plate first, both plates brought out on the side of the channel; given an x,
# it is laid over the devices already placed there, with its tabs between their stubs
proc cap {row name w l top bottom {at {}}} {
    global row_x
    if {$at ne {}} {
        set cursor $row_x($row)
        set row_x($row) [expr {$at - 2.0}]
    }
    lassign [place $row $name cap_cmim w $w l $l wmax 200 lmax 200] x1 y1 x2 y2
    set centre [expr {($x1 + $x2) / 2.0}]
    if {$at eq {}} {
        set xt [expr {$centre - 3.0}]
        set xb [expr {$centre + 3.0}]
    } else {
        set row_x($row) $cursor
        set xt [free_x $row [expr {$centre - 3.0}] {}]
        set xb [free_x $row [expr {$centre + 3.0}] [list $xt]]
    }
    if {$row eq "top"} {
        set edge $y1
        set out -1
    } else {
        set edge $y2
        set out 1
    }

    # bottom plate tab on metal5
    set yb [expr {$edge + $out * 2.5}]
    rect metal5 [expr {$xb - 0.5}] [expr {$edge - $out * 0.2}] [expr {$xb + 0.5}] [expr {$yb + $out * 0.5}]
    square via4 $xb $yb 0.3
    square via3 $xb $yb 0.25

    # top plate strap on metal6, down to a metal5 island
    set yt [expr {$edge + $out * 4.0}]
    rect metal6 [expr {$xt - 1.0}] [expr {$edge - $out * 2.0}] [expr {$xt + 1.0}] [expr {$yt + $out * 1.0}]
    square metal6 $xt $yt 1.5
    square via5 $xt $yt 1.0
    square via4 $xt $yt 0.3
    square via3 $xt $yt 0.25

    stub $row $top $xt $yt
    stub $row $bottom $xb $yb
    if {$at eq {}} {advance $row [expr {$x2 + 0.7}]}
    return $x2
}

# capacitors laid side by side over a stretch of a row that already holds devices
proc cap_over {row x list} {
    global size
    foreach {name top bottom} $list {
        lassign $size($name) w l
        set x [expr {[cap $row $name $w $l $top $bottom $x] + 2.7}]
    }
    return $x
}

set dummies 0
proc dummy {row generator w l nf net} {
    global dummies
    incr dummies
    mos $row dummy$dummies $generator $w $l $nf $net $net $net $net
}

# split a device into equal cells, so that its replica can sit between them
proc half {name} {
    global size
    lassign $size($name) w l nf
    return [list [expr {$w / 2.0}] $l [expr {$nf / 2}]]
}

load core
box 0um 0um 0um 0um

# the channel between the rows holds the tracks, so its height follows the levels they take
set row_base(top) 66.0
set row_base(bottom) 0.0

# metals and the cuts between them over one rectangle
set metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
set cuts {via1 via2 via3 via4 via5 via6}

proc plate {from to x1 y1 x2 y2} {
    global metals
    for {set index [lsearch $metals $from]} {$index <= [lsearch $metals $to]} {incr index} {
        rect [lindex $metals $index] $x1 $y1 $x2 $y2
    }
}

# pieces of at most 5 um a side along one span, 1.1 um apart
proc pieces {low high} {
    set count [expr {max(1, int(ceil(($high - $low + 1.1) / 6.1)))}]
    set length [expr {($high - $low - ($count - 1) * 1.1) / $count}]
    set spans {}
    for {set index 0} {$index < $count} {incr index} {
        set start [expr {$low + $index * ($length + 1.1)}]
        lappend spans [list $start [expr {$start + $length}]]
    }
    return $spans
}

# Magic leaves out the endcap enclosures of the lower vias and TopMetal1's enclosure of TopVia1,
# so those cuts are drawn that far inside their metals. Long arrays are drawn as separate pieces,
# because Magic's resistance extraction joins each connected via area at a single node.
proc vias {from to x1 y1 x2 y2} {
    global metals cuts
    plate $from $to $x1 $y1 $x2 $y2
    foreach xs [pieces $x1 $x2] {
        lassign $xs px1 px2
        foreach ys [pieces $y1 $y2] {
            lassign $ys py1 py2
            for {set index [lsearch $metals $from]} {$index < [lsearch $metals $to]} {incr index} {
                set inset [lindex {0.06 0.06 0.06 0.06 0.45 0} $index]
                rect [lindex $cuts $index] [expr {$px1 + $inset}] [expr {$py1 + $inset}] \
                    [expr {$px2 - $inset}] [expr {$py2 - $inset}]
            }
        }
    }
}

# a generator cell with its lower left corner at a point
proc put {name generator x y args} {
    global cells
    box 0um 0um 0um 0um
    eval [list magic::gencell sg13g2::$generator $name] $args
    select cell $name
    move to [snap $x]um [snap $y]um
    select cell $name
    set placed [box values]
    select clear
    lappend cells $name
    return $placed
}

set local_ports {}
set gate_feeds {}

# One cascode stage: the replica of the common-source device, the common-source device beside its
# common-gate device, then the cascode replica. The two devices face each other with the middle
# node's straps, which join on every metal up to TopMetal2. Below the common-gate device lie its
# gate band, the damping resistor and the feedback mim capacitors, each against the next, so the
# arm's loop stays a few um long. The stage's own ground is a TopMetal2 plane over the arm, fed
# from the common-source sources and brought down to its port at the bottom edge.
proc stage {cs cg replica_cs replica_cg nets arm} {
    global size geometry local_ports group
    lassign $nets in out gate mid source damp
    lassign $arm mims damper midcap

    # replicas and the pair
    lassign $replica_cs name drain rgate rsource
    lassign $size($name) w l nf
    dummy bottom sg13_lv_nmos [expr {2 * $w / $nf}] $l 2 vss
    mos bottom $name sg13_lv_nmos $w $l $nf $drain $rgate $rsource vss group $group($name)
    dummy bottom sg13_lv_nmos [expr {2 * $w / $nf}] $l 2 vss
    lassign $size($cs) w l nf
    mos bottom $cs sg13_lv_nmos $w $l $nf $mid $in $source vss local {source drain} sides left \
        vias {-34 +34} tie wide group $group($cs)
    lassign $size($cg) w l nf
    mos bottom $cg sg13_hv_nmos $w $l $nf $out $gate $mid vss local {source drain} sides right \
        vias {+40 -40} tie wide group $group($cg)
    lassign $replica_cg name drain rgate rsource
    lassign $size($name) w l nf
    dummy bottom sg13_hv_nmos [expr {2 * $w / $nf}] $l 2 vss
    mos bottom $name sg13_hv_nmos $w $l $nf $drain $rgate $rsource vss group $group($name)
    dummy bottom sg13_hv_nmos [expr {2 * $w / $nf}] $l 2 vss

    array set a $geometry($cs)
    array set b $geometry($cg)
    lassign $a(box) ax1 ay1 ax2 ay2

    # The common-source gate strap is widened over the ring and lifted to Metal3 along its whole
    # length, and the channel's tracks later carry that Metal3 up to the input track.
    global gate_feeds
    lassign [extent metal1 [expr {$ax1 + 0.7}] [expr {$a(gate_top) - 0.05}] [expr {$ax2 - 0.7}] $a(gate_top)] fx1 - fx2 -
    rect metal1 $fx1 [expr {$a(gate_top) - 0.1}] $fx2 [expr {$ay2 + 1.6}]
    vias metal1 metal3 $fx1 [expr {$ay2 + 0.2}] $fx2 [expr {$ay2 + 1.6}]
    lappend gate_feeds [list $in $fx1 $fx2 [expr {$ay2 + 0.2}]]
    lassign $b(box) bx1 by1 bx2 by2
    lassign $a(drain) dx1 dy1 dx2 dy2
    lassign $a(source) ux1 uy1 ux2 uy2
    lassign $b(source) sx1 sy1 sx2 sy2
    lassign $b(drain) ox1 oy1 ox2 oy2
    lassign $b(strips) gl gr
    set gb $b(gate_bottom)

    # middle node: the facing straps and the bridge between them
    set low [expr {max($dy1, $sy1)}]
    set high [expr {min($dy2, $sy2)}]
    foreach {x1 y1 x2 y2} [list $dx1 $dy1 $dx2 $dy2 $sx1 $sy1 $sx2 $sy2 $dx2 $low $sx1 $high] {
        vias metal2 metal6 $x1 $y1 $x2 $y2
    }
    rect metal6 $dx1 [expr {$ay1 + 0.3}] $dx2 $dy2
    vias metal6 metal7 [expr {$sx1 + 0.3}] [expr {$sy1 + 0.3}] [expr {$sx2 - 0.3}] $sy2
    set mid_x1 [expr {$dx1 + 0.3}]
    set mid_x2 [expr {$dx2 - 0.3}]
    set mid_y1 [expr {$ay1 + 0.3}]
    vias metal6 metal7 $mid_x1 $mid_y1 $mid_x2 $dy2
    rect metal7 [expr {$dx1 + 0.3}] [expr {min($low, $sy2 - 2.0)}] [expr {$sx2 - 0.3}] $sy2

    # The bridge continues over the channel on TopMetal1, which no track uses. TopMetal2 stays
    # narrow there, so it keeps clear of TM2.bR beside the drain strip.
    rect metal6 [expr {$dx1 + 0.3}] [expr {$dy2 - 1.0}] [expr {$sx2 - 0.3}] 8.0

    # drain up to TopMetal2, out to the right past the cascode replica and down to the port
    global row_x gap
    set drain_top [expr {$oy2 - 0.2}]
    vias metal2 metal7 $ox1 $oy1 $ox2 $drain_top
    set out_x [expr {$row_x(bottom) + 2.0}]
    set row_x(bottom) [expr {$out_x + 20.0 + $gap}]

    # gate band: the bottom gate strap widened over the ring, then every metal to TopMetal1
    rect metal1 $gl [expr {$gb - 3.0}] $gr [expr {$gb + 0.16}]
    vias metal1 metal5 $gl [expr {$gb - 2.8}] $gr [expr {$gb - 0.8}]
    rect metal5 $gl [expr {$gb - 5.0}] $gr [expr {$gb - 0.8}]
    vias metal5 metal6 $gl [expr {$gb - 5.0}] $gr [expr {$gb - 3.2}]
    set gate_top [expr {$gb - 1.3}]

    # damping resistor, its upper end on the stage's ground and its lower end on the mims. It is
    # drawn as parallel segments about 12 um wide, because Magic gives each resistor one terminal
    # node, and a single bar would send the whole current along its heads to that node. The row
    # starts under the common-source sources' drop at the latest, so its ground end meets them.
    lassign $damper resistor rows
    lassign $size($resistor) width rl
    set segments [expr {max(1, round($width / $rows / 12.0))}]
    set segment [snap [expr {$width / $rows / $segments}]]
    set rw [expr {$segments * ($segment + 1.0) - 1.0}]
    set yd [expr {$gb - 10.4}]
    set xd [expr {min($gr - $rw, $ux1)}]
    for {set index 0} {$index < $segments} {incr index} {
        put $resistor.$index rppd [expr {$xd + $index * ($segment + 1.0)}] $yd w $segment l $rl bar 0 guard 0
    }
    rect metal2 $xd [expr {$yd + 0.985}] [expr {$xd + $rw}] [expr {$yd + 2.2}]
    rect metal2 $xd [expr {$yd - 0.8}] [expr {$xd + $rw}] [expr {$yd + 0.375}]
    vias metal2 metal4 $xd [expr {$yd + 1.1}] [expr {$xd + $rw}] [expr {$yd + 2.2}]

    # A second row below shares the first row's lower strap and has its ground end at the bottom,
    # lifted on islands to the TopMetal2 plane through holes in the Metal5 sheet and TopMetal1.
    set yb [expr {$yd - 3.0}]
    if {$rows > 1} {
        for {set index 0} {$index < $segments} {incr index} {
            put $resistor.[expr {$segments + $index}] rppd [expr {$xd + $index * ($segment + 1.0)}] $yb \
                w $segment l $rl bar 0 guard 0
        }
        rect metal2 $xd [expr {$yb + 0.985}] [expr {$xd + $rw}] [expr {$yd + 0.375}]
        vias metal2 metal5 $xd [expr {$yb + 1.1}] [expr {$xd + $rw}] [expr {$yd + 0.3}]
        rect metal2 $xd [expr {$yb - 2.6}] [expr {$xd + $rw}] [expr {$yb + 0.375}]
        vias metal2 metal4 $xd [expr {$yb - 2.6}] [expr {$xd + $rw}] [expr {$yb + 0.3}]
        set ym [expr {$yb - 6.0}]
    } else {
        vias metal2 metal5 $xd [expr {$yd - 0.8}] [expr {$xd + $rw}] [expr {$yd + 0.3}]
        set ym [expr {$yd - 2.6}]
    }

    # mims below, their bottom plates joined up to the resistor's lower end
    set bottom_edge [expr {$ym - 61.5}]
    set widths 0
    foreach name $mims {set widths [expr {$widths + [lindex $size($name) 0] + 1.2 + 2.0}]}
    set x [expr {($gl + $gr) / 2.0 - ($widths - 2.0) / 2.0}]
    set plates {}
    foreach name $mims {
        lassign $size($name) w l
        set side [expr {$w + 1.2}]
        put $name cap_cmim $x [expr {$ym - $side}] w $w l $l wmax 200 lmax 200
        lappend plates [list $x [expr {$ym - $side}] [expr {$x + $side}] $ym]
        set x [expr {$x + $side + 2.0}]
    }
    set mx1 [lindex $plates 0 0]
    set mx2 [lindex $plates end 2]
    rect metal5 [expr {min($mx1, $xd)}] [expr {$ym - 0.1}] [expr {max($mx2, $xd + $rw)}] [expr {$yd + 0.3}]

    # Gate's TopMetal1 over the resistor onto the mims' top plates, with holes for the ground
    # islands that rise from the resistor's ground ends. The upper row takes no island over the
    # sources' drop, whose TopMetal1 would sit closer than TM1.b allows.
    set tx1 [expr {min($gl, $mx1 + 0.8)}]
    set tx2 [expr {max($gr, $mx2 - 0.8)}]
    rect metal6 $tx1 [expr {$ym + 0.2}] $tx2 $gate_top
    foreach plate $plates {
        lassign $plate px1 py1 px2 py2
        rect metal6 [expr {$px1 + 0.8}] [expr {$py2 - 2.5}] [expr {$px2 - 0.8}] [expr {$ym + 0.2}]
    }
    set hole_bottom [expr {$rows > 1 ? $yb - 4.0 : $yd - 0.6}]
    set count [expr {max(2, int($rw / 12.0))}]
    for {set index 0} {$index < $count} {incr index} {
        set xc [expr {$xd + ($index + 0.5) * $rw / $count}]
        box [snap [expr {$xc - 3.0}]]um [snap $hole_bottom]um [snap [expr {$xc + 3.0}]]um [snap [expr {$yd + 5.4}]]um
        erase metal6
        if {$rows > 1} {
            box [snap [expr {$xc - 2.0}]]um [snap [expr {$yb - 3.0}]]um [snap [expr {$xc + 2.0}]]um [snap [expr {$yb + 1.0}]]um
            erase metal5
            vias metal4 metal7 [expr {$xc - 1.3}] [expr {$yb - 2.3}] [expr {$xc + 1.3}] [expr {$yb + 0.3}]
        }
        if {$xc < $ux1 - 3.0 || $xc > min($ux2 - 0.5, $tx1 - 1.7) + 3.0} {
            vias metal4 metal7 [expr {$xc - 1.3}] [expr {$yd + 1.1}] [expr {$xc + 1.3}] [expr {$yd + 3.7}]
        }
    }
    if {$rows > 1} {rect metal7 $xd [expr {$yb - 2.8}] $tx2 [expr {$yd + 0.6}]}

    # ground: common-source sources down out of the cell, up to a TopMetal2 plane over the arm,
    # and a strip down to the port
    set plane_left [expr {min($ux1, $xd)}]
    set plane_right $tx2
    # TopMetal2 lines of which one is wider than 5 um keep 5 um apart where they run side by side
    # for more than 50 um (TM2.bR). The middle node's TopMetal2 over the common-source drains is
    # wider than that, so where it runs over the plane for more than 50 um, as over the power
    # stage's 80 fingers, the plane's top keeps 5 um below it; under the driver's shorter run it
    # keeps 2.3 um.
    set run [expr {min($mid_x2, $ux2) - max($mid_x1, $plane_left)}]
    set plane_top [expr {$run > 50.0 ? $mid_y1 - 5.0 : $mid_y1 - 2.3}]
    vias metal2 metal5 $ux1 $uy1 $ux2 $uy2
    plate metal3 metal5 $ux1 [expr {$yd + 1.1}] $ux2 $uy2
    vias metal5 metal7 [expr {$ux1 + 0.5}] [expr {$yd + 1.1}] [expr {min($ux2 - 0.5, $tx1 - 1.7)}] $plane_top

    # The resistor's ground end also runs left on Metal3 to Metal5 under the gate band into the
    # sources' drop, so the arm's current returns to its own sources below TopMetal1.
    plate metal3 metal4 [expr {min($ux1, $xd)}] [expr {$yd + 1.1}] [expr {$xd + $rw}] [expr {$gb - 3.3}]
    rect metal5 [expr {min($ux1, $xd)}] [expr {$yd + 1.1}] [expr {$xd + $rw}] [expr {$gb - 5.3}]
    vias metal4 metal5 $xd [expr {$yd + 4.0}] [expr {$xd + $rw}] [expr {$gb - 5.3}]
    # Under the common-gate device the plane stops 5 um below the drain strip (TM2.bR).
    rect metal7 $ux2 [expr {$yd + 0.6}] $plane_right [expr {$oy1 - 5.0}]

    # middle-node cap left of the resistor, under the port strip
    if {$midcap ne {}} {
        lassign $size($midcap) w l
        set side [expr {$w + 1.2}]
        set cx [expr {$xd - 2.6 - $side}]
        set plane_left [expr {min($plane_left, $cx - 5.0)}]
        put $midcap cap_cmim $cx [expr {$ym - $side}] w $w l $l wmax 200 lmax 200
        rect metal6 [expr {$cx + 0.8}] [expr {$ym - 2.5}] [expr {$cx + 8.0}] [expr {$ay1 + 2.5}]
        rect metal6 [expr {$cx + 0.8}] [expr {$ay1 + 0.3}] [expr {$dx1 + 1.0}] [expr {$ay1 + 2.5}]
        rect metal5 [expr {$cx - 4.5}] [expr {$ym - $side}] [expr {$cx + 0.2}] [expr {$ym - 0.2 * $side}]
        vias metal5 metal7 [expr {$cx - 4.5}] [expr {$ym - $side}] [expr {$cx - 1.0}] [expr {$ym - 0.2 * $side}]
    }
    rect metal7 $plane_left [expr {$yd + 0.6}] $ux2 $plane_top
    set port_x2 [expr {$plane_left + 28.0}]
    rect metal7 $plane_left $bottom_edge $port_x2 [expr {$yd + 1.0}]
    lappend local_ports [list $source metal7 [expr {($plane_left + $port_x2) / 2.0}] [expr {$bottom_edge + 1.0}]]

    rect metal7 $ox1 $oy1 [expr {$out_x + 20.0}] $drain_top
    rect metal7 [expr {$ox2 + 3.0}] $oy1 [expr {$out_x + 20.0}] 12.0
    # TopMetal2 wider than 30 um would need slits (Slt.c.TM2)
    set strip_x1 [expr {max($out_x - 9.5, $tx2 + 5.5)}]
    rect metal7 $strip_x1 $bottom_edge [expr {$out_x + 20.0}] $drain_top
    lappend local_ports [list $out metal7 [expr {$out_x + 10.0}] [expr {$bottom_edge + 1.0}]]
}

stage xdrv.xcs xdrv.xcg {xm1 drv_drain drv_gate vss} {xm5 iout_drv cg_bias drv_drain} \
    {drv_in drv_out cg_drv drv_mid vss_drv damp_drv} {xcs_drv {xrd_drv 1} {}}

# The power stage's resistor reaches left of its first device, past the driver's output strip
# unless the row leaves room for it.
set row_x(bottom) [expr {$row_x(bottom) + 45.0}]
stage xpa.xcs xpa.xcg {xm2 pa_drain pa_gate vss} {xm9 iout_pa cg_bias pa_drain} \
    {pa_in pa_out cg_pa pa_mid vss_pa damp_pa} {{xcs_pa1 xcs_pa2} {xrd_pa 2} {}}
set rf_end $row_x(bottom)

# bottom row: cascode gate feeds, replica isolation and the replica loops
foreach {name generator a b} {
    xrs_drv rppd cg_bias cg_drv
    xrs_pa rppd cg_bias cg_pa
    xr1 rhigh drv_gate drv_in
    xmirror.xr2 rhigh pa_gate pa_in
} {
    lassign $size($name) w l
    res bottom $name $generator $w $l $a $b vss
}
foreach {name generator drain gate source} {
    xm7  sg13_hv_nmos drv_supply iout_drv drv_gate
    xm12 sg13_hv_nmos vdd        cg_bias  drv_supply
    xm8  sg13_lv_nmos drv_gate   drv_gate vss
    xm10 sg13_hv_nmos pa_supply  iout_pa  pa_gate
    xm13 sg13_hv_nmos vdd        cg_bias  pa_supply
    xm11 sg13_lv_nmos pa_gate    pa_gate  vss
} {
    lassign $size($name) w l nf
    mos bottom $name $generator $w $l $nf $drain $gate $source vss
}

# bottom row: capacitors over the resistors and followers, clear of the rf devices
cap_over bottom $rf_end {
    xc5 drv_gate vss
    xc6 pa_gate vss
}

# top row: reference resistors, away from the rf stages
foreach {name generator a b} {
    xr2 rppd pdiode pcascode
    xr3 rhigh pgate pfilter
    xra rhigh pa_ra vss
    xrb rppd pa_rb vss
    xr5 rhigh pa_pgate pa_pfilter
} {
    lassign $size($name) w l
    res top $name $generator $w $l $a $b vss
}

# top row: pmos mirror, common centroid in halves between dummies
set mirror {
    xp1  pgate_source pgate   vdd
    xp2  ngate_source pgate   vdd
    xp6  drv_source   pfilter vdd
    xp8  pa_source    pa_pfilter vdd
    xp10 iout_cg      pfilter vdd
    xp11 pa_feed_source pfilter vdd
    xp12 pa_pgate_source pa_pgate vdd
}
set order {}
foreach {name drain gate source} $mirror {lappend order [list $name $drain $gate $source]}
dummy top sg13_hv_pmos 20 1 2 vdd
foreach entry [concat $order [lreverse $order]] {
    lassign $entry name drain gate source
    lassign [half $name] w l nf
    set part [expr {[lsearch $cells $name.a] < 0 ? "a" : "b"}]
    mos top $name.$part sg13_hv_pmos $w $l $nf $drain $gate $source vdd
}
dummy top sg13_hv_pmos 20 1 2 vdd

# top row: pmos cascodes, bias and start-up
foreach {name drain gate source} {
    xp4  ncascode     pgate    vdd
    xp1c pgate        pcascode pgate_source
    xp2c ngate        pcascode ngate_source
    xp12c pa_pgate    pcascode pa_pgate_source
    xp7  iout_drv     pcascode drv_source
    xp9  iout_pa      pcascode pa_source
    xp3  pdiode       pdiode   vdd
    xs1  start        vss      vdd
} {
    lassign $size($name) w l nf
    mos top $name sg13_hv_pmos $w $l $nf $drain $gate $source vdd
}

# top row: beta multiplier pair, xn1 at the centre of the four xn2 units
lassign $size(xn2) w l nf
set unit [expr {$w / $nf}]
dummy top sg13_lv_nmos $unit $l 1 vss
foreach part {a b n1 c d} {
    if {$part eq "n1"} {
        mos top xn1 sg13_lv_nmos {*}$size(xn1) ngate ngate vss vss
    } else {
        mos top xn2.$part sg13_lv_nmos $unit $l 1 core ngate rsrc vss local source
    }
}
dummy top sg13_lv_nmos $unit $l 1 vss
reference {xn2.a xn2.b xn2.c xn2.d} xn1

# top row: nmos cascodes, sinks and start-up
foreach {name generator drain gate source} {
    xn4 sg13_hv_nmos pgate     ncascode core
    xn3 sg13_hv_nmos ncascode  ncascode nstack
    xn5 sg13_hv_nmos pcascode  ncascode bias_sink
    xn7 sg13_lv_nmos nstack    nstack   vss
    xn6 sg13_lv_nmos bias_sink ngate    vss
    xs2 sg13_hv_nmos start     ncascode start_sink
    xs4 sg13_lv_nmos start_sink ngate   vss
    xs3 sg13_hv_nmos pgate     start    vss
    xs5 sg13_hv_nmos pcascode  start    vss
    xs6 sg13_hv_nmos pfilter   start    vss
} {
    lassign $size($name) w l nf
    mos top $name $generator $w $l $nf $drain $gate $source vss
}

# top row: the degenerated pair of the power-stage current in halves, xn9 between xn8's, with
# xp11c beside them, so that the high-impedance pa_feed stays short and the long track is
# xp11c's low-impedance source
lassign $size(xp11c) w l nf
mos top xp11c sg13_hv_pmos $w $l $nf pa_feed pcascode pa_feed_source vdd
foreach {name drain} {xn8.a pa_feed xn9.a pa_pgate xn9.b pa_pgate xn8.b pa_feed} {
    set device [lindex [split $name .] 0]
    set source [expr {$device eq "xn8" ? "pa_ra" : "pa_rb"}]
    lassign [half $device] w l nf
    mos top $name sg13_hv_nmos $w $l $nf $drain pa_feed $source vss
}

# top row: cg_bias generator, with the follower xm6 in its own well on cg_loop
foreach {name generator drain gate source bulk} {
    xm3 sg13_hv_nmos iout_cg   cg_loop   cg_source vss
    xm4 sg13_lv_nmos cg_source cg_source vss       vss
    xm6 sg13_hv_pmos vss       iout_cg   cg_loop   cg_loop
} {
    lassign $size($name) w l nf
    mos top $name $generator $w $l $nf $drain $gate $source $bulk
}
foreach {name generator a b} {
    xmirror.xr3 rppd vdd cg_loop
    xr4 rhigh cg_loop cg_bias
} {
    lassign $size($name) w l
    res top $name $generator $w $l $a $b vss
}

# top row: every other capacitor, laid over the reference and the cg_bias generator. The pmos
# gate filters keep vdd on the bottom plate, which screens the gate nodes from the devices below.
cap_over top 2.0 {
    xc4a pfilter vdd
    xc4b pfilter vdd
    xc4c pfilter vdd
    xc4d pfilter vdd
    xc4e pfilter vdd
    xc4f pfilter vdd
    xc4g pfilter vdd
    xc4h pfilter vdd
    xc1 pgate vdd
    xc2 pcascode vdd
    xc3 ngate vss
    xc7a pa_pfilter vdd
    xc7b pa_pfilter vdd
    xc8 pa_feed vss
    xmirror.xc3 iout_cg vss
    xmirror.xc4a cg_bias vss
    xmirror.xc4b cg_bias vss
    xc1a iout_drv vss
    xc1b iout_drv vss
    xc2a iout_pa vss
    xc2b iout_pa vss
}

# routing channel: metal3 tracks, the top row's nets above the bottom row's
set nets(top) {}
set nets(bottom) {}
foreach entry $stubs {
    lassign $entry row net x
    if {[lsearch $nets($row) $net] < 0} {lappend nets($row) $net}
    lappend span($row,$net) $x
}
proc track_width {net} {
    if {$net in {vss vdd}} {return 3.0}
    return 0.5
}

# nets on both rows join through a metal4 riser left of the rows
set riser -2.0
foreach net $nets(top) {
    if {[lsearch $nets(bottom) $net] >= 0} {
        set riser [expr {$riser - 1.5}]
        set rise($net) $riser
    }
}
set ports {drv_in pa_in vdd vss}

# the rails reach the left edge, while each rf port stays over its own devices, so that the input
# and output tracks of a stage do not run side by side along the channel
set rails {vdd vss}
# vdd's port sits on the top row, whose pmos mirror draws nearly all of its current, so that the
# riser carries only the bottom row's few microamperes
proc port_row {net} {
    global nets
    if {$net eq "vdd"} {return top}
    return [expr {[lsearch $nets(bottom) $net] >= 0 ? "bottom" : "top"}]
}
set port_x [expr {$riser - 3.0}]
foreach row {bottom top} {
    foreach net $nets($row) {
        set xs $span($row,$net)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
        if {[info exists rise($net)]} {set x1 [expr {$rise($net) - 0.5}]}
        if {$net in $rails && $row eq [port_row $net]} {set x1 [expr {$port_x - 1.0}]}
        set reach($row,$net) [list $x1 $x2]
    }
}

# nets of one width whose tracks do not overlap share a level, taken from the left. The rf
# inputs come first, each on a level of its own next to its devices with a wide gap above, so that
# no bias or output track runs beside them.
set rf_inputs {pa_in drv_in}
set input_gap 3.0
set y [expr {$row_base(bottom) + 6.0}]
foreach row {bottom top} {
    set levels {}
    foreach net $rf_inputs {
        if {[lsearch $nets($row) $net] >= 0} {
            lappend levels [list [track_width $net] inf]
            set level($row,$net) [expr {[llength $levels] - 1}]
        }
    }
    # vss takes the lowest level of each row, inside the vss band
    foreach net [concat [lsearch -all -inline $nets($row) vss] [lsort -command [list apply {{row a b} {
        global reach
        expr {[lindex $reach($row,$a) 0] < [lindex $reach($row,$b) 0] ? -1 : 1}
    }} $row] [lsearch -all -inline -not $nets($row) vss]]] {
        if {$net in $rf_inputs} continue
        lassign $reach($row,$net) x1 x2
        set width [track_width $net]
        set found -1
        for {set index 0} {$index < [llength $levels]} {incr index} {
            lassign [lindex $levels $index] level_width level_end
            if {$level_width == $width && $level_end + 1.5 < $x1} {
                set found $index
                break
            }
        }
        if {$found < 0} {
            lappend levels [list $width $x2]
            set found [expr {[llength $levels] - 1}]
        } else {
            lset levels $found 1 $x2
        }
        set level($row,$net) $found
    }
    set centres {}
    foreach entry $levels {
        lassign $entry width level_end
        lappend centres [expr {$y + $width / 2.0}]
        set y [expr {$y + $width + ($level_end eq "inf" ? $input_gap : $track_space)}]
    }
    foreach net $nets($row) {
        set track($row,$net) [lindex $centres $level($row,$net)]
    }
}
set channel_top [expr {$y + 6.0}]
if {$channel_top > $row_base(top)} {
    error "channel needs [expr {$channel_top - $row_base(bottom)}] um, row_base(top) leaves too little"
}

# the common-source gate feeds on Metal3 up to their input tracks
foreach entry $gate_feeds {
    lassign $entry net x1 x2 y1
    rect metal3 $x1 $y1 $x2 [expr {$track(bottom,$net) + [track_width $net] / 2.0}]
}

# stubs on metal4 from each pad to its track
foreach entry $stubs {
    lassign $entry row net x y stub
    set ty $track($row,$net)
    set half [expr {$stub / 2.0}]
    rect metal4 [expr {$x - $half}] $y [expr {$x + $half}] $ty
    set width [track_width $net]
    rect via3 [expr {$x - $half}] [expr {$ty - $width / 2.0}] [expr {$x + $half}] [expr {$ty + $width / 2.0}]
}

# tracks, and the risers between the rows
foreach row {bottom top} {
    foreach net $nets($row) {
        lassign $reach($row,$net) x1 x2
        set width [track_width $net]
        set ty $track($row,$net)
        rect metal3 $x1 [expr {$ty - $width / 2.0}] $x2 [expr {$ty + $width / 2.0}]
    }
}
foreach net [array names rise] {
    set x $rise($net)
    set y1 $track(bottom,$net)
    set y2 $track(top,$net)
    set width [track_width $net]
    rect metal4 [expr {$x - 0.4}] [expr {$y1 - $width / 2.0}] [expr {$x + 0.4}] [expr {$y2 + $width / 2.0}]
    rect via3 [expr {$x - 0.4}] [expr {$y1 - $width / 2.0}] [expr {$x + 0.4}] [expr {$y1 + $width / 2.0}]
    rect via3 [expr {$x - 0.4}] [expr {$y2 - $width / 2.0}] [expr {$x + 0.4}] [expr {$y2 + $width / 2.0}]
}

# A Metal5 band over the channel carries vss from its port to the far end of the rf stages, so
# that the rf devices' bulk sits on a low resistance to the port. It ties to every vss stub that
# passes under it and to both vss tracks wherever their Metal4 is free.
lassign [dict get $geometry(xpa.xcg) box] - - band_x2 -
set band_x1 [expr {$port_x - 1.0}]
set band_x2 [expr {$band_x2 + 2.2}]
set band_y1 [expr {$track(bottom,vss) - 5.6}]
# Metal5 wider than 30 um would need slits (Slt.c.M5)
set band_y2 [expr {min($row_base(top) - 8.0, $band_y1 + 29.0)}]
if {$band_y2 < $track(top,vss) + 2.0} {error "the vss band does not reach the top vss track"}
rect metal5 $band_x1 $band_y1 $band_x2 $band_y2
foreach entry $stubs {
    lassign $entry row net x y width
    if {$net ne "vss"} continue
    set low [expr {max(min($y, $track($row,vss)), $band_y1) + 0.3}]
    set high [expr {min(max($y, $track($row,vss)), $band_y2) - 0.3}]
    if {$high - $low > 0.5} {
        rect via4 [expr {$x - $width / 2.0}] $low [expr {$x + $width / 2.0}] $high
    }
}
foreach row {bottom top} {
    set ty $track($row,vss)
    set last -inf
    for {set x [expr {$band_x1 + 1.5}]} {$x < $band_x2 - 1.5} {set x [expr {$x + 0.5}]} {
        if {$x - $last < 4.0} continue
        set clear 1
        foreach entry $stubs {
            lassign $entry stub_row net sx sy width
            if {$stub_row eq $row && abs($x - $sx) < $width / 2.0 + 1.0} {
                set clear 0
                break
            }
        }
        foreach net [array names rise] {
            if {abs($x - $rise($net)) < 1.4} {set clear 0}
        }
        if {!$clear} continue
        rect via3 [expr {$x - 0.5}] [expr {$ty - 1.2}] [expr {$x + 0.5}] [expr {$ty + 1.2}]
        rect via4 [expr {$x - 0.5}] [expr {$ty - 1.2}] [expr {$x + 0.5}] [expr {$ty + 1.2}]
        set last $x
    }
}

# A second Metal5 band above the vss band carries vdd along the pmos mirror. Fed from one end
# through the Metal3 track alone, the rail sagged about 8 mV along the mirror, and its curvature
# left the middle devices 1.5 mV short of the ends even in common centroid. The band ties to
# every top-row vdd stub that crosses it, stops short of the top-row capacitors' plate islands,
# and the vdd port sits on its left end.
set rail_x2 [tcl::mathfunc::max {*}$span(top,vdd)]
set rail_y1 [expr {$band_y2 + 0.6}]
set rail_y2 [expr {min($row_base(top) - 6.0, $rail_y1 + 29.0)}]
if {$rail_y2 - $rail_y1 < 10.0} {error "no room for the vdd band above the vss band"}
rect metal5 $band_x1 $rail_y1 [expr {$rail_x2 + 1.0}] $rail_y2
foreach entry $stubs {
    lassign $entry row net x y width
    if {$row ne "top" || $net ne "vdd"} continue
    set low [expr {max($track(top,vdd), $rail_y1) + 0.3}]
    set high [expr {min($y, $rail_y2) - 0.3}]
    if {$high - $low > 0.5} {
        rect via4 [expr {$x - $width / 2.0}] $low [expr {$x + $width / 2.0}] $high
    }
}

# port labels on the tracks (vdd's on its band), and the stages' outputs and grounds at the
# bottom edge
set index 0
foreach net $ports {
    set row [port_row $net]
    set ty $track($row,$net)
    set lx [expr {$net in $rails ? $port_x : [lindex $reach($row,$net) 0] + 0.5}]
    set layer metal3
    if {$net eq "vdd"} {
        set ty [expr {($rail_y1 + $rail_y2) / 2.0}]
        set layer metal5
    }
    box [snap [expr {$lx - 0.5}]]um [snap [expr {$ty - 0.2}]]um [snap [expr {$lx + 0.5}]]um [snap [expr {$ty + 0.2}]]um
    label $net c $layer
    port make [incr index]
}
foreach entry $local_ports {
    lassign $entry net layer x y
    box [snap [expr {$x - 0.5}]]um [snap [expr {$y - 0.5}]]um [snap [expr {$x + 0.5}]]um [snap [expr {$y + 0.5}]]um
    label $net c $layer
    port make [incr index]
}

select top cell
puts "core bounding box [box values]"
file mkdir build/layout
gds write build/layout/core_magic.gds
quit -noprompt
