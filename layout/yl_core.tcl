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
    XM20 nfet  120  1    12 VB    VB    VSS
    XM21 nfet  10   1    1  GATE  VO    sd
    XM22 nfet  40   0.5  4  sl    nlim  VSS
    XM23 pfet  5    4    1  nlim  pc    VIN
    XM24 nfet  1    4    1  nlim  nlim  VSS
    XM25 pfet  10   2    1  dtail pc    VIN
    XM26 pfet  60   12   4  d1    DET   dtail
    XM27 pfet  60   12   4  o1    VREF  dtail
    XM28 nfet  20   20   2  d1    d1    VSS
    XM29 nfet  20   20   2  o1    d1    VSS
    XM30 nfet  40   20   4  o2    o1    VSS
    XM31 pfet  10   2    1  o2    pc    VIN
    XM32 pfet  2    0.5  1  DISCH o2    VIN
    XM33 nfet  1    0.5  1  DISCH o2    VSS
}

# resistors: name, W, L, segments, first end, last end
set resistors {
    XR1  0.35  700  35  VO  VB
    XR2  1.41  1    1   sl  sd
}

# floorplan rows from the top, each a list of guard-ring groups {ring net, arrays}
# an array is one device, or a matched pair with its pattern
# the OTA output VO stays inside the lower row, because every 10 fF on it costs about
# 2.5 degrees of phase margin at 50 mA
set rows {
    {
        {VIN  XM3 XM4 XM19 XM23 XM25 XM31 XM32 XM8 XM6}
        {tail {XM9 XM10 centroid}}
        {dtail {XM26 XM27 centroid}}
        {VSS {XM28 XM29 interdigitated}}
    }
    {
        {VIN XM15 XM16 XM17 XM18}
        {VSS XM14 XM21 XR1 XM13 XM20 XM5 XM7 XM2 XM1 XM22 XM24 XR2 XM30 XM33}
        {VSS {XM11 XM12 interdigitated}}
    }
}

set ports {VIN VSS VREF FB DET IBC GATE DISCH}

# spacings in um
set drop_pitch 1.0
set track_pitch 1.0
set ring_margin 1.2
set group_gap 4.0
set row_gap 4.0
set channel_gap 1.5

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

# array geometry and nets
proc describe {entry} {
    set first [lindex $entry 0]
    set kind [field $first kind]
    set l [field $first l]
    if {$kind eq "res"} {
        set w [field $first w]
        set segments [field $first nf]
        set pitch [expr {$w + 0.48}]
        set half_width [expr {($segments - 1) * $pitch / 2.0 + $w / 2.0}]
        set half_height [expr {[field $first l] / $segments / 2.0 + 2.2}]
        set nets [list [field $first drain] [field $first source]]
        return [dict create kind res name $first half_width $half_width half_height $half_height \
            slot [expr {2 * $half_width + 3.0}] nets $nets pitch $pitch]
    }

    lassign [pattern $entry] owners diffs finger_w
    set count [llength $owners]
    set pitch [expr {$l + 0.29}]
    set gates {}
    foreach owner $owners {
        if {$owner ne "dummy"} {lappend gates [field $owner gate]}
    }
    set gates [distinct $gates]
    set sd [distinct $diffs]
    set nets [distinct [concat $gates $sd]]
    set half_width [expr {$count * $pitch / 2.0 + 0.145}]
    set half_height [expr {$finger_w / 2.0 + 0.6}]
    set slot [expr {max(2 * $half_width + 1.0, [llength $nets] * $::drop_pitch + 0.5)}]
    return [dict create kind $kind name $first owners $owners diffs $diffs w $finger_w l $l \
        pitch $pitch gates $gates sd $sd nets $nets half_width $half_width \
        half_height $half_height slot $slot]
}

# one array and its straps, returning {net x y} where each strap meets its drop
proc draw_array {array x y side} {
    set name [dict get $array name]
    set nets [dict get $array nets]
    set count [llength $nets]
    set drops {}
    for {set k 0} {$k < $count} {incr k} {
        dict set drops [lindex $nets $k] [expr {$x + ($k - ($count - 1) / 2.0) * $::drop_pitch}]
    }
    set ends {}

    if {[dict get $array kind] eq "res"} {
        set w [field $name w]
        set l [field $name l]
        set segments [field $name nf]
        set pitch [dict get $array pitch]
        set length [expr {$l / $segments}]
        set parameters [sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]_defaults]
        dict set parameters l $length
        dict set parameters nx $segments
        dict set parameters guard 0
        place_device sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] [string tolower $name] $parameters $x $y
        set pad [expr {($length - 0.16) / 2.0 + 1.08}]
        set x0 [expr {$x - ($segments - 1) * $pitch / 2.0}]

        # series joins, alternately at the top and the bottom
        for {set k 0} {$k < $segments - 1} {incr k} {
            set yj [expr {$k % 2 ? $y - $pad : $y + $pad}]
            set xa [expr {$x0 + $k * $pitch}]
            paint_box metal1 [expr {$xa - 0.125}] [expr {$yj - 0.3}] [expr {$xa + $pitch + 0.125}] [expr {$yj + 0.3}]
        }

        # ends out to the drops, first to the left and last to the right
        set xl [expr {$x0 + ($segments - 1) * $pitch}]
        set yl [expr {$segments % 2 ? $y + $pad : $y - $pad}]
        set left [expr {$x0 - 1.0}]
        set right [expr {$xl + 1.0}]
        via1 $x0 [expr {$y - $pad}]
        horizontal_wire metal2 [expr {$left - 0.3}] $x0 [expr {$y - $pad}] 0.38
        via2 $left [expr {$y - $pad}]
        via1 $xl $yl
        horizontal_wire metal2 $xl [expr {$right + 0.3}] $yl 0.38
        via2 $right $yl
        return [list [list [field $name drain] $left [expr {$y - $pad}]] [list [field $name source] $right $yl]]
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
    place_device sky130::sky130_fd_pr__${kind}_g5v0d10v5 [string tolower $name] $parameters $x $y

    set pad [expr {$w / 2.0 + ($kind eq "pfet" ? 0.32 : 0.275)}]
    set gates [dict get $array gates]
    set sd [dict get $array sd]
    set x0 [expr {$x - $count * $pitch / 2.0}]

    # gate straps, the first gate net on the top contacts and a second on the bottom ones
    foreach gate $gates yg [list [expr {$y + $pad}] [expr {$y - $pad}]] {
        if {$gate eq ""} continue
        set xs [list [dict get $drops $gate]]
        for {set f 0} {$f < $count} {incr f} {
            set owner [lindex $owners $f]
            if {$owner ne "dummy" && [field $owner gate] eq $gate} {
                set xf [expr {$x0 + ($f + 0.5) * $pitch}]
                via1 $xf $yg
                lappend xs $xf
            }
        }
        horizontal_wire metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $yg 0.38
        via2 [dict get $drops $gate] $yg
        lappend ends [list $gate [dict get $drops $gate] $yg]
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
    set low [expr {$y - $w / 2.0 + ([llength $gates] > 1 ? 0.26 : 0.19)}]
    set high [expr {$y + $w / 2.0 - 0.26}]
    set levels [llength $sd]
    for {set k 0} {$k < $levels} {incr k} {
        set net [lindex $sd $k]
        set ys [expr {$levels == 1 ? ($low + $high) / 2.0 : $low + $k * ($high - $low) / ($levels - 1)}]
        set ys [expr {round($ys * 200.0) / 200.0}]
        set xs [list [dict get $drops $net]]
        for {set j 0} {$j <= $count} {incr j} {
            if {[lindex $diffs $j] eq $net} {
                set xj [expr {$x0 + $j * $pitch}]
                via1 $xj $ys
                lappend xs $xj
            }
        }
        horizontal_wire metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $ys 0.38
        via2 [dict get $drops $net] $ys
        lappend ends [list $net [dict get $drops $net] $ys]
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
set row_index 0
foreach row $rows {
    set side [expr {$row_index == 0 ? "top" : "bottom"}]
    set half 0.0
    foreach group $row {
        foreach entry [lrange $group 1 end] {
            set array [describe $entry]
            set half [expr {max($half, [dict get $array half_height])}]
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
            set group_ends [concat $group_ends [draw_array $array $center $y $side]]
            set x [expr {$x + $slot}]
        }
        set x [expr {$x + $ring_margin}]
        set bottom [expr {$y - $half - $ring_margin}]
        set top [expr {$y + $half + $ring_margin}]

        # guard ring, tied to its net where that net's first drop crosses it
        set kind [expr {$net eq "VSS" ? "n" : "p"}]
        if {$kind eq "p"} {
            guard_ring $left $bottom $x $top mvnsd mvnsc $side
            paint_box nwell [expr {$left - 0.475}] [expr {$bottom - 0.475}] [expr {$x + 0.475}] [expr {$top + 0.475}]
        } else {
            guard_ring $left $bottom $x $top mvpsd mvpsc $side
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
set track_y {}
set edge [expr {[lindex $rings 0 1] + $channel_gap}]
set k 0
foreach net [lindex $channel_nets 0] {
    dict set track_y 0 $net [expr {$edge + ($k + 0.5) * $track_pitch}]
    incr k
}
set block_top [expr {$edge + $k * $track_pitch}]
set edge [expr {[lindex $rings 1 0] - $channel_gap}]
set k 0
foreach net [lindex $channel_nets 1] {
    dict set track_y 1 $net [expr {$edge - ($k + 0.5) * $track_pitch}]
    incr k
}
set block_bottom [expr {$edge - $k * $track_pitch}]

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
