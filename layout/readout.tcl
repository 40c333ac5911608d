# ============================================================================
# readout.tcl  Drawn readout core from the kit's device generators
# ============================================================================
# Run from build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     ../../layout/readout.tcl

drc off
units internal
snap internal
load readout
source [file join [file dirname [info script]] ota.tcl]

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# The ratio capacitors are drawn as two units of half width each, as in
# circuits/readout.spice.
#                w      l
set cap(Csa)   {11.1   22.2}
set cap(C2a)   {11.1   22.2}
set cap(Csb)   {11.1   22.2}
set cap(C2b)   {11.1   22.2}
set cap(Ccomp) {22.2   22.2}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The OTA sits at the top left with its inputs and output on the top edge.
# The capacitor array lies below it, the x row under the p row, with both
# top-plate straps in the channel between the rows. The straps leave the
# channel on the left and rise to the top edge (x) and to the OTA's inp
# line (p), and on the right they end at the track switches. Switches,
# resistors, Ccomp and the phase logic fill the column on the right, and
# the wires between them run down the bus beside the OTA.
set x_ota      4.5
set y_ota      67.0
set cell_top   [expr {$y_ota + 49.0}]
set axis       38.1    ;# centre of the strap channel
set half_gap   2.5     ;# rows to the channel centre
set pitch      14.16   ;# unit to unit in a row
set row_height 22.6    ;# bottom plate of a 22.2 um unit
set array_left 4.5
set x_spine    1.2     ;# vss shield along the left edge
set x_rise     2.1     ;# x to the top edge
set x_middle   2.75    ;# vss shield between x and p
set p_rise     3.4     ;# p to the OTA's inp line

# bus below the OTA
set bus(a)      66.2
set bus(c)      67.0
set bus(b)      67.8
set bus(vref)   68.6
set bus(pd)     69.4
set bus(ibias)  70.2
set bus(vdd)    [expr {$x_ota + 67.53}]
set bus(vss)    [expr {$x_ota + 69.63}]
set bus(ro_out) 76.4
set bus(vint)   77.2
set bus(screen) 78.0
set bus(vsum)   78.8
set bus(ground) 79.6
set bus(phi_z1) 80.4

# right column, bottom to top: phase logic in two tiers, switches,
# resistors and Ccomp
set column_left  82.4
set column_right 111.6
set ring_na      [list $column_left 11.0 $column_right 14.7]
set ring_p       [list $column_left 17.9 $column_right 27.0]
set ring_nb      [list $column_left 30.7 $column_right 34.9]
set ring_sn      [list $column_left 34.3 $column_right 40.2]
set ring_sp      [list $column_left 48.9 $column_right 54.5]
set y_pbar       22.0     ;# n-tap bar shared by the two PMOS rows
set y_na         12.6     ;# bottom edges of the device rows
set y_pa         19.6
set y_pb         23.6
set y_nb         32.4
set y_sn         37.5
set y_sp         50.8
set y_resistors  57.2
set y_ccomp      89.0
set level_a      {jog 15.1 z 15.9 d1 16.7 d2 17.5}
set level_b      {d2 26.2 d1 27.0 z 27.8 d3 28.6 local 29.4 out 30.2 phi_z2_b 31.0}
set rise(d2)       112.6
set rise(d1)       113.4
set rise(z)        114.2
set rise(phi_z2_b) 116.0
set rise(phi_t_b)  116.8
set rise(vref)     117.6
set rise(vdd)      118.4

set lvt  sky130_fd_pr__pfet_01v8_lvt
set nlvt sky130_fd_pr__nfet_01v8_lvt
set hvt  sky130_fd_pr__pfet_01v8_hvt
set nfet sky130_fd_pr__nfet_01v8

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
# One generated MiM unit whose bottom-plate bounding box is centred at
# (x, y), mirrored left to right on request. The top plate is contacted by
# one strip at the outer edge (ccov), so that little metal4 lies over the
# bottom plate. Returns the strip and bottom-plate contact positions.
proc readout_mim {inst w l x y mirror} {
    set p [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
               [list w $w l $l ccov +1 bconnect 0]]
    generate sky130_fd_pr__cap_mim_m3_1 $inst $p $x $y [expr {$mirror ? "h" : ""}]

    set half [expr {($w + 1.86) / 2.0}]
    set side [expr {$mirror ? -1 : 1}]
    return [dict create x $x y $y side $side half $half \
                strip [expr {$x - $side * ($half - 0.56)}] \
                contact [expr {$x + $side * ($half - 0.26)}] \
                strip_half [expr {$l / 2.0 - 0.195}] \
                plate_half [expr {$l / 2.0 + 0.2}]]
}

# Via stack from metal2 to metal4 with its metal3 pad stretched by dx or
# dy for the area rule
proc readout_stack {x y dx dy} {
    stack $x $y 2 4
    rect metal3 [expr {$x - 0.2 + min($dx, 0.0)}] [expr {$y - 0.2 + min($dy, 0.0)}] \
                [expr {$x + 0.2 + max($dx, 0.0)}] [expr {$y + 0.2 + max($dy, 0.0)}]
}

# Horizontal line at level y spanning the pins at xs
proc readout_line {layer y xs} {
    set xs [lsort -real $xs]
    set half [expr {$layer eq "metal3" ? 0.2 : 0.16}]
    rect $layer [expr {[lindex $xs 0] - $half}] [expr {$y - $half}] \
                [expr {[lindex $xs end] + $half}] [expr {$y + $half}]
}

# Places both rows of a tier from the left diffusion edge x0, with the
# NMOS and PMOS rows' bottom edges at n_y and p_y, and draws the gates,
# jumpers and the ties to the bars at n_bar and p_bar. n_end is the channel
# end of the NMOS row. Returns the channel pins of each net as {x y1 y2}.
proc readout_tier {table x0 n_y p_y n_end n_bar p_bar} {
    global nfet hvt
    upvar 1 device device
    set p_end [expr {$n_end eq "top" ? "bottom" : "top"}]
    set n_entries {}
    set p_entries {}
    foreach column $table {
        lassign $column l n_inst n_w p_inst p_w
        lappend n_entries [list $n_inst $nfet $n_w $l]
        lappend p_entries [list $p_inst $hvt $p_w $l]
    }
    device_row device $x0 $n_y bottom $n_entries
    device_row device $x0 $p_y bottom $p_entries

    set pins [dict create]
    set count [llength $table]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $table $k] l n_inst n_w p_inst p_w n_left n_right p_left p_right gate
        set next [lindex $table [expr {$k + 1}]]
        set a [gate_via $device($n_inst) $n_end]
        set b [gate_via $device($p_inst) $p_end]
        vwire metal2 [lindex $a 0] [lindex $a 1] [lindex $b 1] 0.32
        dict lappend pins $gate [list [lindex $a 0] [lindex $a 1] [lindex $b 1]]

        foreach side {left right} n_tag [list $n_left $n_right] p_tag [list $p_left $p_right] {
            set ends {}
            foreach row {n p} tag [list $n_tag $p_tag] {
                set inst [set ${row}_inst]
                set end  [set ${row}_end]
                set far  [expr {$end eq "top" ? "bottom" : "top"}]
                switch -- $tag {
                    vss - vdd { strip_tie $device($inst) $side $far [set ${row}_bar] }
                    jumper {
                        if {$side eq "right"} {
                            set other [lindex $next [expr {$row eq "n" ? 1 : 3}]]
                            strip_jumper $device($inst) $device($other) $far
                        }
                    }
                    default { lappend ends [list $tag {*}[strip_via $device($inst) $side $end]] }
                }
            }
            if {[llength $ends] == 2 && [lindex $ends 0 0] eq [lindex $ends 1 0]} {
                lassign $ends one two
                lassign $one net x y1
                set y2 [lindex $two 2]
                vwire metal2 $x $y1 $y2 0.32
                dict lappend pins $net [list $x $y1 $y2]
            } else {
                foreach one $ends {
                    lassign $one net x y1
                    dict lappend pins $net [list $x $y1 $y1]
                }
            }
        }
    }
    return $pins
}

# Joins every pin of a net on a line at level y; pins reach the level on
# metal2. Extra x positions stretch the line to a riser.
proc readout_connect {pins net layer y {extra {}}} {
    set xs $extra
    foreach pin [dict get $pins $net] {
        lassign $pin x y1 y2
        set low  [expr {min($y1, $y2)}]
        set high [expr {max($y1, $y2)}]
        if {$y < $low}  { vwire metal2 $x $y $low 0.32 }
        if {$y > $high} { vwire metal2 $x $high $y 0.32 }
        if {$layer eq "metal3"} { via2 $x $y }
        lappend xs $x
    }
    readout_line $layer $y $xs
}

# The generator's row of count segments of length l centred at (x, y),
# joined in series at alternate ends so that both ends are at the bottom.
# Returns the x of the first and last segment and the y of their vias.
proc readout_resistor {inst l count x y} {
    set p [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
               [list w 0.35 l $l nx $count guard 0]]
    generate sky130_fd_pr__res_high_po_0p35 $inst $p $x $y

    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend xs [expr {$x + ($k - ($count - 1) / 2.0) * 0.83}]
    }
    set bottom [expr {$y - $l / 2.0 - 2.05}]
    set top    [expr {$y + $l / 2.0 + 2.05}]
    for {set k 0} {$k < $count - 1} {incr k} {
        set x1 [expr {[lindex $xs $k] - 0.125}]
        set x2 [expr {[lindex $xs [expr {$k + 1}]] + 0.125}]
        if {$k % 2 == 0} {
            rect metal1 $x1 [expr {$top - 0.4}] $x2 $top
        } else {
            rect metal1 $x1 $bottom $x2 [expr {$bottom + 0.4}]
        }
    }
    return [list [lindex $xs 0] [lindex $xs end] [expr {$bottom + 1.2}]]
}

# ----------------------------------------------------------------------------
# OTA
# ----------------------------------------------------------------------------
box 0 0 0 0
getcell ota child 0 0 parent [u $x_ota] [u $y_ota]

# ----------------------------------------------------------------------------
# Column band
# ----------------------------------------------------------------------------
foreach slot {vss vdd vref power_down zero} { band_line $slot }

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
# Csa and C2a alternate ABBA in the x row, and Csb and C2b the same in the
# p row above. Every second unit is mirrored, so that no top-plate strip
# faces another net's bottom-plate contact. Each unit is drawn against the
# channel, so a shorter unit keeps its strip, strap and shield in place.
set x_strap  [expr {$axis - 0.7}]
set p_strap  [expr {$axis + 0.7}]
set x_edge   [expr {$axis - $half_gap}]
set p_edge   [expr {$axis + $half_gap}]
set x_ground [expr {$x_edge - $row_height - 0.75}]
set p_ground [expr {$p_edge + $row_height + 0.75}]
set line_y(a)    [expr {$x_ground - 0.25}]
set line_y(c)    [expr {$x_ground - 1.05}]
set line_y(b)    [expr {$p_ground + 0.25}]
set line_y(vref) [expr {$p_ground + 1.05}]

set units {
    x {{xcsa1 Csa a} {xc2a1 C2a c} {xc2a2 C2a c} {xcsa2 Csa a}}
    p {{xcsb1 Csb b} {xc2b1 C2b vref} {xc2b2 C2b vref} {xcsb2 Csb b}}
}
foreach {row entries} $units {
    set k 0
    foreach entry $entries {
        lassign $entry inst name net
        lassign $cap($name) w l
        set x [expr {$array_left + ($w + 1.86) / 2.0 + $k * $pitch}]
        if {$row eq "x"} {
            set y [expr {$x_edge - $l / 2.0 - 0.2}]
        } else {
            set y [expr {$p_edge + $l / 2.0 + 0.2}]
        }
        set unit [readout_mim $inst $w $l $x $y [expr {$k % 2}]]
        set strip [dict get $unit strip]
        set side  [dict get $unit side]
        set outer [expr {$row eq "x" ? -1 : 1}]
        set strip_end [expr {$y - $outer * [dict get $unit strip_half]}]
        set plate_end [expr {$y + $outer * [dict get $unit plate_half]}]

        # strip to the strap, and a grounded line beside it over the bottom
        # plate, since Magic counts the strip's fringe onto that plate
        # across the capacitor
        set strap [expr {$row eq "x" ? $x_strap : $p_strap}]
        vwire metal4 $strip $strip_end [expr {$strap - $outer * 0.2}] 0.33
        set ground [expr {$row eq "x" ? $x_ground : $p_ground}]
        vwire metal4 [expr {$strip + $side * 0.615}] [expr {$strap + $outer * 0.5}] $ground 0.3

        # bottom plate tab out to its line
        set contact [dict get $unit contact]
        set x1 [expr {$contact - $side * 0.76}]
        set x2 [expr {$contact + $side * 0.26}]
        set xv [expr {($x1 + $x2) / 2.0}]
        rect metal3 $x1 $plate_end $x2 [expr {$line_y($net) + $outer * 0.2}]
        via2 $xv $line_y($net)
        lappend line_x($net) $xv
        incr k
    }
}
foreach net {a c b vref} {
    readout_line metal2 $line_y($net) [concat $line_x($net) $bus($net)]
}
set array_right [expr {$array_left + 3 * $pitch + 12.96}]

# grounded lines under the x row and over the p row
hwire metal4 [expr {$x_spine - 0.2}] [expr {$array_right - 1.0}] $x_ground 0.3
hwire metal4 [expr {$p_rise + 0.6}] $bus(vss) $p_ground 0.3
readout_stack $bus(vss) $p_ground 0.2 0

# ----------------------------------------------------------------------------
# Straps and risers
# ----------------------------------------------------------------------------
# x and p run from the channel to the top on either side of a grounded
# line, with the grounded spine outside them against the next column. The
# line keeps x off p, because x coupled onto inp forms a second loop that
# the loop bench's break at x_sense does not open.
set switch_x 63.7
set strap_end [expr {$switch_x - 0.52}]
hwire metal4 [expr {$x_rise - 0.2}] [expr {$strap_end + 0.2}] $x_strap 0.4
hwire metal4 [expr {$p_rise - 0.2}] [expr {$strap_end + 0.2}] $p_strap 0.4
vwire metal4 $x_rise [expr {$x_strap - 0.2}] $cell_top 0.4
set y_join [expr {$y_ota + 47.5}]
vwire metal4 $p_rise [expr {$p_strap - 0.2}] [expr {$y_join + 0.2}] 0.4
readout_stack $p_rise $y_join 0.2 0
hwire metal2 $p_rise [expr {$x_ota + 0.2}] $y_join 0.32

vwire metal4 $x_spine $band_y(vss) [expr {$cell_top - 0.5}] 0.4
via3 $x_spine $band_y(vss)
set x_ring [expr {$switch_x - 1.9}]
hwire metal4 [expr {$x_middle - 0.15}] $x_ring $axis 0.3
vwire metal4 $x_middle $axis [expr {$cell_top - 0.5}] 0.3
via1 $x_ring $axis
readout_stack $x_ring $axis -0.2 0

# ----------------------------------------------------------------------------
# Track switches
# ----------------------------------------------------------------------------
# S_xo and S_p are mirror images about the channel centre, with phi_z1
# arriving along that centre line.
set sxo [device xsxo $nlvt 0.42 0.15 $switch_x [expr {$axis - 1.6}]]
set sp  [device xsp  $nlvt 0.42 0.15 $switch_x [expr {$axis + 1.6}]]
rect metal1 [expr {$switch_x - 0.16}] [dict get $sxo pad_top] \
            [expr {$switch_x + 0.16}] [dict get $sp pad_bottom]

set from [strip_via $sxo left top]
strip_run $from $x_strap ""
readout_stack [lindex $from 0] $x_strap 0 -0.2
set from [strip_via $sp left bottom]
strip_run $from $p_strap ""
readout_stack [lindex $from 0] $p_strap 0 0.2

via1 $switch_x $axis
hwire metal2 $switch_x [expr {$switch_x + 1.2}] $axis 0.32
via2 [expr {$switch_x + 1.2}] $axis
hwire metal3 [expr {$switch_x + 1.2}] $bus(phi_z1) $axis 0.4

set y_out [expr {$axis - 2.8}]
set y_ref [expr {$axis + 2.8}]
strip_run [strip_via $sxo right bottom] $y_out via2
strip_run [strip_via $sp right top] $y_ref via2
set x_terminal [expr {$switch_x + 0.52}]
hwire metal3 $x_terminal $bus(ro_out) $y_out 0.4
hwire metal3 $x_terminal $bus(vref) $y_ref 0.4
via2 $bus(ro_out) $y_out
via2 $bus(vref) $y_ref

set ring [list [expr {$switch_x - 2.2}] [expr {$axis - 3.8}] \
              [expr {$switch_x + 2.4}] [expr {$axis + 3.8}]]
tap_ring psd psc {} {*}$ring
set y_tie [expr {[lindex $ring 1] + 0.3}]
hwire metal1 [expr {[lindex $ring 2] - 0.3}] $bus(vss) $y_tie 0.5
via1 $bus(vss) $y_tie

# ----------------------------------------------------------------------------
# Bus
# ----------------------------------------------------------------------------
# OTA supplies and bias down to the band
vwire metal2 $bus(vdd) $band_y(vdd) $y_ota 0.32
via2 $bus(vdd) $band_y(vdd)
vwire metal2 $bus(vss) $band_y(vss) $y_ota 0.6
via2 $bus(vss) $band_y(vss)

set y_ibias [expr {$p_ground + 1.85}]
set y_pd    [expr {$p_ground + 2.65}]
foreach {net pin y} [list ibias 24.78 $y_ibias pd 48.215 $y_pd] {
    set x [expr {$x_ota + $pin}]
    vwire metal2 $x $y $y_ota 0.32
    via2 $x $y
    hwire metal3 $x $bus($net) $y 0.4
    via2 $bus($net) $y
}
vwire metal2 $bus(pd) $band_y(power_down) $y_pd 0.32
via2 $bus(pd) $band_y(power_down)
vwire metal2 $bus(ibias) 0 $y_ibias 0.32

# ro_out from the OTA's output line
set y_tap [expr {$y_ota + 23.6}]
hwire metal2 [expr {$x_ota + 70.89}] $bus(ro_out) $y_tap 0.32
vwire metal2 $bus(ro_out) $y_out $y_tap 0.32

# ----------------------------------------------------------------------------
# Phase logic
# ----------------------------------------------------------------------------
# Two tiers of inverter columns, each an NMOS under or over its PMOS with
# the gates and outputs joined across a channel of tracks. Tier A (buffer,
# d1, d2) has its NMOS at the bottom; tier B (d3 and the three gates) is
# turned over so that both PMOS rows share one well and one n-tap bar.
# Strip tags: a net routed in the channel, vss/vdd tied to the bar at the
# far end, or jumper (joined at the far end to the next column).
#        L     NMOS   W     PMOS   W     N left N right  P left P right gate
set tier_a {
    {0.15  xlbn   0.42  xlbp   0.84  vss    zero_b   vdd    zero_b  zero}
    {0.15  xlzn   0.42  xlzp   0.84  vss    z        vdd    z       zero_b}
    {2     xd1an  0.42  xd1ap  0.84  vss    d1_1     vdd    d1_1    z}
    {2     xd1bn  0.42  xd1bp  0.84  vss    d1_2     vdd    d1_2    d1_1}
    {0.15  xd1cn  0.42  xd1cp  0.84  vss    d1_3     vdd    d1_3    d1_2}
    {0.15  xd1dn  0.42  xd1dp  0.84  vss    d1       vdd    d1      d1_3}
    {2     xd2an  0.42  xd2ap  0.84  vss    d2_1     vdd    d2_1    d1}
    {2     xd2bn  0.42  xd2bp  0.84  vss    d2_2     vdd    d2_2    d2_1}
    {0.15  xd2cn  0.42  xd2cp  0.84  vss    d2_3     vdd    d2_3    d2_2}
    {0.15  xd2dn  0.42  xd2dp  0.84  vss    d2       vdd    d2      d2_3}
}
set tier_b {
    {2     xd3an  0.42  xd3ap  0.84  vss    d3_1     vdd    d3_1     d2}
    {2     xd3bn  0.42  xd3bp  0.84  vss    d3_2     vdd    d3_2     d3_1}
    {0.15  xd3cn  0.42  xd3cp  0.84  vss    d3_3     vdd    d3_3     d3_2}
    {0.15  xd3dn  0.42  xd3dp  0.84  vss    d3       vdd    d3       d3_3}
    {0.15  xg1na  0.84  xg1pa  0.84  phi_z1_b jumper phi_z1_b vdd    z}
    {0.15  xg1nb  0.84  xg1pb  0.84  jumper vss      vdd    phi_z1_b d2}
    {0.15  xg1in  0.42  xg1ip  0.84  vss    phi_z1   vdd    phi_z1   phi_z1_b}
    {0.15  xg2na  0.84  xg2pa  0.84  phi_z2_b jumper phi_z2_b vdd    d1}
    {0.15  xg2nb  0.84  xg2pb  0.84  jumper vss      vdd    phi_z2_b d3}
    {0.15  xg2in  0.42  xg2ip  0.84  vss    phi_z2   vdd    phi_z2   phi_z2_b}
    {0.15  xg3na  0.42  xg3pa  1.68  phi_t  vss      vdd    jumper   z}
    {0.15  xg3nb  0.42  xg3pb  1.68  vss    phi_t    jumper phi_t    d2}
    {0.15  xg3in  0.42  xg3ip  0.84  vss    phi_t_b  vdd    phi_t_b  phi_t}
}

set logic_x0 [expr {$column_left + 2.0}]
set pins_a [readout_tier $tier_a $logic_x0 $y_na $y_pa top \
                [expr {[lindex $ring_na 1] + 0.3}] $y_pbar]
set pins_b [readout_tier $tier_b $logic_x0 $y_nb $y_pb bottom \
                [expr {[lindex $ring_nb 3] - 0.3}] $y_pbar]
tap_ring psd psc {} {*}$ring_na
tap_ring nsd nsc nwell {*}$ring_p
tap_strip nsd nsc $column_left $column_right $y_pbar
tap_ring psd psc {} {*}$ring_nb

# tier A channel
foreach net {zero_b d1_1 d1_2 d1_3 d2_1 d2_2 d2_3} {
    readout_connect $pins_a $net metal2 [dict get $level_a jog]
}
foreach net {z d1 d2} {
    readout_connect $pins_a $net metal3 [dict get $level_a $net] $rise($net)
    vwire metal3 $rise($net) [expr {[dict get $level_a $net] - 0.2}] \
        [expr {[dict get $level_b $net] + 0.2}] 0.4
}

# zero from its band line
lassign [lindex [dict get $pins_a zero] 0] x_zero y_zero
vwire metal2 $x_zero $band_y(zero) $y_zero 0.32
via2 $x_zero $band_y(zero)

# tier B channel
foreach net {d3_1 d3_2 d3_3} {
    readout_connect $pins_b $net metal2 [dict get $level_b local]
}
foreach net {d2 d1 z} {
    readout_connect $pins_b $net metal3 [dict get $level_b $net] $rise($net)
}
readout_connect $pins_b d3 metal3 [dict get $level_b d3]
readout_connect $pins_b phi_z1_b metal3 [dict get $level_b local]
readout_connect $pins_b phi_t metal3 [dict get $level_b local]
readout_connect $pins_b phi_z1 metal3 [dict get $level_b out] $bus(phi_z1)
readout_connect $pins_b phi_t_b metal3 [dict get $level_b out] $rise(phi_t_b)
readout_connect $pins_b phi_z2_b metal3 [dict get $level_b phi_z2_b] $rise(phi_z2_b)
vwire metal3 $bus(phi_z1) [expr {[dict get $level_b out] - 0.2}] [expr {$axis + 0.2}] 0.4
via2 $rise(phi_t_b) [dict get $level_b out]
via2 $rise(phi_z2_b) [dict get $level_b phi_z2_b]

# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------
# NMOS row with its gate tracks below, PMOS row with its gate tracks above,
# and the terminal tracks between them. Each transmission gate's PMOS
# stands over its NMOS.
set gate_y(phi_z2)   35.5
set gate_y(phi_t)    36.3
set gate_y(phi_z2_b) 55.4
set gate_y(phi_t_b)  56.2
set track_nets {a vint b vsum c c_slow ro_out comp vref}
set k 0
foreach net $track_nets {
    set track_y($net) [expr {41.9 + 0.8 * $k}]
    incr k
}

#        inst    W     left  right   gate     x
set switch_n {
    {xsan   0.42  a     vint    phi_z2   86.0}
    {xsa2   0.42  a     a_slow  phi_t    89.0}
    {xsb    0.42  b     vsum    phi_z2   92.0}
    {xsb2   1     b     vref    phi_t    95.0}
    {xsc    0.42  c     c_slow  phi_z2   98.0}
    {xsc2n  1     c     ro_out  phi_t    101.0}
    {xscmpn 0.42  comp  ro_out  phi_t    104.0}
    {xscmpr 0.42  comp  c_slow  phi_z2   107.0}
}
set switch_p {
    {xsap   2     a     vint    phi_z2_b 86.0}
    {xsc2p  2     c     ro_out  phi_t_b  101.0}
    {xscmpp 1     comp  ro_out  phi_t_b  104.0}
}
set switch_pins [dict create]
set gate_x [dict create]
foreach entry $switch_n {
    lassign $entry inst w left right gate x
    set d [device $inst $nlvt $w 0.15 $x [expr {$y_sn + $w / 2.0}]]
    set from [gate_via $d bottom]
    strip_run $from $gate_y($gate) via2
    dict lappend gate_x $gate $x
    foreach side {left right} net [list $left $right] {
        lassign [strip_via $d $side top] xs ys
        dict lappend switch_pins $net [list $xs $ys]
        set n_pin($net,$x,$side) [list $xs $ys]
    }
}
foreach entry $switch_p {
    lassign $entry inst w left right gate x
    set d [device $inst $lvt $w 0.35 $x [expr {$y_sp + $w / 2.0}]]
    set from [gate_via $d top]
    strip_run $from $gate_y($gate) via2
    dict lappend gate_x $gate $x
    # each PMOS terminal drops onto the NMOS terminal of the same net below
    foreach side {left right} net [list $left $right] {
        lassign [strip_via $d $side bottom] xs ys
        lassign $n_pin($net,$x,$side) xn yn
        vwire metal2 $xs $ys $yn 0.32
    }
}
tap_ring psd psc {} {*}$ring_sn
tap_ring nsd nsc nwell {*}$ring_sp

# phase lines up from the logic
foreach {net inst} {phi_z2 xg2in phi_t xg3nb} {
    set d $device($inst)
    set x [expr {[dict get $d right] + 0.3}]
    vwire metal2 $x [expr {[dict get $d bottom] + 0.16}] $gate_y($net) 0.32
    via2 $x $gate_y($net)
    dict lappend gate_x $net $x
}
foreach net {phi_z2 phi_t} {
    readout_line metal3 $gate_y($net) [dict get $gate_x $net]
}
foreach net {phi_z2_b phi_t_b} level {phi_z2_b out} {
    readout_line metal3 $gate_y($net) [concat [dict get $gate_x $net] $rise($net)]
    vwire metal2 $rise($net) [dict get $level_b $level] $gate_y($net) 0.32
    via2 $rise($net) $gate_y($net)
}

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
set segment 25.0
set y_resistor [expr {$y_resistors + $segment / 2.0 + 2.08}]
set count_ra2 [expr {int(500 / $segment)}]
set count_rc  [expr {int(250 / $segment)}]
set x_ra2 [expr {[lindex [dict get $switch_pins a_slow] 0 0] + ($count_ra2 - 1) * 0.415}]
set x_rc  [expr {$x_ra2 + ($count_ra2 + $count_rc) * 0.415 + 0.78}]

lassign [readout_resistor xra2 $segment $count_ra2 $x_ra2 $y_resistor] x_a_slow x_ra2_ref y_head
lassign [readout_resistor xrc $segment $count_rc $x_rc $y_resistor] x_rc_ref x_c_slow
hwire metal1 $x_ra2_ref $x_rc_ref $y_head 0.4
set x_ref [expr {($x_ra2_ref + $x_rc_ref) / 2.0}]
foreach x [list $x_a_slow $x_ref $x_c_slow] { via1 $x $y_head }

# ----------------------------------------------------------------------------
# Compensation capacitor
# ----------------------------------------------------------------------------
lassign $cap(Ccomp) w l
set ccomp [readout_mim xccomp $w $l [expr {$column_left + 0.6 + ($w + 1.86) / 2.0}] \
               [expr {$y_ccomp + $l / 2.0 + 0.2}] 0]
set x_comp [dict get $ccomp strip]
set y_comp [expr {$y_ccomp - 1.6}]
vwire metal4 $x_comp $y_comp [expr {[dict get $ccomp y] - [dict get $ccomp strip_half]}] 0.33
readout_stack $x_comp $y_comp 0.2 0
set y_plate [dict get $ccomp y]
rect metal3 [expr {[dict get $ccomp contact] - 0.76}] [expr {$y_plate - 0.2}] \
            [expr {$rise(vref) + 0.2}] [expr {$y_plate + 0.2}]
via2 $rise(vref) $y_plate

# ----------------------------------------------------------------------------
# Terminal tracks
# ----------------------------------------------------------------------------
# Every switch terminal rises on metal2 to its net's track. The nets from
# the array and the band enter from the bus on the left, comp, c_slow and
# the resistors' vref from above, and vref from its riser on the right.
lassign [lindex [dict get $switch_pins a_slow] 0] x y
vwire metal2 $x $y $y_head 0.32

set feed(a)      [list $bus(a) $line_y(a)]
set feed(c)      [list $bus(c) $line_y(c)]
set feed(b)      [list $bus(b) $line_y(b)]
set feed(vref)   [list $bus(vref) $line_y(vref) $bus(vref) $y_ref $x_ref $y_head \
                      $rise(vref) $band_y(vref)]
set feed(ro_out) [list $bus(ro_out) $y_out]
set feed(vint)   [list $bus(vint) 0]
set feed(vsum)   [list $bus(vsum) 0]
set feed(comp)   [list $x_comp $y_comp]
set feed(c_slow) [list $x_c_slow $y_head]
foreach net $track_nets {
    set y $track_y($net)
    set xs {}
    foreach pin [dict get $switch_pins $net] {
        lassign $pin x y0
        vwire metal2 $x $y0 $y 0.32
        via2 $x $y
        lappend xs $x
    }
    foreach {x y0} $feed($net) {
        vwire metal2 $x $y0 $y 0.32
        via2 $x $y
        lappend xs $x
    }
    readout_line metal3 $y $xs
}
via2 $rise(vref) $band_y(vref)
vwire metal2 $rise(vref) $track_y(vref) $y_plate 0.32

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
# The NMOS rings tie to a vss riser beside the bus, which also screens vsum
# from the logic and from phi_z1; the PMOS rings tie to a vdd riser on the
# right. vint and vsum rise on either side of a grounded line, because any
# coupling between them adds to Cint.
vwire metal2 $bus(ground) $band_y(vss) [expr {$axis + 2.0}] 0.32
via2 $bus(ground) $band_y(vss)
vwire metal2 $bus(screen) $band_y(vss) [expr {$track_y(vsum) + 0.5}] 0.32
via2 $bus(screen) $band_y(vss)
foreach ring [list $ring_na $ring_nb $ring_sn] {
    set y [expr {[lindex $ring 1] + 0.3}]
    hwire metal1 $bus(ground) [expr {[lindex $ring 0] + 0.3}] $y 0.5
    via1 $bus(ground) $y
}
vwire metal2 $rise(vdd) $band_y(vdd) [expr {[lindex $ring_sp 1] + 0.3}] 0.32
via2 $rise(vdd) $band_y(vdd)
foreach ring [list $ring_p $ring_sp] {
    set y [expr {[lindex $ring 1] + 0.3}]
    hwire metal1 [expr {[lindex $ring 2] - 0.3}] $rise(vdd) $y 0.5
    via1 $rise(vdd) $y
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set x_label 40.0
set ports [list \
    vdd        metal3 $x_label $band_y(vdd) \
    vss        metal3 $x_label $band_y(vss) \
    vint       metal2 $bus(vint) 0 \
    vsum       metal2 $bus(vsum) 0 \
    vref       metal3 $x_label $band_y(vref) \
    ro_out     metal2 [expr {$x_ota + 70.89}] $cell_top \
    x          metal4 $x_rise $cell_top \
    x_sense    metal2 [expr {$x_ota + 20.88}] $cell_top \
    ibias      metal2 $bus(ibias) 0 \
    power_down metal3 $x_label $band_y(power_down) \
    zero       metal3 $x_label $band_y(zero)]
label_ports $ports $cell_top

# p is no port, but the loop bench reaches it by name
set y [expr {$p_strap + 20.0}]
box [u [expr {$p_rise - 0.1}]] [u $y] [u [expr {$p_rise + 0.1}]] [u [expr {$y + 0.4}]]
label p c metal4

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
gds write readout.gds
quit -noprompt
