# ============================================================================
# bias.tcl  Drawn beta-multiplier bias from the kit's generators
# ============================================================================
# Run from build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     ../../layout/bias.tcl

drc off
units internal
snap internal
load bias
source [file join [file dirname [info script]] draw.tcl]

set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set svt  sky130_fd_pr__pfet_01v8
set lvt  sky130_fd_pr__pfet_01v8_lvt
set hvt  sky130_fd_pr__pfet_01v8_hvt

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The resistor bank lies along the bottom, turned on its side, with the NMOS
# row above it in the same p-tap ring and the PMOS row at the top in its own
# n-tap ring. Every net between the rows runs on a metal3 track in the
# channel between the two rings, and each device terminal rises or drops to
# its track on metal2.
set ring_x       0.4
set p_ring_top   15.2
set n_ring       {21.2 27.2}
set y_tap        10.02    ;# p-tap strip between the resistor and the NMOS row
set y_deg        10.95
set y_nmos       11.6     ;# row bottoms
set y_pmos       23.2
set y_pull_top   24.95    ;# upper device of the kick pull-up
set x_nmos       4.0      ;# row left diffusion edges
set x_pmos       3.2

# The PMOS row starts 0.8 um left of the NMOS row, which keeps every riser
# from one row at least 0.6 um from those of the other where both cross
# the channel.

# net         track
set tracks {
    ibias_int     15.8
    ibias_readout 16.6
    pbias         17.4
    nbias         18.2
    kick          19.0
    power_down_b  19.8
    power_down    20.6
}

# resistor generator geometry along a segment, from the cell centre
set res_pitch       1.17
set res_half_length 38.78
set res_half_width  3.56
set res_pad         {36.445 38.55}
set res_gap         1.2      ;# resistor layers to the ring

lassign $n_ring n_bottom n_top
set y_top_n [expr {$n_top - 0.3}]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
# A via1 stepped 0.3 um out from one end of a source-drain strip, clear of
# the gate via at the same end. Returns the via centre.
proc bias_via {device side end} {
    set x [dict get $device $side]
    set y [expr {$end eq "top" ? [dict get $device top] - 0.16 : [dict get $device bottom] + 0.16}]
    set step [expr {$side eq "left" ? -0.3 : 0.3}]
    rect metal1 $x [expr {$y - 0.16}] [expr {$x + $step}] [expr {$y + 0.16}]
    via1 [expr {$x + $step}] $y
    return [list [expr {$x + $step}] $y]
}

# Metal1 bar over the gate pads on one side of a set of devices. Returns
# its centre line.
proc bias_bar {devices end} {
    set first [lindex $devices 0]
    set last  [lindex $devices end]
    set edge  [dict get $first pad_$end]
    set outer [expr {$end eq "top" ? $edge + 0.34 : $edge - 0.34}]
    rect metal1 [expr {[dict get $first x] - [dict get $first pad_half]}] $edge \
                [expr {[dict get $last x] + [dict get $last pad_half]}] $outer
    return [expr {($edge + $outer) / 2.0}]
}

# Unmatched devices of a row: the gate and the signal strips on vias at the
# inner end, toward the channel, and strips on the rail tied at the outer end
proc bias_others {entries inner rail bar} {
    upvar 1 device device pins pins
    set outer [expr {$inner eq "top" ? "bottom" : "top"}]
    foreach entry $entries {
        lassign $entry inst model w l left gate right
        set d $device($inst)
        dict lappend pins $gate [gate_via $d $inner]
        foreach side {left right} net [list $left $right] {
            if {$net eq $rail} {
                strip_tie $d $side $outer $bar
            } else {
                dict lappend pins $net [bias_via $d $side $inner]
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Degeneration resistor
# ----------------------------------------------------------------------------
# Six generator segments, of which the outer two are dummies with both ends
# on vss. The four inner ones are joined in series at alternate ends, from
# deg at the left end of the lowest to vss through the upper dummy.
set x_res [expr {$ring_x + 0.6 + $res_gap + $res_half_length}]
set y_res [expr {0.6 + $res_gap + $res_half_width}]
set p [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] \
           {w 0.69 l 73 nx 6 guard 0}]
generate sky130_fd_pr__res_high_po_0p69 xr $p $x_res $y_res 90

for {set k 0} {$k < 6} {incr k} {
    set y_segment($k) [expr {$y_res + ($k - 2.5) * $res_pitch}]
}
lassign $res_pad pad_inner pad_outer
set x_end(left)  [expr {$x_res - $pad_outer}]
set x_end(right) [expr {$x_res + $pad_outer}]

# each segment joined to the next at one end, the last onto the dummy
foreach {k end} {1 right 2 left 3 right 4 left} {
    set x $x_end($end)
    set x_in [expr {$end eq "left" ? $x + 0.4 : $x - 0.4}]
    rect metal1 $x [expr {$y_segment($k) - 0.295}] $x_in [expr {$y_segment([expr {$k + 1}]) + 0.295}]
}

# dummies to the ring below and the tap strip above
set tie_offset [expr {($pad_inner + $pad_outer) / 2.0 + 0.4}]
foreach {k y} [list 0 0.3 5 $y_tap] {
    foreach side {-1 1} {
        set x [expr {$x_res + $side * $tie_offset}]
        rect metal1 [expr {$x - 0.5}] $y_segment($k) [expr {$x + 0.5}] $y
    }
}

# deg leaves the first segment for its track under the NMOS row
set x_deg [expr {$x_res - $tie_offset}]
via1 $x_deg $y_segment(1)
vwire metal2 $x_deg $y_segment(1) $y_deg 0.32
via2 $x_deg $y_deg
set deg_x [list $x_deg]

# ----------------------------------------------------------------------------
# NMOS row
# ----------------------------------------------------------------------------
# The sinks and the K pair interdigitated about XM1, so that every pair of
# like devices shares XM1's centre, with a dummy at each end. Strips are
# tagged with their nets: vss and deg drop below the row, the gate net
# ties to the gate bar, and the rest rise to the channel.
#      inst   model  left            right
set n_matched [list \
    [list xdn1  $nfet  vss             vss] \
    [list xoi1  $nfet  ibias_int       vss] \
    [list xor1  $nfet  ibias_readout   vss] \
    [list xm2a  $nlvt  pbias           deg] \
    [list xm1   $nfet  nbias           vss] \
    [list xm2b  $nlvt  deg             pbias] \
    [list xor2  $nfet  vss             ibias_readout] \
    [list xoi2  $nfet  vss             ibias_int] \
    [list xdn2  $nfet  vss             vss]]

# start-up and power-down devices beside it, each terminal's net in turn
#      inst   model  W     L     left          gate        right
set n_other [list \
    [list xs2   $nfet  2     1     kick          nbias       vss] \
    [list xs3   $nfet  1     0.5   pbias         kick        nbias] \
    [list xs4   $nfet  0.42  0.5   kick          power_down  vss] \
    [list xp2   $nfet  1     0.5   nbias         power_down  vss] \
    [list xin   $nfet  0.42  0.15  power_down_b  power_down  vss]]

set entries {}
foreach entry $n_matched {
    lappend entries [list [lindex $entry 0] [lindex $entry 1] 2 4]
}
lappend entries {gap 1.6}
foreach entry $n_other {
    lappend entries [lrange $entry 0 3]
}
device_row device $x_nmos $y_nmos bottom $entries

set pins [dict create]
set y_gate [bias_bar [lmap entry [lrange $n_matched 1 end-1] {set device([lindex $entry 0])}] top]
foreach entry $n_matched {
    lassign $entry inst model left right
    set d $device($inst)
    if {[string match xd* $inst]} { tie_gate $d right bottom }
    foreach side {left right} net [list $left $right] {
        switch -- $net {
            vss   { strip_run [strip_via $d $side bottom] $y_tap via1 }
            deg   {
                strip_run [strip_via $d $side bottom] $y_deg via2
                lappend deg_x [dict get $d $side]
            }
            nbias { tie_gate $d $side top }
            default { dict lappend pins $net [strip_via $d $side top] }
        }
    }
}
hwire metal3 [expr {[lindex $deg_x 0] - 0.2}] [expr {[lindex $deg_x end] + 0.2}] $y_deg 0.4
set x_gate [dict get $device(xm1) x]
via1 $x_gate $y_gate
dict lappend pins nbias [list $x_gate $y_gate]

bias_others $n_other top vss $y_tap

# ----------------------------------------------------------------------------
# PMOS row
# ----------------------------------------------------------------------------
# The mirror halves ABBA between dummies, then the clamp, the inverter and
# the two long pull-up devices of the kick, stacked.
#      inst   left   right
set p_matched {
    {xdp1  vdd    vdd}
    {xm3a  vdd    pbias}
    {xm4a  nbias  vdd}
    {xm4b  vdd    nbias}
    {xm3b  pbias  vdd}
    {xdp2  vdd    vdd}
}
#      inst   model  W     L     left          gate          right
set p_other [list \
    [list xp1   $svt   1     0.5   pbias         power_down_b  vdd] \
    [list xip   $hvt   0.84  0.15  power_down_b  power_down    vdd]]

set entries {}
foreach entry $p_matched {
    lappend entries [list [lindex $entry 0] $lvt 2 4]
}
lappend entries {gap 1.6}
foreach entry $p_other {
    lappend entries [lrange $entry 0 3] {gap 1.6}
}
set pull_left [device_row device $x_pmos $y_pmos bottom $entries]

set y_gate [bias_bar [lmap entry [lrange $p_matched 1 end-1] {set device([lindex $entry 0])}] bottom]
foreach entry $p_matched {
    lassign $entry inst left right
    set d $device($inst)
    if {[string match xd* $inst]} { tie_gate $d right top }
    foreach side {left right} net [list $left $right] {
        switch -- $net {
            vdd     { strip_run [strip_via $d $side top] $y_top_n via1 }
            pbias   { tie_gate $d $side bottom }
            default { dict lappend pins $net [strip_via $d $side bottom] }
        }
    }
}
# pbias leaves the bar at the row's centre
set x_gate [expr {([dict get $device(xm4a) right] + [dict get $device(xm4b) left]) / 2.0}]
via1 $x_gate $y_gate
dict lappend pins pbias [list $x_gate $y_gate]

bias_others $p_other bottom vdd $y_top_n

# kick pull-up: XS1B under XS1A, gates joined between them and pull on
# the left strips
set x_pull [expr {$pull_left + 1.6 + 10.29}]
set xs1b [device xs1b $svt 0.42 20 $x_pull [expr {$y_pmos + 0.21}]]
set xs1a [device xs1a $svt 0.42 20 $x_pull [expr {$y_pull_top + 0.21}]]
rect metal1 [expr {$x_pull - 1.0}] [dict get $xs1b pad_top] \
            [expr {$x_pull + 1.0}] [dict get $xs1a pad_bottom]
set from [strip_via $xs1b left top]
set to   [strip_via $xs1a left bottom]
vwire metal2 [lindex $from 0] [lindex $from 1] [lindex $to 1] 0.32
strip_run [strip_via $xs1a right top] $y_top_n via1
dict lappend pins kick [strip_via $xs1b right bottom]
dict lappend pins power_down [gate_via $xs1b bottom]
set p_right [expr {[dict get $xs1a right] + 0.145}]

# ----------------------------------------------------------------------------
# Tap rings
# ----------------------------------------------------------------------------
set cell_right [expr {$x_res + $res_half_length + $res_gap + 0.6}]
tap_ring psd psc {} $ring_x 0 $cell_right $p_ring_top
tap_strip psd psc $ring_x $cell_right $y_tap
tap_ring nsd nsc nwell $ring_x $n_bottom [expr {$p_right + 2.0}] $n_top

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------
# The outputs leave on the right edge and power_down on the left.
set extend [dict create ibias_int [expr {$cell_right - 0.2}] ibias_readout [expr {$cell_right - 0.2}] \
                power_down 0.2]
foreach {net y} $tracks {
    set xs {}
    foreach point [dict get $pins $net] {
        strip_run $point $y via2
        lappend xs [lindex $point 0]
    }
    if {[dict exists $extend $net]} { lappend xs [dict get $extend $net] }
    set xs [lsort -real $xs]
    hwire metal3 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $y 0.4
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# vdd and vss rise from the rings' left bars to metal3 stubs on the edge
set x_stub [expr {$ring_x + 0.3}]
set y_vdd [expr {$n_bottom + 3.0}]
set y_vss $y_res
foreach y [list $y_vdd $y_vss] {
    stack $x_stub $y 1 3
    hwire metal3 0 [expr {$x_stub + 0.2}] $y 0.4
}

set ports [list \
    vdd           0.2                         $y_vdd \
    vss           0.2                         $y_vss \
    power_down    0.2                         [dict get $tracks power_down] \
    ibias_int     [expr {$cell_right - 0.2}]  [dict get $tracks ibias_int] \
    ibias_readout [expr {$cell_right - 0.2}]  [dict get $tracks ibias_readout]]
set index 1
foreach {net x y} $ports {
    box [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $net c metal3
    port make $index
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
gds write bias.gds
quit -noprompt
