# ============================================================================
# integrator.tcl  Drawn integrator on the shared OTA cell
# ============================================================================
# Run from build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     ../../layout/integrator.tcl

drc off
units internal
snap internal
load integrator
source [file join [file dirname [info script]] ota.tcl]

set nfet sky130_fd_pr__nfet_01v8
set hvt  sky130_fd_pr__pfet_01v8_hvt

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The OTA stands on the band at the left and Cint to its right under the
# top edge. The reset switch, its dummy and the clamp share one p-tap ring
# beside the capacitor's contact side, and the reset drivers stand in
# columns under them, so reset and reset_b rise straight to their gates.
set cell_top    60.0
set ota_x       2.0      ;# OTA cell origin
set ota_y       10.0
set cint_x      86.035   ;# MIM cell centre
set cint_y      46.5
set switch_x    103.5    ;# XMR, then XMRD and XMC at the pitch
set switch_top  55.5
set switch_roof 57.0     ;# top of the switch ring
set pitch       2.0
set p_ring      {11.0 15.2}
set n_ring      {17.2 21.0}
set p_bottom    12.7     ;# driver diffusion bottoms
set n_bottom    18.9
set ring_gap    1.8      ;# ring outer edge to diffusion
set half_diff   0.365    ;# half diffusion width at L = 0.15 um

# ----------------------------------------------------------------------------
# Amplifier
# ----------------------------------------------------------------------------
box 0 0 0 0
getcell ota child 0 0 parent [u $ota_x] [u $ota_y]
select cell ota_0
identify xota

# ----------------------------------------------------------------------------
# Integrating capacitor
# ----------------------------------------------------------------------------
# The top plate is contacted along one thin strip at its right edge,
# because Magic counts metal4 over the bottom plate as capacitance between
# in and vint on top of the device's own.
set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
                {w 22.21 l 22.21 ccov -1 bconnect 0}]
generate sky130_fd_pr__cap_mim_m3_1 xcint $params $cint_x $cint_y

# generator geometry about the cell centre
set plate_half    12.035   ;# bottom plate metal3, across
set contact_left  9.85     ;# top plate contact strip, metal4
set contact_right 10.18
set contact_half  10.91
set bottom_strip  11.245   ;# half length of the bottom plate's own metal4 strip
set plate_right [expr {$cint_x + $plate_half}]

# ----------------------------------------------------------------------------
# Reset switch, dummy and clamp
# ----------------------------------------------------------------------------
# Each strip lands its via at one end and carries metal1 only there. in and
# vint take the top ends, vref the bottom, and the gates come up from below.
#   device  side   end     net
set switch_strips {
    xmr     left   top     vint
    xmr     right  top     in
    xmrd    left   top     in
    xmrd    right  top     in
    xmc     left   top     in
    xmc     right  bottom  vref
}
set switch_devices {xmr 2 reset xmrd 1 reset_b xmc 0.42 power_down}

set x $switch_x
foreach {inst w gate} $switch_devices {
    set extra {}
    foreach {strip side end net} $switch_strips {
        if {$strip ne $inst} continue
        set key [expr {$side eq "left" ? "viadrn" : "viasrc"}]
        lappend extra $key [dict get {top -1 bottom +1} $end]
    }
    set device($inst) [device $inst $nfet $w 0.15 $x [expr {$switch_top - $w / 2.0}] $extra]
    set x [expr {$x + $pitch}]
}

foreach {strip side end net} $switch_strips {
    lappend strip_points($net) [strip_via $device($strip) $side $end]
}

set y_in   [expr {$switch_top - 0.16}]
set y_vref [expr {[dict get $device(xmr) pad_bottom] - 1.1}]
set x_in   [expr {[dict get $device(xmrd) right] + 0.3}]
set x_vref [expr {[dict get $device(xmc) right] + 1.1}]

# in bar over the switch tops
set xs [lmap point $strip_points(in) {lindex $point 0}]
hwire metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y_in 0.32

# vref bar under the gates
foreach point $strip_points(vref) {
    strip_run $point $y_vref ""
}
set xs [lmap point $strip_points(vref) {lindex $point 0}]
hwire metal2 [tcl::mathfunc::min {*}$xs] $x_vref $y_vref 0.32

# vint into the right edge of the bottom plate
foreach point $strip_points(vint) {
    lassign $point x y
    via2 $x $y
    hwire metal3 [expr {$plate_right - 0.2}] $x $y 0.4
}

# ----------------------------------------------------------------------------
# Top plate
# ----------------------------------------------------------------------------
# in leaves the contact strip over the top edge of the plate, clear of the
# bottom plate's own metal4 strip, and drops beside the dummy to the in bar.
set y_strap [expr {$cint_y + $bottom_strip + 0.55}]
set x_contact [expr {$cint_x + $contact_left}]
rect metal4 $x_contact [expr {$cint_y + $contact_half - 0.2}] \
            [expr {$cint_x + $contact_right}] [expr {$y_strap + 0.2}]
hwire metal4 $x_contact [expr {$x_in + 0.2}] $y_strap 0.4
via3 $x_in $y_strap
via2 $x_in $y_strap
vwire metal3 $x_in [expr {$y_strap - 0.35}] [expr {$y_strap + 0.35}] 0.4
vwire metal2 $x_in $y_in $cell_top 0.32

# ----------------------------------------------------------------------------
# Reset drivers
# ----------------------------------------------------------------------------
# Inverters a (reset_integrator to reset_n), b (to reset) and c (to
# reset_b), each a PMOS in the lower ring under its NMOS in the upper one.
# The drains of b and c line up with the gates of XMR and XMRD.
set x_b [expr {$switch_x + 0.52}]
set columns [list a [expr {$x_b - $pitch}] b $x_b c [expr {$x_b + $pitch}]]

foreach {column x} $columns {
    set pmos($column) [device xi${column}p $hvt 0.84 0.15 $x [expr {$p_bottom + 0.42}]]
    set nmos($column) [device xi${column}n $nfet 0.42 0.15 $x [expr {$n_bottom + 0.21}]]
}
set ring_left  [expr {[dict get $pmos(a) x] - $half_diff - $ring_gap}]
set ring_right [expr {[dict get $pmos(c) x] + $half_diff + $ring_gap}]
tap_ring nsd nsc nwell $ring_left [lindex $p_ring 0] $ring_right [lindex $p_ring 1]
tap_ring psd psc {}    $ring_left [lindex $n_ring 0] $ring_right [lindex $n_ring 1]
set p_bar [expr {[lindex $p_ring 0] + 0.3}]
set n_bar [expr {[lindex $n_ring 1] - 0.3}]

# gates, drains and supplies
foreach {column x} $columns {
    set gate_low  [gate_via $pmos($column) top]
    set gate_high [gate_via $nmos($column) bottom]
    vwire metal2 $x [lindex $gate_low 1] [lindex $gate_high 1] 0.32
    set gate_x($column) $x

    set drain_low  [strip_via $pmos($column) left top]
    set drain_high [strip_via $nmos($column) left bottom]
    vwire metal2 [lindex $drain_low 0] [lindex $drain_low 1] [lindex $drain_high 1] 0.32
    set drain_x($column) [lindex $drain_low 0]

    strip_run [strip_via $pmos($column) right bottom] $p_bar via1
    strip_run [strip_via $nmos($column) right top] $n_bar via1
}

# chain on metal3 between the rings
set y_links {15.6 16.4 17.2}
foreach {from to} {a b b c} y [lrange $y_links 0 1] {
    via2 $drain_x($from) $y
    via2 $gate_x($to) $y
    hwire metal3 $drain_x($from) $gate_x($to) $y 0.4
}
via2 $drain_x(c) [lindex $y_links 2]

# ----------------------------------------------------------------------------
# Switch gates
# ----------------------------------------------------------------------------
# reset and reset_b rise on metal3 from the driver columns and power_down
# from just above the band, each to a via stack on the lower gate pad.
set gate_start(reset)      [lindex $y_links 1]
set gate_start(reset_b)    [lindex $y_links 2]
set gate_start(power_down) [expr {$band_top + 0.6}]
foreach {inst w net} $switch_devices {
    lassign [gate_via $device($inst) bottom] x y
    via2 $x $y
    vwire metal3 $x $gate_start($net) [expr {$y + 0.2}] 0.4
}

set switch_ring [list $ring_left [expr {$y_vref - 0.9}] \
                      [expr {[dict get $device(xmc) x] + $half_diff + $ring_gap}] $switch_roof]
tap_ring psd psc {} {*}$switch_ring

# ----------------------------------------------------------------------------
# Column band
# ----------------------------------------------------------------------------
foreach net {vss vdd vref power_down reset_integrator} {
    band_line $net
}

# OTA pins down to their lines
set x_pd [expr {$ota_x + 48.215}]
vwire metal2 $x_pd $band_y(power_down) $ota_y 0.32
via2 $x_pd $band_y(power_down)
set x_vdd [expr {$ota_x + 67.53}]
vwire metal2 $x_vdd $band_y(vdd) $ota_y 0.32
via2 $x_vdd $band_y(vdd)
set x_vss [expr {$ota_x + 69.63}]
vwire metal2 $x_vss [expr {$band_y(vss) - 0.4}] $ota_y 0.6
via2 $x_vss [expr {$band_y(vss) - 0.2}]
via2 $x_vss [expr {$band_y(vss) + 0.2}]
set x_ibias [expr {$ota_x + 24.78}]
vwire metal2 $x_ibias 0 $ota_y 0.32

# vref joins the OTA's inp line on its left edge
set x_inp [expr {$ota_x + 0.2}]
via2 $x_inp $band_y(vref)
vwire metal2 $x_inp $band_y(vref) [expr {$ota_y + 16.0}] 0.32

# drivers
set x_first $gate_x(a)
vwire metal2 $x_first $band_y(reset_integrator) [lindex [gate_via $pmos(a) bottom] 1] 0.32
via2 $x_first $band_y(reset_integrator)
set x_supply [expr {[dict get $pmos(a) right] + 0.3}]
vwire metal2 $x_supply $band_y(vdd) $p_bar 0.32
via2 $x_supply $band_y(vdd)

# clamp
set x_clamp [dict get $device(xmc) x]
vwire metal2 $x_clamp $band_y(power_down) $gate_start(power_down) 0.32
via2 $x_clamp $band_y(power_down)
via2 $x_clamp $gate_start(power_down)
vwire metal2 $x_vref $band_y(vref) $y_vref 0.32
via2 $x_vref $band_y(vref)

# p-tap rings to vss, outside them on the plate side
set x_tie [expr {$ring_left - 0.8}]
set y_tie [expr {[lindex $switch_ring 1] + 0.3}]
vwire metal2 $x_tie [expr {$band_y(vss) - 0.2}] [expr {$y_tie + 0.16}] 0.32
via2 $x_tie $band_y(vss)
foreach y [list $n_bar $y_tie] {
    hwire metal2 $x_tie [expr {$ring_left + 0.3}] $y 0.32
    via1 [expr {$ring_left + 0.3}] $y
}

# ----------------------------------------------------------------------------
# Top edge
# ----------------------------------------------------------------------------
# vint and in_sense continue the OTA's pins up to the edge, and vint meets
# the bottom plate on its left side.
set x_vint  [expr {$ota_x + 70.89}]
set x_sense [expr {$ota_x + 20.88}]
set y_ota_top [expr {$ota_y + 49.0}]
vwire metal2 $x_vint  $y_ota_top $cell_top 0.32
vwire metal2 $x_sense $y_ota_top $cell_top 0.32

set y_plate [expr {$cint_y + 4.0}]
via2 $x_vint $y_plate
hwire metal3 $x_vint [expr {$cint_x - $plate_half + 0.2}] $y_plate 0.4

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set label_x 1.0
set y_label [expr {$cell_top - 0.2}]
set ports [list \
    vdd              metal3 $label_x $band_y(vdd) \
    vss              metal3 $label_x $band_y(vss) \
    in               metal2 $x_in    $y_label \
    in_sense         metal2 $x_sense $y_label \
    vint             metal2 $x_vint  $y_label \
    vref             metal3 $label_x $band_y(vref) \
    ibias            metal2 $x_ibias 0.2 \
    power_down       metal3 $label_x $band_y(power_down) \
    reset_integrator metal3 $label_x $band_y(reset_integrator)]
set index 1
foreach {net layer x y} $ports {
    box [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $net c $layer
    port make $index
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
gds write integrator.gds
quit -noprompt
