# devices as drawn: name, kind, W, L, nf, drain, gate, source (W and L in um)
# the detector pair has four fingers here against three in the schematic, because three do not
# split into two-finger units that share a drain. LVS merges the fingers to the same width.
set devices {
    XM1  nfet  50   10   2  IBC   IBC   VSS
    XM2  nfet  50   10   2  pc    IBC   VSS
    XM3  pfet  10   2    1  pc    pc    VIN
    XM4  pfet  5    2    1  ncas  pc    VIN
    XM5  nfet  1.5  4    1  ncas  ncas  VSS
    XM6  pfet  1    16   1  vpc   vpc   VIN
    XM7  nfet  10   10   1  vpc   IBC   VSS
    XM8  pfet  80   2    8  tail  pc    VIN
    XM9  pfet  240  3    12 f1    VREF  tail
    XM10 pfet  240  3    12 f2    FB    tail
    XM11 nfet  250  10   10 f1    IBC   VSS
    XM12 nfet  250  10   10 f2    IBC   VSS
    XM13 nfet  10   1    1  m1    ncas  f1
    XM14 nfet  10   1    1  VO    ncas  f2
    XM15 pfet  10   5    1  a1    m1    VIN
    XM16 pfet  10   5    1  a2    m1    VIN
    XM17 pfet  10   1    1  m1    vpc   a1
    XM18 pfet  10   1    1  VO    vpc   a2
    XM19 pfet  5    4    1  VB    pc    VIN
    XM20 nfet  120  1    12 vbd   vbd   VSS
    XM21 nfet  10   1    1  GATE  drv   sd
    XM22 nfet  540  0.5  270 sd   nlim  sl
    XM24 nfet  2    0.5  1  nlim  nlim  sr0
    XM25 pfet  10   2    1  dtail pc    VIN
    XM26 pfet  60   12   4  d1    DET   dtail
    XM27 pfet  60   12   4  o1    VREF  dtail
    XM28 nfet  20   20   2  d1    d1    VSS
    XM29 nfet  20   20   2  o1    d1    VSS
    XM30 nfet  8    4    1  o2    o1    VSS
    XM31 pfet  10   2    1  o2    pc    VIN
    XM32 pfet  2    0.5  1  DISCH o2    VIN
    XM33 nfet  1    0.5  1  DISCH o2    VSS
    XM34 nfet  12   10   1  drv   IBC   VSS
    XM35 pfet  5    4    1  VO    pc    VIN
    XM36 pfet  4    8    1  ILIM  ILIM  VIN
    XM37 pfet  4    8    1  nlim  ILIM  VIN
    XM38 pfet  10   3    1  f1    ss    tail
    XM39 pfet  0.5  20   1  ss    pc    s1
    XM40 pfet  0.5  20   1  s1    pc    VIN
    XM41 pfet  2    1    1  ss    sn    VIN
    XM42 pfet  1    2    1  sn    ss    VIN
    XM43 nfet  0.5  20   1  sn    ss    VSS
}

# resistors: name, W, L, segments, first end, last end
set resistors {
    XR1  0.35  580  29  VO  VB
    XR3  0.35  120  6   VO  drv
    XR4  0.35  120  6   VB  vbd
}

# units of one resistor in a row of separate segments, each with its own heads: name, W, L,
# then each unit's owner from left to right. A unit of a parallel resistor joins its first
# end on top and its last below, the units of a series resistor chain in turn, and a dummy
# has both ends on VSS.
set ladders {
    XRL  0.69  20.4  {dummy XR2 XR2 XR2 XR2 XR2 XR2 XR2 XR2 XR2
                      XR5 XR5 XR5 XR5 XR5 XR5 XR5 XR5 XR5 XR5 XR5 XR5 XR5 XR5 XR5
                      XR2 XR2 XR2 XR2 XR2 XR2 XR2 XR2 XR2 dummy}
}
# how the units of each resistor join, and its two ends
set unit_resistors {
    XR2  parallel  sl   VSS
    XR5  series    sr0  VSS
}

# MIM capacitors: name, W, L, top plate, bottom plate
set capacitors {
    XC10 30  30  VB  VSS
    XC11 30  30  nlim VSS
    XC12 30  30  nlim VSS
    XC13 30  30  ss   VSS
    XC14 30  30  ss   VSS
}

# floorplan rows from the top, each a list of guard-ring groups {ring net, arrays}
# an array is one device, or a matched pair with its pattern, and a group on "-" has no ring
# VO and drv stay inside the lower row and o1 inside the upper one, so none of them needs a
# spine. Every 10 fF on VO or drv costs about 2 degrees of phase margin at 50 mA, and o1 sets
# how fast the detector releases the sink.
set rows {
    {
        {VIN XM3 XM4 XM36 XM37 XM25 XM8 XM6 XM39 XM40 XM41 XM42}
        {tail {XM9 XM10 centroid} XM38}
        {dtail {XM26 XM27 centroid}}
        {VSS XM30 {XM28 XM29 interdigitated} XM33}
        {VIN XM31 XM32}
        {- XC10 XC11 XC12}
    }
    {
        {VSS {XM11 XM12 interdigitated}}
        {VIN XM15 XM16 XM17 XM19 XM35 XM18}
        {VSS XM13 XM14 XR3 XM34 XM21 XR1 XR4 XM20}
        {VSS {XM22 rows 6} XM24 XRL}
        {VSS XM5 XM7 XM2 XM1 XM43}
        {- XC13 XC14}
    }
}

set ports {VIN VSS VREF FB DET IBC GATE DISCH ILIM}

# spacings in um
set drop_pitch 1.0
set track_pitch 1.0
set ring_margin 1.2
set group_gap 4.0
set row_gap 4.0
set channel_gap 1.5
set capacitor_room 4.0
set quiet_pitch 2.0
set stack_gap 1.0

# nets kept apart from their neighbours: the three whose load costs phase margin or release
# time, and VB, whose coupling into pc, the gate of the shift sources, costs phase margin too
set quiet_nets {VO drv o1 VB}
set supply_nets {VSS VIN}

proc internal {x} {
    return [expr {int(round($x * 200.0))}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc via1 {x y} {
    box values [internal [expr {$x - 0.13}]] [internal [expr {$y - 0.13}]] [internal [expr {$x + 0.13}]] [internal [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box values [internal [expr {$x - 0.14}]] [internal [expr {$y - 0.14}]] [internal [expr {$x + 0.14}]] [internal [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc horizontal_wire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    paint_box $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

proc vertical_wire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    paint_box $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

proc place_device {generator instance parameters x y} {
    select clear
    box values 0 0 0 0
    magic::gencell $generator $instance {*}$parameters
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    set dx [expr {[internal $x] - ($x1 + $x2) / 2}]
    set dy [expr {[internal $y] - ($y1 + $y2) / 2}]
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
}

proc guard_ring {x1 y1 x2 y2 tap contact metal_side} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        paint_box $tap [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
        paint_box li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        paint_box $contact [expr {$a + 0.395}] [expr {$b - 0.085}] [expr {$c - 0.395}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        paint_box $tap [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
        paint_box li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        paint_box $contact [expr {$a - 0.085}] [expr {$b + 0.395}] [expr {$c + 0.085}] [expr {$d - 0.395}]
    }

    # metal1 along the side that faces the channel
    set y [expr {$metal_side eq "top" ? $y2 : $y1}]
    box values [internal [expr {$x1 + 0.395}]] [internal [expr {$y - 0.085}]] [internal [expr {$x2 - 0.395}]] [internal [expr {$y + 0.085}]]
    sky130::mcon_draw horz
}

# device records
foreach {name kind w l nf drain gate source} $devices {
    dict set device $name [dict create kind $kind w $w l $l nf $nf drain $drain gate $gate source $source]
}
foreach {name w l segments first last} $resistors {
    dict set device $name [dict create kind res w $w l $l nf $segments drain $first source $last]
}
foreach {name w l top bottom} $capacitors {
    dict set device $name [dict create kind cap w $w l $l nf 1 drain $top source $bottom]
}
foreach {name w l owners} $ladders {
    dict set device $name [dict create kind ladder w $w l $l nf [llength $owners] owners $owners]
}
foreach {name joins first last} $unit_resistors {
    dict set device $name [dict create kind unit joins $joins drain $first source $last]
}

proc field {name key} {
    return [dict get $::device $name $key]
}

# finger owners and diffusion nets of one array
proc pattern {entry} {
    set a [lindex $entry 0]
    set style [lindex $entry 2]
    if {[llength $entry] == 1} {
        set n [field $a nf]
        set owners [lrepeat $n $a]
        set diffs {}
        for {set j 0} {$j <= $n} {incr j} {
            lappend diffs [field $a [expr {$j % 2 ? "source" : "drain"}]]
        }
        return [list $owners $diffs [expr {[field $a w] / double($n)}]]
    }

    set b [lindex $entry 1]
    set n [field $a nf]
    if {$n != [field $b nf] || $n % 2} {
        error "$a and $b need the same even number of fingers"
    }
    set rail [field $a source]
    set owners {}
    if {$style eq "centroid"} {
        # two-finger units in the order A B B A, a shorted dummy at each end
        lappend owners dummy
        for {set k 0} {$k < $n} {incr k} {
            set unit [expr {($k % 4 == 0 || $k % 4 == 3) ? $a : $b}]
            lappend owners $unit $unit
        }
        lappend owners dummy
    } else {
        # single fingers of A at both ends, pairs B B, A A, ... between
        lappend owners $a
        for {set p 0} {$p < $n - 1} {incr p} {
            set unit [expr {$p % 2 ? $a : $b}]
            lappend owners $unit $unit
        }
        lappend owners $a
    }

    set count [llength $owners]
    set diffs {}
    for {set j 0} {$j <= $count} {incr j} {
        set left [expr {$j > 0 ? [lindex $owners [expr {$j - 1}]] : "dummy"}]
        set right [expr {$j < $count ? [lindex $owners $j] : "dummy"}]
        if {$j % 2 == 0} {
            set owner [expr {$left eq "dummy" ? $right : $left}]
            lappend diffs [expr {$owner eq "dummy" ? $rail : [field $owner drain]}]
        } else {
            lappend diffs $rail
        }
    }
    return [list $owners $diffs [expr {[field $a w] / double($n)}]]
}

proc distinct {items} {
    set out {}
    foreach item $items {
        if {$item ni $out} {lappend out $item}
    }
    return $out
}

# drop positions across an array, centred on it, with a quiet net first and a wider gap on
# each side of its drop
proc drop_offsets {nets} {
    set order {}
    foreach net $nets {
        if {$net in $::quiet_nets} {lappend order $net}
    }
    foreach net $nets {
        if {$net ni $::quiet_nets} {lappend order $net}
    }

    set offsets {}
    set position 0.0
    foreach net $order {
        if {$net in $::quiet_nets} {
            set position [expr {$position + $::quiet_pitch - $::drop_pitch}]
            dict set offsets $net $position
            set position [expr {$position + $::quiet_pitch}]
        } else {
            dict set offsets $net $position
            set position [expr {$position + $::drop_pitch}]
        }
    }
    set span [expr {$position - $::drop_pitch}]
    dict for {net offset} $offsets {
        dict set offsets $net [expr {$offset - $span / 2.0}]
    }
    return [list $offsets $span]
}

# a resistor of several segments is one snake, without the extra heads and joins of separate
# segments. The kit's snake adds 0.13 um a segment at the bends and loses 4.29 um at its two
# end contacts (w = 0.35 um), so each segment is drawn long enough for the schematic's total.
# Lengths are rounded to 10 nm, because between grid points the extracted total drifts.
proc segment_length {name} {
    set segments [field $name nf]
    if {$segments == 1} {
        return [field $name l]
    }
    if {[field $name w] != 0.35} {
        error "$name: the snake correction holds for w = 0.35 um only"
    }
    set length [expr {([field $name l] + 4.29) / $segments - 0.13}]
    return [expr {round($length * 100.0) / 100.0}]
}

# array geometry and nets
proc describe {entry} {
    set first [lindex $entry 0]
    set kind [field $first kind]
    set l [field $first l]
    if {$kind eq "cap"} {
        # the generator's metal3 plate reaches 0.93 um past the MIM at the sides
        set plate [expr {[field $first w] / 2.0 + 0.93}]
        set half_width [expr {$plate + $::capacitor_room / 2.0}]
        set nets [list [field $first drain] [field $first source]]
        return [dict create kind cap name $first half_width $half_width half_height [expr {$l / 2.0 + 0.2}] \
            plate $plate slot [expr {2 * $half_width + 1.0}] nets $nets]
    }
    if {$kind eq "res"} {
        set w [field $first w]
        set segments [field $first nf]
        set pitch [expr {$w + 0.48}]
        set length [segment_length $first]
        set half_width [expr {($segments - 1) * $pitch / 2.0 + $w / 2.0}]
        set half_height [expr {$length / 2.0 + ($segments > 1 ? 0.6 : 2.2)}]
        set nets [list [field $first drain] [field $first source]]
        return [dict create kind res name $first half_width $half_width half_height $half_height \
            slot [expr {2 * $half_width + 3.0}] nets $nets pitch $pitch length $length]
    }

    if {$kind eq "ladder"} {
        set w [field $first w]
        set owners [field $first owners]
        set pitch [expr {$w + 0.48}]
        set nets {}
        foreach owner $owners {
            if {$owner ne "dummy"} {lappend nets [field $owner drain] [field $owner source]}
        }
        set half_width [expr {([llength $owners] - 1) * $pitch / 2.0 + $w / 2.0}]
        set nets [distinct [concat $nets VSS]]
        set span [lindex [drop_offsets $nets] 1]
        return [dict create kind ladder name $first owners $owners w $w length $l pitch $pitch \
            half_width $half_width half_height [expr {$l / 2.0 + 2.2}] nets $nets \
            slot [expr {max(2 * $half_width + 3.0, $span + 1.5)}]]
    }

    # a long single device may be split into rows of equal arrays stacked in its slot
    set stack 1
    if {[lindex $entry 1] eq "rows"} {
        set stack [lindex $entry 2]
        set entry [list $first]
    }
    lassign [pattern $entry] owners diffs finger_w
    set count [expr {[llength $owners] / $stack}]
    if {$count * $stack != [llength $owners]} {
        error "$first: [llength $owners] fingers do not split into $stack rows"
    }
    set owners [lrange $owners 0 [expr {$count - 1}]]
    set diffs [lrange $diffs 0 $count]
    set pitch [expr {$l + 0.29}]
    set gates {}
    foreach owner $owners {
        if {$owner ne "dummy"} {lappend gates [field $owner gate]}
    }
    set gates [distinct $gates]
    set sd [distinct $diffs]
    set nets [distinct [concat $gates $sd]]
    set half_width [expr {$count * $pitch / 2.0 + 0.145}]
    set row_pitch [expr {$finger_w + 1.2 + $::stack_gap}]
    set half_height [expr {($stack * $row_pitch - $::stack_gap) / 2.0}]
    set span [lindex [drop_offsets $nets] 1]
    set slot [expr {max(2 * $half_width + 1.0, $span + 1.5)}]
    return [dict create kind $kind name $first owners $owners diffs $diffs w $finger_w l $l \
        pitch $pitch gates $gates sd $sd nets $nets half_width $half_width \
        half_height $half_height slot $slot stack $stack row_pitch $row_pitch \
        instance [string tolower $first]]
}

# a metal2 strap at height y over via1 contacts at xs, out to its net's drop, returning the
# end that the drop meets
proc strap {net xs y drop} {
    foreach x $xs {
        via1 $x $y
    }
    set all [concat $xs $drop]
    horizontal_wire metal2 [expr {[tcl::mathfunc::min {*}$all] - 0.3}] [expr {[tcl::mathfunc::max {*}$all] + 0.3}] $y 0.38
    via2 $drop $y
    return [list $net $drop $y]
}

# separate resistor segments joined in metal1 and metal2 as the ladder table says
proc draw_ladder {array x y drops} {
    set name [dict get $array name]
    set w [dict get $array w]
    set pitch [dict get $array pitch]
    set length [dict get $array length]
    set owners [dict get $array owners]
    set count [llength $owners]
    set generator sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set parameters [${generator}_defaults]
    dict set parameters l $length
    dict set parameters nx $count
    dict set parameters snake 0
    dict set parameters guard 0
    place_device $generator [string tolower $name] $parameters $x $y
    set x0 [expr {$x - ($count - 1) * $pitch / 2.0}]
    set bottom [expr {$y - ($length - 0.16) / 2.0 - 1.08}]
    set top [expr {2 * $y - $bottom}]

    # each unit's ends, as {net x side}
    set points {}
    set chain {}
    for {set i 0} {$i < $count} {incr i} {
        set owner [lindex $owners $i]
        set xi [expr {$x0 + $i * $pitch}]
        if {$owner eq "dummy"} {
            paint_box metal1 [expr {$xi - 0.2}] $bottom [expr {$xi + 0.2}] $top
            lappend points [list VSS $xi bottom]
            continue
        }
        if {[field $owner joins] eq "parallel"} {
            lappend points [list [field $owner drain] $xi top] [list [field $owner source] $xi bottom]
            continue
        }
        if {![dict exists $chain $owner]} {
            lappend points [list [field $owner drain] $xi top]
            dict set chain $owner [list $xi bottom]
            continue
        }
        lassign [dict get $chain $owner] xp side
        set yj [expr {$side eq "top" ? $top : $bottom}]
        paint_box metal1 $xp [expr {$yj - 0.25}] $xi [expr {$yj + 0.25}]
        dict set chain $owner [list $xi [expr {$side eq "top" ? "bottom" : "top"}]]
    }
    dict for {owner end} $chain {
        lappend points [list [field $owner source] {*}$end]
    }

    # at most two straps at each end, 0.5 um above and below the heads' centre
    set levels {}
    foreach point $points {
        lassign $point net xi side
        if {[dict exists $levels $net]} {
            if {[lindex [dict get $levels $net] 0] ne $side} {error "$name: $net at both ends"}
            continue
        }
        set taken [llength [lsearch -all -index 0 [dict values $levels] $side]]
        if {$taken > 1} {error "$name: more than two straps at the $side"}
        set yc [expr {$side eq "top" ? $top : $bottom}]
        dict set levels $net [list $side [expr {$yc + ($taken ? -0.5 : 0.5)}]]
    }
    set ends {}
    dict for {net level} $levels {
        set xs {}
        foreach point $points {
            if {[lindex $point 0] eq $net} {lappend xs [lindex $point 1]}
        }
        lappend ends [strap $net $xs [lindex $level 1] [dict get $drops $net]]
    }
    return $ends
}

# one array and its straps, returning {net x y} where each strap meets its drop
proc draw_array {array x y side} {
    set name [dict get $array name]
    set drops {}
    dict for {net offset} [lindex [drop_offsets [dict get $array nets]] 0] {
        dict set drops $net [expr {$x + $offset}]
    }
    set ends {}

    if {[dict get $array kind] eq "cap"} {
        set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
        dict set parameters w [field $name w]
        dict set parameters l [field $name l]
        set xc [expr {$x + $::capacitor_room / 2.0}]
        place_device sky130::sky130_fd_pr__cap_mim_m3_1 [string tolower $name] $parameters $xc $y
        set left [expr {$xc - [dict get $array plate]}]
        set bottom [expr {$y - [dict get $array half_height]}]

        # both plates leave on the left, their metal3 drops 1.34 um or more from the MIM (capm.11)
        set x_bottom [expr {$left - 1.7}]
        set y_bottom [expr {$bottom + 0.5}]
        paint_box metal3 [expr {$x_bottom - 0.2}] [expr {$y_bottom - 0.3}] [expr {$left + 0.5}] [expr {$y_bottom + 0.3}]
        set x_top [expr {$left - 2.8}]
        paint_box metal4 [expr {$x_top - 0.3}] [expr {$y - 0.5}] [expr {$left + 2.0}] [expr {$y + 0.5}]
        box values [internal [expr {$x_top - 0.16}]] [internal [expr {$y - 0.16}]] [internal [expr {$x_top + 0.16}]] [internal [expr {$y + 0.16}]]
        sky130::via3_draw
        return [list [list [field $name drain] $x_top $y] [list [field $name source] $x_bottom $y_bottom]]
    }

    if {[dict get $array kind] eq "res"} {
        set w [field $name w]
        set segments [field $name nf]
        set pitch [dict get $array pitch]
        set length [dict get $array length]
        set generator sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
        set parameters [${generator}_defaults]
        dict set parameters l $length
        dict set parameters nx $segments
        dict set parameters snake [expr {$segments > 1}]
        dict set parameters guard 0
        place_device $generator [string tolower $name] $parameters $x $y
        set x0 [expr {$x - ($segments - 1) * $pitch / 2.0}]
        set xl [expr {$x0 + ($segments - 1) * $pitch}]

        # a snake has bare contacts at its two ends, a single segment has its own metal1
        if {$segments > 1} {
            set y0 [expr {$y - $length / 2.0 + 1.08}]
            set yl [expr {$segments % 2 ? 2 * $y - $y0 : $y0}]
            foreach xc [list $x0 $xl] yc [list $y0 $yl] {
                box values [internal [expr {$xc - 0.085}]] [internal [expr {$yc - 0.9}]] [internal [expr {$xc + 0.085}]] [internal [expr {$yc + 0.9}]]
                sky130::mcon_draw vert
            }
        } else {
            set y0 [expr {$y - ($length - 0.16) / 2.0 - 1.08}]
            set yl [expr {2 * $y - $y0}]
        }

        # ends out to the drops, first to the left and last to the right
        set left [expr {$x0 - 1.0}]
        set right [expr {$xl + 1.0}]
        via1 $x0 $y0
        horizontal_wire metal2 [expr {$left - 0.3}] $x0 $y0 0.38
        via2 $left $y0
        via1 $xl $yl
        horizontal_wire metal2 $xl [expr {$right + 0.3}] $yl 0.38
        via2 $right $yl
        return [list [list [field $name drain] $left $y0] [list [field $name source] $right $yl]]
    }

    if {[dict get $array kind] eq "ladder"} {
        return [draw_ladder $array $x $y $drops]
    }

    set stack [dict get $array stack]
    if {$stack > 1} {
        for {set k 0} {$k < $stack} {incr k} {
            set yk [expr {$y + ($k - ($stack - 1) / 2.0) * [dict get $array row_pitch]}]
            set part [dict replace $array stack 1 instance [dict get $array instance]_$k]
            set ends [concat $ends [draw_array $part $x $yk $side]]
        }
        return $ends
    }

    set kind [dict get $array kind]
    set owners [dict get $array owners]
    set diffs [dict get $array diffs]
    set w [dict get $array w]
    set l [dict get $array l]
    set pitch [dict get $array pitch]
    set count [llength $owners]
    set parameters [sky130::sky130_fd_pr__${kind}_g5v0d10v5_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf $count
    dict set parameters guard 0
    place_device sky130::sky130_fd_pr__${kind}_g5v0d10v5 [dict get $array instance] $parameters $x $y

    set pad [expr {$w / 2.0 + ($kind eq "pfet" ? 0.32 : 0.275)}]
    set gates [dict get $array gates]
    set sd [dict get $array sd]
    set x0 [expr {$x - $count * $pitch / 2.0}]

    # gate straps, the first gate net on the contacts that face the channel and a second on
    # the far ones
    set near [expr {$side eq "top" ? $y + $pad : $y - $pad}]
    set far [expr {$side eq "top" ? $y - $pad : $y + $pad}]
    foreach gate $gates yg [list $near $far] {
        if {$gate eq ""} continue
        set xs {}
        for {set f 0} {$f < $count} {incr f} {
            set owner [lindex $owners $f]
            if {$owner ne "dummy" && [field $owner gate] eq $gate} {
                lappend xs [expr {$x0 + ($f + 0.5) * $pitch}]
            }
        }
        lappend ends [strap $gate $xs $yg [dict get $drops $gate]]
    }

    # dummy gates tied to the outer diffusion in metal1
    for {set f 0} {$f < $count} {incr f} {
        if {[lindex $owners $f] ne "dummy"} continue
        set xf [expr {$x0 + ($f + 0.5) * $pitch}]
        set xd [expr {$f == 0 ? $x0 : $x0 + $count * $pitch}]
        paint_box metal1 [expr {min($xd, $xf) - 0.115}] [expr {$y + $w / 2.0 - 0.3}] \
            [expr {max($xd, $xf) + 0.115}] [expr {$y + $pad + 0.115}]
    }

    # source and drain straps at their own heights inside the diffusion
    set gate_below [expr {[llength $gates] > 1 || $side eq "bottom"}]
    set gate_above [expr {[llength $gates] > 1 || $side eq "top"}]
    set low [expr {$y - $w / 2.0 + ($gate_below ? 0.26 : 0.19)}]
    set high [expr {$y + $w / 2.0 - ($gate_above ? 0.26 : 0.19)}]
    set levels [llength $sd]
    for {set k 0} {$k < $levels} {incr k} {
        set net [lindex $sd $k]
        set ys [expr {$levels == 1 ? ($low + $high) / 2.0 : $low + $k * ($high - $low) / ($levels - 1)}]
        set ys [expr {round($ys * 200.0) / 200.0}]
        set xs {}
        for {set j 0} {$j <= $count} {incr j} {
            if {[lindex $diffs $j] eq $net} {lappend xs [expr {$x0 + $j * $pitch}]}
        }
        lappend ends [strap $net $xs $ys [dict get $drops $net]]
    }
    return $ends
}

# place the rows
load yl_core
snap internal
box values 0 0 0 0

set row_top 0.0
set ends {}
set rings {}
set reach_top {}
set reach_bottom {}
set row_index 0
foreach row $rows {
    set side [expr {$row_index == 0 ? "top" : "bottom"}]
    set half 0.0
    foreach group $row {
        foreach entry [lrange $group 1 end] {
            set array [describe $entry]
            if {[dict get $array kind] ne "cap"} {
                set half [expr {max($half, [dict get $array half_height])}]
            }
        }
    }
    set y [expr {$row_top - $half - $ring_margin - 0.3}]

    set x 0.0
    foreach group $row {
        set net [lindex $group 0]
        set left $x
        set x [expr {$x + $ring_margin}]
        set group_ends {}
        foreach entry [lrange $group 1 end] {
            set array [describe $entry]
            set slot [dict get $array slot]
            set center [expr {round(($x + $slot / 2.0) * 200.0) / 200.0}]

            # every array lines up with the row's edge at the channel, so its drops are short, but
            # a capacitor taller than the row lines up with the far edge and reaches into the
            # channel, where no other track runs this far out
            set extra [expr {[dict get $array half_height] - $half}]
            set ya [expr {$side eq "top" ? $y - $extra : $y + $extra}]
            set ya [expr {round($ya * 200.0) / 200.0}]
            if {[dict get $array kind] eq "cap"} {
                set ya [expr {2 * $y - $ya}]
                lappend reach_$side [expr {$ya + ($side eq "top" ? 1 : -1) * [dict get $array half_height]}]
            }
            set group_ends [concat $group_ends [draw_array $array $center $ya $side]]
            set x [expr {$x + $slot}]
        }
        set x [expr {$x + $ring_margin}]
        set bottom [expr {$y - $half - $ring_margin}]
        set top [expr {$y + $half + $ring_margin}]

        # guard ring, tied to its net where that net's first drop crosses it
        if {$net ne "-"} {
            if {$net eq "VSS"} {
                guard_ring $left $bottom $x $top mvpsd mvpsc $side
            } else {
                guard_ring $left $bottom $x $top mvnsd mvnsc $side
                paint_box nwell [expr {$left - 0.475}] [expr {$bottom - 0.475}] [expr {$x + 0.475}] [expr {$top + 0.475}]
            }
            set yr [expr {$side eq "top" ? $top : $bottom}]
            foreach end $group_ends {
                lassign $end end_net xe
                if {$end_net eq $net} {
                    via1 $xe $yr
                    via2 $xe $yr
                    lappend group_ends [list $net $xe $yr]
                    break
                }
            }
        }
        foreach end $group_ends {
            lappend ends [list $row_index {*}$end]
        }
        set x [expr {$x + $group_gap}]
    }
    lappend rings [list $bottom $top [expr {$x - $group_gap}]]
    set row_top [expr {$bottom - 0.5 - $row_gap}]
    incr row_index
}

# one channel track for each net of a row, above the first row and below the last
set width [tcl::mathfunc::max {*}[lmap r $rings {lindex $r 2}]]
set channel_nets [list {} {}]
foreach end $ends {
    lassign $end row net
    set list [lindex $channel_nets $row]
    if {$net ni $list} {lset channel_nets $row [lappend list $net]}
}
# the nets that set the loop's phase margin and the sink's release take the tracks nearest
# their row, each with a spare track beside it, and the supply tracks come next to screen
# them from the rest
set track_y {}
set edges [list [expr {[lindex $rings 0 1] + $channel_gap}] [expr {[lindex $rings 1 0] - $channel_gap}]]
set depth {}
foreach row {0 1} direction {1 -1} {
    set nets [lindex $channel_nets $row]
    set order {}
    foreach net [concat $quiet_nets $supply_nets $nets] {
        if {$net in $nets && $net ni $order} {lappend order $net}
    }
    set k 0
    foreach net $order {
        dict set track_y $row $net [expr {[lindex $edges $row] + $direction * ($k + 0.5) * $track_pitch}]
        incr k [expr {$net in $quiet_nets ? 2 : 1}]
    }
    lappend depth [expr {[lindex $edges $row] + $direction * $k * $track_pitch}]
}
set block_top [tcl::mathfunc::max [lindex $depth 0] {*}$reach_top]
set block_bottom [tcl::mathfunc::min [lindex $depth 1] {*}$reach_bottom]

# metal3 drops from the straps to their tracks
set track_x {}
foreach end $ends {
    lassign $end row net xe ye
    set yt [dict get $track_y $row $net]
    vertical_wire metal3 $xe $ye $yt 0.4
    via2 $xe $yt
    dict lappend track_x "$row $net" $xe
}

# spines on the left join the tracks of a net in both channels
set spine 0
foreach net [lindex $channel_nets 0] {
    if {$net ni [lindex $channel_nets 1]} continue
    set xs [expr {-2.0 - $spine * $drop_pitch}]
    set y0 [dict get $track_y 0 $net]
    set y1 [dict get $track_y 1 $net]
    vertical_wire metal3 $xs $y0 $y1 0.4
    via2 $xs $y0
    via2 $xs $y1
    dict lappend track_x "0 $net" $xs
    dict lappend track_x "1 $net" $xs
    incr spine
}

foreach key [dict keys $track_x] {
    lassign $key row net
    set xs [dict get $track_x $key]
    horizontal_wire metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] \
        [dict get $track_y $row $net] 0.4
}

# port labels on the tracks
foreach port $ports {
    set row [expr {[dict exists $track_y 0 $port] ? 0 : 1}]
    set xs [dict get $track_x "$row $port"]
    set xp [tcl::mathfunc::min {*}$xs]
    set yp [dict get $track_y $row $port]
    box values [internal [expr {$xp - 0.2}]] [internal [expr {$yp - 0.15}]] [internal [expr {$xp + 0.2}]] [internal [expr {$yp + 0.15}]]
    label $port c metal2
}

select top cell
puts [format "yl_core: %.2f um by %.2f um" [expr {$width + 2.0 + $spine * $drop_pitch}] [expr {$block_top - $block_bottom}]]
save yl_core
writeall force
quit -noprompt
