# ============================================================================
# draw.tcl  Shared drawing primitives and column constants
# ============================================================================

# ----------------------------------------------------------------------------
# Column constants
# ----------------------------------------------------------------------------
# Every channel block spans x = 0 to column_width and carries its shared
# lines as metal3 across that width, in fixed slots above its bottom edge.
# A block draws only the slots it uses, and keeps its own metal3 at least
# 0.3 um above band_top.
set column_width 120.0
set band_slots   {vss vdd vref power_down reset_integrator zero sample}
set band_top     10.2

# slot                 centre  width
foreach {slot centre width} {
    vss                1.2     1.6
    vdd                3.4     1.6
    vref               5.1     0.6
    power_down         6.3     0.6
    reset_integrator   7.5     0.6
    zero               8.7     0.6
    sample             9.9     0.6
} {
    set band_y($slot)     $centre
    set band_width($slot) $width
}

# ----------------------------------------------------------------------------
# Units and shapes
# ----------------------------------------------------------------------------
# 200 internal units to the micron
proc u {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Straight wires given by their centre line
proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# ----------------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------------
proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1   $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.38
    square metal3 $x $y 0.40
    square via2   $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.40
    square metal4 $x $y 0.40
    square via3   $x $y 0.32
}

# Stack of vias between two metal levels, given as 1 to 4
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via$level $x $y
    }
}

# One cell of the kit's generator for model, named inst, placed with its
# origin at (x, y). An orientation such as h mirrors it left to right.
proc generate {model inst params x y {orientation {}}} {
    box 0 0 0 0
    magic::gencell sky130::$model $inst {*}$params
    set cell [instance list celldef $inst]
    select cell $inst
    delete
    box 0 0 0 0
    getcell $cell {*}$orientation child 0 0 parent [u $x] [u $y]
    select cell ${cell}_0
    identify $inst
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# One nf=1 generator cell centred at (x, y), diffusion vertical. The result
# is a dictionary of its terminals: the two source-drain strips (left and
# right, x only, running from bottom to top) and the gate pads above and
# below the diffusion (inner edge and centre x). Extra generator parameters
# may be given, such as viadrn (left strip) and viasrc (right strip).
proc device {inst model w l x y {extra {}}} {
    generate $model $inst [dict merge [sky130::${model}_defaults] \
                               [list w $w l $l nf 1 guard 0] $extra] $x $y

    set strip [expr {$l / 2.0 + 0.145}]
    set gap   [expr {[string match *pfet* $model] ? 0.205 : 0.16}]
    set top    [expr {$y + $w / 2.0}]
    set bottom [expr {$y - $w / 2.0}]
    set short  [expr {$l < 0.5}]

    # The generator's gate pads on a short device are under the metal1
    # area rule, so both are grown away from the diffusion.
    if {$short} {
        rect metal1 [expr {$x - 0.16}] [expr {$top + $gap}] \
                    [expr {$x + 0.16}] [expr {$top + $gap + 0.5}]
        rect metal1 [expr {$x - 0.16}] [expr {$bottom - $gap}] \
                    [expr {$x + 0.16}] [expr {$bottom - $gap - 0.5}]
    }

    return [dict create x $x y $y w $w l $l top $top bottom $bottom short $short \
                left [expr {$x - $strip}] right [expr {$x + $strip}] \
                pad_top [expr {$top + $gap}] pad_bottom [expr {$bottom - $gap}] \
                pad_half [expr {max($l / 2.0 - 0.02, 0.145)}]]
}

# A via1 on one end of a source-drain strip. Short devices step the via out
# by 0.3 um, because their two strips are too close for two vias side by
# side. Returns the via centre.
proc strip_via {device side end} {
    set x [dict get $device $side]
    set y [expr {$end eq "top" ? [dict get $device top] - 0.16 : [dict get $device bottom] + 0.16}]
    if {[dict get $device short]} {
        set step [expr {$side eq "left" ? -0.3 : 0.3}]
        rect metal1 $x [expr {$y - 0.16}] [expr {$x + $step}] [expr {$y + 0.16}]
        set x [expr {$x + $step}]
    }
    via1 $x $y
    return [list $x $y]
}

# A via1 on a gate pad, on metal1 grown away from the diffusion. Returns the
# via centre.
proc gate_via {device end} {
    set x [dict get $device x]
    if {$end eq "top"} {
        set edge [dict get $device pad_top]
        set y [expr {$edge + 0.4}]
        rect metal1 [expr {$x - 0.16}] $edge [expr {$x + 0.16}] [expr {$edge + 0.56}]
    } else {
        set edge [dict get $device pad_bottom]
        set y [expr {$edge - 0.4}]
        rect metal1 [expr {$x - 0.16}] $edge [expr {$x + 0.16}] [expr {$edge - 0.56}]
    }
    via1 $x $y
    return [list $x $y]
}

# Dummy gate tied to one of its strips on metal1, at either end
proc tie_gate {device side end} {
    set x     [dict get $device x]
    set strip [dict get $device $side]
    set reach [expr {$side eq "left" ? $strip - 0.115 : $strip + 0.115}]
    if {$end eq "top"} {
        set edge [dict get $device top]
        rect metal1 $x [expr {$edge - 0.3}] $reach [expr {[dict get $device pad_top] + 0.23}]
    } else {
        set edge [dict get $device bottom]
        rect metal1 $x [expr {$edge + 0.3}] $reach [expr {[dict get $device pad_bottom] - 0.23}]
    }
}

# ----------------------------------------------------------------------------
# Rows and strips
# ----------------------------------------------------------------------------
# A row of devices from the left diffusion edge x0, aligned on their tops or
# bottoms at yref. An entry "gap G" sets the next diffusion space.
proc device_row {array x0 yref align entries} {
    upvar 1 $array device
    set edge $x0
    set gap  0.0
    foreach entry $entries {
        if {[lindex $entry 0] eq "gap"} {
            set gap [lindex $entry 1]
            continue
        }
        lassign $entry inst model w l extra
        set half [expr {($l + 0.58) / 2.0}]
        set x [expr {$edge + $gap + $half}]
        set y [expr {$align eq "top" ? $yref - $w / 2.0 : $yref + $w / 2.0}]
        set device($inst) [device $inst $model $w $l $x $y $extra]
        set edge [expr {$x + $half}]
        set gap  1.0
    }
    return $edge
}

# Metal2 from a via point to y, ending on a via1 (down), a via2 (up) or none
proc strip_run {point y {end ""}} {
    lassign $point x y0
    vwire metal2 $x $y0 $y 0.32
    if {$end ne ""} { $end $x $y }
    return [list $x $y]
}

# Strip tied on metal1 to a bar at y, stepped out past the gate pad
proc strip_tie {device side end y} {
    set strip [dict get $device $side]
    set x [expr {$strip + ($side eq "left" ? -0.3 : 0.3)}]
    set edge [dict get $device $end]
    set inner [expr {$end eq "top" ? $edge - 0.32 : $edge + 0.32}]
    rect metal1 $strip $edge $x $inner
    rect metal1 [expr {$x - 0.16}] $inner [expr {$x + 0.16}] $y
}

# Metal1 jumper between the facing strips of two neighbours at one end
proc strip_jumper {left right end} {
    set x1 [expr {[dict get $left right] - 0.115}]
    set x2 [expr {[dict get $right left] + 0.115}]
    if {$end eq "top"} {
        set edge [expr {min([dict get $left top], [dict get $right top])}]
        rect metal1 $x1 [expr {$edge - 0.3}] $x2 $edge
    } else {
        set edge [expr {max([dict get $left bottom], [dict get $right bottom])}]
        rect metal1 $x1 $edge $x2 [expr {$edge + 0.3}]
    }
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Labels and ports, numbered in list order, from a list of net, layer, x and
# y. A pin on the bottom or top edge gets its box inside that edge, and any
# other pin a box centred on y.
proc label_ports {ports cell_top} {
    set index 1
    foreach {net layer x y} $ports {
        if {$y == 0} {
            set y1 0.0
            set y2 0.4
        } elseif {$y == $cell_top} {
            set y1 [expr {$y - 0.4}]
            set y2 $y
        } else {
            set y1 [expr {$y - 0.2}]
            set y2 [expr {$y + 0.2}]
        }
        box [u [expr {$x - 0.1}]] [u $y1] [u [expr {$x + 0.1}]] [u $y2]
        label $net c $layer
        port make $index
        incr index
    }
}

# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------
# Tap diffusion 0.6 um wide with its contacts, local interconnect and metal1
proc tap_bar {tap contact x1 y1 x2 y2} {
    rect $tap $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        set a [list [expr {$x1 + 0.3}] $y [expr {$x2 - 0.3}] $y]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        set a [list $x [expr {$y1 + 0.3}] $x [expr {$y2 - 0.3}]]
    }
    lassign $a a1 b1 a2 b2
    rect locali   [expr {$a1 - 0.2}]   [expr {$b1 - 0.2}]   [expr {$a2 + 0.2}]   [expr {$b2 + 0.2}]
    rect metal1   [expr {$a1 - 0.25}]  [expr {$b1 - 0.25}]  [expr {$a2 + 0.25}]  [expr {$b2 + 0.25}]
    rect $contact [expr {$a1 - 0.085}] [expr {$b1 - 0.085}] [expr {$a2 + 0.085}] [expr {$b2 + 0.085}]
    rect mcon     [expr {$a1 - 0.085}] [expr {$b1 - 0.085}] [expr {$a2 + 0.085}] [expr {$b2 + 0.085}]
}

# Ring of tap bars on the outline x1 y1 x2 y2, and the well around it if
# one is given
proc tap_ring {tap contact well x1 y1 x2 y2} {
    tap_bar $tap $contact $x1 $y1 $x2 [expr {$y1 + 0.6}]
    tap_bar $tap $contact $x1 [expr {$y2 - 0.6}] $x2 $y2
    tap_bar $tap $contact $x1 $y1 [expr {$x1 + 0.6}] $y2
    tap_bar $tap $contact [expr {$x2 - 0.6}] $y1 $x2 $y2
    if {$well ne ""} {
        rect $well [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    }
}

# Horizontal tap strip from x1 to x2 centred on y
proc tap_strip {tap contact x1 x2 y} {
    tap_bar $tap $contact $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

# ----------------------------------------------------------------------------
# Column lines
# ----------------------------------------------------------------------------
# One shared line of the band, metal3 across the whole column
proc band_line {net} {
    global column_width band_y band_width
    hwire metal3 0 $column_width $band_y($net) $band_width($net)
}
