# ============================================================================
# integrator.tcl  Drawn integrator core from the kit's device generators
# ============================================================================
# Run from build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     ../../layout/integrator.tcl

drc off
units internal
snap internal
load integrator

# ----------------------------------------------------------------------------
# Drawing helpers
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

# ----------------------------------------------------------------------------
# Layout grid
# ----------------------------------------------------------------------------
set device_gap   1.0    ;# diffusion to diffusion within a flavour
set flavour_gap  1.6    ;# across a threshold implant edge
set track_pitch  0.8
set track_width  0.4
set gate_track   1.8    ;# first gate track above the diffusion tops
set row_x0       6.0    ;# left edge of the first diffusion in every row
set ring_margin  1.2
set group_gap    3.0    ;# keeps the two n-wells and the p-tap apart
set spine_pitch  0.8
set tap_drop     2.4    ;# first source-drain track below the tallest diffusion

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# One nf=1 generator cell with its gate contact on top, placed with its
# diffusion top at ytop. Terminals are recorded as {net x y} for the gate
# tracks above and the drain-source tracks below.
proc device {row inst model w l x ytop left right gate} {
    global terminals
    set p [dict merge [sky130::${model}_defaults] [list w $w l $l nf 1 guard 0]]
    box 0 0 0 0
    magic::gencell sky130::$model $inst {*}$p
    set cell [instance list celldef $inst]
    select cell $inst
    delete
    set y0 [expr {$ytop - $w / 2.0}]
    getcell $cell child 0 0 parent [u $x] [u $y0]
    select cell ${cell}_0
    identify $inst

    set strip [expr {$l / 2.0 + 0.145}]
    set ybottom [expr {$ytop - $w}]
    # Short channels put the two strips 0.44 um apart, too close for two
    # drops, so their feet step out by 0.3 um.
    set jog [expr {$l < 0.5 ? 0.3 : 0.0}]
    foreach side {-1 1} net [list $left $right] {
        set xs [expr {$x + $side * $strip}]
        set xv [expr {$xs + $side * $jog}]
        set yv [expr {$ybottom + 0.16}]
        rect metal1 $xs $ybottom $xv [expr {$ybottom + 0.32}]
        via1 $xv $yv
        lappend terminals($row,lower) [list $net $xv $yv]
    }

    # The unused lower gate pad of a short device is under the metal1 area
    # rule, so it is grown downwards.
    if {$l < 0.5} {
        set gap [expr {[string match *pfet* $model] ? 0.205 : 0.16}]
        rect metal1 [expr {$x - 0.16}] [expr {$ybottom - $gap - 0.5}] [expr {$x + 0.16}] [expr {$ybottom - $gap - 0.1}]
    }

    if {$gate eq "tie"} {
        # dummy gate tied to its right-hand strip
        set ypad [expr {$ytop + ([string match *pfet* $model] ? 0.435 : 0.39)}]
        rect metal1 $x [expr {$ytop - 0.3}] [expr {$x + $strip + 0.115}] $ypad
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$ytop + 0.25}] [expr {$x + 0.16}] [expr {$ytop + 1.06}]
        via1 $x [expr {$ytop + 0.9}]
        lappend terminals($row,upper) [list $gate $x [expr {$ytop + 0.9}]]
    }
    return [expr {$x + $l / 2.0 + 0.29}]
}

# A row of devices, left to right. An entry "gap G" widens the next space.
proc row {name ytop entries} {
    global device_gap row_x0 row_right row_width
    set edge [expr {$row_x0 - $device_gap}]
    set gap $device_gap
    set widest 0.0
    foreach entry $entries {
        if {[lindex $entry 0] eq "gap"} {
            set gap [lindex $entry 1]
            continue
        }
        lassign $entry inst model w l left right gate
        set x [expr {$edge + $gap + $l / 2.0 + 0.29}]
        set edge [device $name $inst $model $w $l $x $ytop $left $right $gate]
        set gap $device_gap
        set widest [expr {max($widest, $w)}]
    }
    set row_right($name) $edge
    set row_width($name) $widest
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
# Gates drop on metal2 to metal3 tracks above their row, and sources and
# drains to tracks below it. Nets that leave a row run on to a metal2 spine
# on the left, where most ports are labelled.
proc tracks {row side ytop nets} {
    global terminals track_pitch gate_track row_width track_y track_span tap_drop
    set k 0
    foreach net $nets {
        if {$side eq "upper"} {
            set y [expr {$ytop + $gate_track + $k * $track_pitch}]
        } else {
            set y [expr {$ytop - $row_width($row) - $tap_drop - $k * $track_pitch}]
        }
        set track_y($row,$side,$net) $y
        set track_span($row,$side,$net) {}
        incr k
    }
    foreach terminal $terminals($row,$side) {
        lassign $terminal net x yv
        if {![info exists track_y($row,$side,$net)]} {
            error "net $net of row $row has no $side track"
        }
        set y $track_y($row,$side,$net)
        rect metal2 [expr {$x - 0.16}] $yv [expr {$x + 0.16}] $y
        via2 $x $y
        lappend track_span($row,$side,$net) $x
    }
    return [expr {$side eq "upper" ? $ytop + $gate_track + ($k - 1) * $track_pitch
                                   : $ytop - $row_width($row) - $tap_drop - ($k - 1) * $track_pitch}]
}

# ----------------------------------------------------------------------------
# Tap rings
# ----------------------------------------------------------------------------
proc ring {tap contact x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] \
                            $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 0.6}] $y2 \
                            [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect $tap $a $b $c $d
    }
    set inset 0.3
    foreach {a b c d} [list [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y1 + $inset}] \
                            [expr {$x1 + $inset}] [expr {$y2 - $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}] \
                            [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x1 + $inset}] [expr {$y2 - $inset}] \
                            [expr {$x2 - $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]] {
        rect locali  [expr {$a - 0.2}]   [expr {$b - 0.2}]   [expr {$c + 0.2}]   [expr {$d + 0.2}]
        rect metal1  [expr {$a - 0.25}]  [expr {$b - 0.25}]  [expr {$c + 0.25}]  [expr {$d + 0.25}]
        rect $contact [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect mcon    [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
set lvt sky130_fd_pr__pfet_01v8_lvt
set svt sky130_fd_pr__pfet_01v8
set hvt sky130_fd_pr__pfet_01v8_hvt
set nfet sky130_fd_pr__nfet_01v8

# PMOS bias, mirror and cascodes, power-down pull-ups and reset drivers, all
# in the vdd well. Mirror and cascode halves are interdigitated ABBA.
set rows(p) [list \
    [list xpb     $lvt 2    2    vdd    ibias   ibias] \
    [list xpt     $lvt 10   2    vdd    tail    ibias] \
    [list xpbn    $lvt 1    2    vdd    vbn     ibias] \
    [list xpcn    $lvt 0.5  2    vdd    vcn     ibias] \
    [list xpcb    $lvt 0.42 4    vdd    vcp     vcp] \
    [list xp3a    $lvt 8    2    vdd    top1    mirror] \
    [list xp4a    $lvt 8    2    vdd    top2    mirror] \
    [list xp4b    $lvt 8    2    vdd    top2    mirror] \
    [list xp3b    $lvt 8    2    vdd    top1    mirror] \
    [list xpc3a   $lvt 8    2    top1   mirror  vcp] \
    [list xpc4a   $lvt 8    2    top2   vint    vcp] \
    [list xpc4b   $lvt 8    2    top2   vint    vcp] \
    [list xpc3b   $lvt 8    2    top1   mirror  vcp] \
    [list gap $flavour_gap] \
    [list xsb     $svt 0.42 0.15 vdd    ibias   pdb] \
    [list xscp    $svt 0.42 0.15 vdd    vcp     pdb] \
    [list xsm     $svt 0.42 0.15 vdd    mirror  pdb] \
    [list gap $flavour_gap] \
    [list xinp    $hvt 0.84 0.15 vdd    pdb     power_down] \
    [list xiap    $hvt 0.84 0.15 vdd    reset_n reset_integrator] \
    [list xibp    $hvt 0.84 0.15 vdd    reset   reset_n] \
    [list xicp    $hvt 0.84 0.15 vdd    reset_b reset]]
set upper(p) {ibias vcp mirror pdb power_down reset_integrator reset_n reset}
set lower(p) {vdd ibias tail vbn vcn vcp top1 top2 mirror vint pdb reset_n reset reset_b}

# Input pair, four 12.5 um units a side in ABBA over BAAB, dummies at the
# row ends, in its own well on the tail
set pair_a  [list $lvt 12.5 1 tail fold1 vref]
set pair_b  [list $lvt 12.5 1 tail fold2 in_sense]
set pair_d  [list $lvt 12.5 1 tail tail  tie]
set rows(q1) [list [list xd1 {*}$pair_d] [list xa1 {*}$pair_a] [list xb1 {*}$pair_b] \
                   [list xb2 {*}$pair_b] [list xa2 {*}$pair_a] [list xd2 {*}$pair_d]]
set rows(q2) [list [list xd3 {*}$pair_d] [list xb3 {*}$pair_b] [list xa3 {*}$pair_a] \
                   [list xa4 {*}$pair_a] [list xb4 {*}$pair_b] [list xd4 {*}$pair_d]]
set upper(q1) {vref in_sense}
set lower(q1) {tail fold1 fold2}
set upper(q2) {vref in_sense}
set lower(q2) {tail fold1 fold2}

# NMOS bias, folding sinks (ABBAABBA), cascodes, power-down pull-downs,
# reset drivers, and at the right end the clamp, dummy and reset switch
# beside Cint
set rows(n) [list \
    [list xnb     $nfet 6    4    vss    vbn     vbn] \
    [list xncp    $nfet 3    4    vss    vcp     vbn] \
    [list xncb    $nfet 0.42 8    vss    vcn     vcn] \
    [list xn1a    $nfet 10.5 4    vss    fold1   vbn] \
    [list xn2a    $nfet 10.5 4    vss    fold2   vbn] \
    [list xn2b    $nfet 10.5 4    vss    fold2   vbn] \
    [list xn1b    $nfet 10.5 4    vss    fold1   vbn] \
    [list xn1c    $nfet 10.5 4    vss    fold1   vbn] \
    [list xn2c    $nfet 10.5 4    vss    fold2   vbn] \
    [list xn2d    $nfet 10.5 4    vss    fold2   vbn] \
    [list xn1d    $nfet 10.5 4    vss    fold1   vbn] \
    [list xnc1    $nfet 8    2    fold1  mirror  vcn] \
    [list xnc2    $nfet 8    2    fold2  vint    vcn] \
    [list xsbn    $nfet 0.42 0.15 vss    vbn     power_down] \
    [list xscn    $nfet 0.42 0.15 vss    vcn     power_down] \
    [list xinn    $nfet 0.42 0.15 vss    pdb     power_down] \
    [list xian    $nfet 0.42 0.15 vss    reset_n reset_integrator] \
    [list xibn    $nfet 0.42 0.15 vss    reset   reset_n] \
    [list xicn    $nfet 0.42 0.15 vss    reset_b reset] \
    [list xmc     $nfet 0.42 0.15 vref   in      power_down] \
    [list xmrd    $nfet 1    0.15 in     in      reset_b] \
    [list xmr     $nfet 2    0.15 in     vint    reset]]
set upper(n) {vbn vcn power_down reset_integrator reset_n reset reset_b}
set lower(n) {vss vbn vcn vcp fold1 fold2 mirror vint pdb reset_n reset reset_b vref in}

# ----------------------------------------------------------------------------
# Groups, top to bottom
# ----------------------------------------------------------------------------
set groups {{p vdd nsd nsc nwell} {q1 q2 tail nsd nsc nwell} {n vss psd psc {}}}
set cursor 0.0
set ring_right 0.0
foreach group $groups {
    set names [lrange $group 0 end-4]
    lassign [lrange $group end-3 end] tie tap contact well
    set group_top $cursor
    set cursor [expr {$cursor - 1.6}]
    foreach name $names {
        set ytop [expr {$cursor - $gate_track - ([llength $upper($name)] - 1) * $track_pitch}]
        set terminals($name,upper) {}
        set terminals($name,lower) {}
        row $name $ytop $rows($name)
        set row_top($name) $ytop
        tracks $name upper $ytop $upper($name)
        set cursor [expr {[tracks $name lower $ytop $lower($name)] - $track_pitch}]
    }
    set group_bottom [expr {$cursor + $track_pitch - 1.6}]
    set right 0.0
    foreach name $names { set right [expr {max($right, $row_right($name))}] }
    set box_group($names) [list [expr {$row_x0 - 2.0}] $group_bottom [expr {$right + 2.0}] $group_top $tie $tap $contact $well]
    set cursor [expr {$group_bottom - $group_gap}]
}

# ----------------------------------------------------------------------------
# Spine and tracks
# ----------------------------------------------------------------------------
# in stays off the spine and short, because every femtofarad it couples to
# vint adds to Cint.
set spine_nets {vdd vss in_sense vint vref ibias power_down reset_integrator
                tail vbn vcn vcp mirror fold1 fold2 pdb reset_n reset reset_b}
set k 0
foreach net $spine_nets {
    set spine_x($net) [expr {$row_x0 - 3.4 - $k * $spine_pitch}]
    set spine_y($net) {}
    incr k
}

foreach key [array names track_y] {
    lassign [split $key ,] name side net
    set y $track_y($key)
    set xs $track_span($key)
    if {[llength $xs] == 0} { error "track $key has no terminal" }
    set xmax [tcl::mathfunc::max {*}$xs]
    if {[info exists spine_x($net)]} {
        set xmin $spine_x($net)
        via2 $xmin $y
        lappend spine_y($net) $y
    } else {
        set xmin [tcl::mathfunc::min {*}$xs]
    }
    set track_end($key) $xmax
    rect metal3 [expr {$xmin - 0.2}] [expr {$y - 0.2}] [expr {$xmax + 0.2}] [expr {$y + 0.2}]
}

foreach net $spine_nets {
    if {[llength $spine_y($net)] == 0} { error "spine $net has no track" }
    set x $spine_x($net)
    set top [expr {[tcl::mathfunc::max {*}$spine_y($net)] + 1.0}]
    set bottom [tcl::mathfunc::min {*}$spine_y($net)]
    rect metal2 [expr {$x - 0.16}] [expr {$bottom - 0.19}] [expr {$x + 0.16}] $top
    set spine_top($net) $top
}

# ----------------------------------------------------------------------------
# Tap rings, wells and ring ties
# ----------------------------------------------------------------------------
foreach names [array names box_group] {
    lassign $box_group($names) x1 y1 x2 y2 tie tap contact well
    ring $tap $contact $x1 $y1 $x2 $y2
    if {$well ne ""} {
        rect $well [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    }
    # A tap strip under each row keeps every diffusion within the 15 um
    # latch-up distance of a tap.
    foreach name $names {
        set y [expr {$row_top($name) - $row_width($name) - 1.3}]
        rect $tap $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
        rect locali $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
        rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    }
    foreach name $names {
        foreach side {upper lower} {
            if {[info exists track_y($name,$side,$tie)]} {
                set y $track_y($name,$side,$tie)
                via1 [expr {$x1 + 0.3}] $y
                via2 [expr {$x1 + 0.3}] $y
            }
        }
    }
    set ring_right_edge($names) $x2
}

# ----------------------------------------------------------------------------
# Integrating capacitor
# ----------------------------------------------------------------------------
# Cint sits above the right end of the NMOS row, beside the reset switch,
# in the room the narrow pair group leaves. vint and in rise from their
# tracks on metal2 just outside the NMOS ring. vint enters the metal3 bottom
# plate, and in reaches the metal4 strap of the top plate through one via3
# well clear of the plate.
lassign $box_group(n) n_x1 n_y1 n_x2 n_y2
set y_in   $track_y(n,lower,in)
set y_vint $track_y(n,lower,vint)

# The top plate is contacted along one 0.22 um strip at its right edge,
# because Magic counts metal4 over the bottom plate as extra capacitance
# between in and vint on top of the device's own.
set p [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 22.21 l 22.21 ccov -1 bconnect 0}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcint {*}$p
set cell [instance list celldef xcint]
select cell xcint
delete
getcell $cell child 0 0 parent 0 0
select cell ${cell}_0
lassign [box values] bx1 by1 bx2 by2
delete
set mim_x [expr {$n_x2 - $bx2 / 200.0}]
set mim_y [expr {$n_y2 + $group_gap - $by1 / 200.0}]
getcell $cell child 0 0 parent [u $mim_x] [u $mim_y]
select cell ${cell}_0
identify xcint
set mim_right  [expr {$mim_x + $bx2 / 200.0}]
set mim_bottom [expr {$mim_y + $by1 / 200.0}]
set mim_top    [expr {$mim_y + $by2 / 200.0}]

set x_vint [expr {$n_x2 + 1.5}]
set y_stub [expr {$mim_bottom + 2.0}]
rect metal3 $track_end(n,lower,vint) [expr {$y_vint - 0.2}] $x_vint [expr {$y_vint + 0.2}]
via2 $x_vint $y_vint
rect metal2 [expr {$x_vint - 0.16}] $y_vint [expr {$x_vint + 0.16}] $y_stub
via2 $x_vint $y_stub
rect metal3 [expr {$mim_right - 1.0}] [expr {$y_stub - 0.2}] $x_vint [expr {$y_stub + 0.2}]

# The generator leaves the bottom plate's own metal4 strip along the right
# edge, so in comes over the top edge to the contact strip, which lies
# 2.02 um inside the plate.
set x_in      [expr {$n_x2 + 3.5}]
set x_contact [expr {$mim_right - 2.02}]
set y_route   [expr {$mim_top + 1.5}]
rect metal3 $track_end(n,lower,in) [expr {$y_in - 0.2}] $x_in [expr {$y_in + 0.2}]
via2 $x_in $y_in
rect metal2 [expr {$x_in - 0.16}] $y_in [expr {$x_in + 0.16}] $y_route
via2 $x_in $y_route
via3 $x_in $y_route
rect metal3 [expr {$x_in - 0.35}] [expr {$y_route - 0.2}] [expr {$x_in + 0.35}] [expr {$y_route + 0.2}]
rect metal4 [expr {$x_contact - 0.2}] [expr {$y_route - 0.2}] $x_in [expr {$y_route + 0.2}]
rect metal4 [expr {$x_contact - 0.2}] [expr {$mim_top - 1.0}] [expr {$x_contact + 0.2}] $y_route

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set ports {vdd vss in in_sense vint vref ibias power_down reset_integrator}
set spine_x(in)   $x_in
set spine_top(in) [expr {$y_route - 0.5}]
set index 1
foreach net $ports {
    set x $spine_x($net)
    set y $spine_top($net)
    box [u [expr {$x - 0.16}]] [u [expr {$y - 0.4}]] [u [expr {$x + 0.16}]] [u $y]
    label $net c metal2
    port make $index
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
gds write integrator.gds
quit -noprompt
