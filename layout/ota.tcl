# ============================================================================
# ota.tcl  Folded-cascode OTA cell from the kit's device generators
# ============================================================================
# Run alone from build/layout it writes ota.gds:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     ../../layout/ota.tcl
# Sourced from a block script it leaves cell ota in memory for getcell and
# returns to the cell that was being edited.

source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Placement and wiring helpers
# ----------------------------------------------------------------------------
# Metal1 bar over the gate pads on one side of a set of devices
proc ota_bar {devices end x1 x2} {
    set edge [dict get [lindex $devices 0] pad_$end]
    set outer [expr {$end eq "top" ? $edge + 0.34 : $edge - 0.34}]
    foreach device $devices {
        set x [dict get $device x]
        set half [dict get $device pad_half]
        rect metal1 [expr {$x - $half}] $edge [expr {$x + $half}] $outer
    }
    rect metal1 $x1 $edge $x2 $outer
    return [expr {($edge + $outer) / 2.0}]
}

proc ota_draw {} {
    set lvt  sky130_fd_pr__pfet_01v8_lvt
    set svt  sky130_fd_pr__pfet_01v8
    set hvt  sky130_fd_pr__pfet_01v8_hvt
    set nfet sky130_fd_pr__nfet_01v8

    # ------------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------------
    # The mirror, its cascodes and the NMOS cascodes stand in four aligned
    # columns from xc, so mirror and out rise straight between the rows and
    # meet only at one crossing. The input pair sits left of the NMOS group
    # with its drains level with the fold lines.
    set xc       50.18   ;# left diffusion edge of the cascode columns
    set p1_top   11.1    ;# mirror row, tops
    set p2_top   20.5    ;# PMOS cascode and bias row, tops
    set n1_base  25.4    ;# NMOS cascode and bias row, bottoms
    set n2_base  32.8    ;# folding sinks, bottoms
    set q2_top   29.6    ;# lower input pair row, tops
    set q1_base  32.2    ;# upper input pair row, bottoms
    set y_fold1  29.8
    set y_fold2  31.8
    set y_gap    23.1    ;# out and power_down between the wells
    set y_cross  22.1    ;# vcp across the PMOS ring
    set y_pdb    2.1
    set y_tail   18.0
    set cell_top 49.0

    # Strips on the high-impedance nodes keep their metal1 only at the end
    # where the via lands (+1 at the bottom, -1 at the top) and run on local
    # interconnect, because a full-length metal1 strip adds about 0.1 fF/um
    # against the gate and the well beside it. On an nf=1 device the
    # generator's drain is the left strip.
    set top_left     {viadrn -1}
    set top_right    {viasrc -1}
    set bottom_left  {viadrn +1}
    set bottom_right {viasrc +1}

    # ------------------------------------------------------------------------
    # PMOS rows
    # ------------------------------------------------------------------------
    # Row left edges are set so that the first cascode column starts at xc.
    # Mirror halves ABBA, each column's cascode above it
    device_row device [expr {$xc - 2.33}] $p1_top top [list \
        [list xminp $hvt 0.84 0.15] [list gap 1.6] \
        [list xmp3a $lvt 8 2 [concat $bottom_left $top_right]] \
        [list xmp4a $lvt 8 2 [concat $top_left $bottom_right]] \
        [list xmp4b $lvt 8 2 [concat $bottom_left $top_right]] \
        [list xmp3b $lvt 8 2 [concat $top_left $bottom_right]] [list gap 1.6] \
        [list xmsm  $svt 0.42 0.15]]

    # Bias mirror from ibias, power-down pull-ups and the cascode columns
    set p2_left [expr {$xc - 24.56}]
    device_row device $p2_left $p2_top top [list \
        [list xmpt  $lvt 10 2] [list xmpb $lvt 2 2] \
        [list xmpbn $lvt 1 2]  [list xmpcn $lvt 0.5 2] [list gap 1.6] \
        [list xmsb  $svt 0.42 0.15] [list xmscp $svt 0.42 0.15] [list gap 1.6] \
        [list xmpcb $lvt 0.42 4] \
        [list xmpc3a $lvt 8 2 [concat $top_left $bottom_right]] \
        [list xmpc4a $lvt 8 2 [concat $bottom_left $top_right]] \
        [list xmpc4b $lvt 8 2 [concat $top_left $bottom_right]] \
        [list xmpc3b $lvt 8 2 [concat $bottom_left $top_right]]]

    # ------------------------------------------------------------------------
    # NMOS rows
    # ------------------------------------------------------------------------
    set n1_left [expr {$xc - 25.93}]
    device_row device $n1_left $n1_base bottom [list \
        [list xminn $nfet 0.42 0.15] [list xmsbn $nfet 0.42 0.15] \
        [list xmnb  $nfet 6 4] [list xmncp $nfet 3 4] \
        [list xmscn $nfet 0.42 0.15] [list xmncb $nfet 0.42 8] \
        [list xmnc1a $nfet 4 2 [concat $bottom_left $top_right]] \
        [list xmnc2a $nfet 4 2 [concat $top_left $bottom_right]] \
        [list xmnc2b $nfet 4 2 [concat $bottom_left $top_right]] \
        [list xmnc1b $nfet 4 2 [concat $top_left $bottom_right]]]

    # Folding sinks ABBAABBA, from the left end so that the fold lines stay
    # short
    set sinks {xmn1a xmn2a xmn2b xmn1b xmn1c xmn2c xmn2d xmn1d}
    set entries {}
    foreach inst $sinks side {left right left right left right left right} {
        lappend entries [list $inst $nfet 10.5 4 [set bottom_$side]]
    }
    set n2_right [device_row device $n1_left $n2_base bottom $entries]

    # ------------------------------------------------------------------------
    # Input pair
    # ------------------------------------------------------------------------
    # Four units a side, ABBA over BAAB with a dummy at each row end. The
    # upper row drains on the right and the lower row on the left, so no
    # fold1 strip faces a fold2 strip and every unit reaches its fold line
    # without crossing another.
    set pair_left [expr {$xc - 46.78}]
    set unit [list $lvt 12.5 1]
    set pair_upper {xmd1 xm1a xm2a xm2b xm1b xmd2}
    set pair_lower {xmd3 xm2c xm1c xm1d xm2d xmd4}
    foreach row [list $pair_upper $pair_lower] ybase [list $q1_base $q2_top] align {bottom top} {
        set entries {}
        set drain [expr {$align eq "bottom" ? $bottom_right : $top_left}]
        foreach inst $row {
            lappend entries [list $inst {*}$unit [expr {[string match xmd* $inst] ? {} : $drain}]]
        }
        set pair_right [device_row device $pair_left $ybase $align $entries]
    }

    # ------------------------------------------------------------------------
    # Tap rings and wells
    # ------------------------------------------------------------------------
    set p_ring [list [expr {$p2_left - 2.0}] 0.9 [expr {[dict get $device(xmsm) x] + 0.365 + 2.0}] 22.4]
    set n_ring [list [expr {$n1_left - 2.0}] 23.8 [expr {$n2_right + 2.0}] 44.9]
    set q_ring [list [expr {$pair_left - 2.0}] 13.8 [expr {$pair_right + 2.0}] 48.0]
    tap_ring nsd nsc nwell {*}$p_ring
    tap_ring psd psc {}    {*}$n_ring
    tap_ring nsd nsc nwell {*}$q_ring
    lassign $p_ring px1 py1 px2 py2
    lassign $n_ring nx1 ny1 nx2 ny2
    lassign $q_ring qx1 qy1 qx2 qy2
    set p_bottom [expr {$py1 + 0.3}]
    set p_top    [expr {$py2 - 0.3}]
    set n_bottom [expr {$ny1 + 0.3}]
    set n_top    [expr {$ny2 - 0.3}]

    # ------------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------------
    foreach inst {xmp3a xmp4b} { strip_run [strip_via $device($inst) left bottom] $p_bottom via1 }
    foreach inst {xmp4a xmp3b} { strip_run [strip_via $device($inst) right bottom] $p_bottom via1 }
    foreach {inst side} {xmpt left xmpb left xmpbn left xmpcn left xmsb right xmscp left xmpcb left} {
        strip_run [strip_via $device($inst) $side top] $p_top via1
    }
    strip_run [strip_via $device(xminp) right bottom] $p_bottom via1
    strip_run [strip_via $device(xmsm) right bottom] $p_bottom via1

    foreach {inst side} {xminn right xmsbn left xmnb right xmncp left xmscn left xmncb right} {
        strip_run [strip_via $device($inst) $side bottom] $n_bottom via1
    }
    foreach inst {xmn1a xmn2b xmn1c xmn2d} { strip_run [strip_via $device($inst) right top] $n_top via1 }
    foreach inst {xmn2a xmn1b xmn2c xmn1d} { strip_run [strip_via $device($inst) left top] $n_top via1 }

    # ------------------------------------------------------------------------
    # Mirror and PMOS cascodes
    # ------------------------------------------------------------------------
    set column_left  [dict get $device(xmpc3a) left]
    set column_right [dict get $device(xmpc3b) right]
    set y_mirror [ota_bar [list $device(xmp3a) $device(xmp4a) $device(xmp4b) $device(xmp3b)] top \
                      [expr {$column_left - 0.16}] [expr {$column_right + 0.16}]]

    # top1 and top2 from each mirror half to the cascode above it, the two
    # halves of each joined between the rows
    set y_top1 [expr {$p1_top + 1.15}]
    set y_top2 [expr {$p1_top + 0.4}]
    foreach {lower upper side} {xmp3a xmpc3a right xmp4a xmpc4a left xmp4b xmpc4b right xmp3b xmpc3b left} {
        set from [strip_via $device($lower) $side top]
        set to   [strip_via $device($upper) $side bottom]
        vwire metal2 [lindex $from 0] [lindex $from 1] [lindex $to 1] 0.32
        via2 [lindex $from 0] [expr {[string match *3? $lower] ? $y_top1 : $y_top2}]
    }
    hwire metal3 [dict get $device(xmp3a) right] [dict get $device(xmp3b) left] $y_top1 0.4
    hwire metal3 [dict get $device(xmp4a) left] [dict get $device(xmp4b) right] $y_top2 0.4

    # mirror rises on the outer strips to the NMOS cascodes
    foreach {pmos nmos side} {xmpc3a xmnc1a left xmpc3b xmnc1b right} {
        set x [dict get $device($pmos) $side]
        via1 $x $y_mirror
        strip_via $device($pmos) $side top
        set to [strip_via $device($nmos) $side bottom]
        vwire metal2 $x $y_mirror [lindex $to 1] 0.32
    }

    # mirror pull-up
    set from [strip_via $device(xmsm) left top]
    hwire metal2 $column_right [lindex $from 0] [lindex $from 1] 0.32
    vwire metal2 $column_right [lindex $from 1] $y_mirror 0.32

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------
    set x_out [expr {$nx2 + 1.0}]
    foreach {pmos nmos side} {xmpc4a xmnc2a right xmpc4b xmnc2b left} {
        set from [strip_via $device($pmos) $side top]
        set to   [strip_via $device($nmos) $side bottom]
        vwire metal2 [lindex $from 0] [lindex $from 1] [lindex $to 1] 0.32
        via2 [lindex $from 0] $y_gap
    }
    hwire metal3 [dict get $device(xmpc4a) right] $x_out $y_gap 0.4
    via2 $x_out $y_gap
    vwire metal2 $x_out $y_gap $cell_top 0.32

    # ------------------------------------------------------------------------
    # Folding nodes
    # ------------------------------------------------------------------------
    foreach {inst side} {xmnc1a right xmnc2a left xmnc2b right xmnc1b left} {
        set y [expr {[string match xmnc1* $inst] ? $y_fold1 : $y_fold2}]
        strip_run [strip_via $device($inst) $side top] $y via2
    }
    foreach inst $sinks side {left right left right left right left right} {
        set y [expr {[string match xmn1* $inst] ? $y_fold1 : $y_fold2}]
        strip_run [strip_via $device($inst) $side bottom] $y via2
    }
    foreach inst {xm1a xm2a xm2b xm1b} {
        set y [expr {[string match xm1* $inst] ? $y_fold1 : $y_fold2}]
        strip_run [strip_via $device($inst) right bottom] $y via2
    }
    foreach inst {xm2c xm1c xm1d xm2d} {
        set y [expr {[string match xm1* $inst] ? $y_fold1 : $y_fold2}]
        strip_run [strip_via $device($inst) left top] $y via2
    }
    set fold_left [expr {[dict get $device(xm2c) left] - 0.2}]
    set fold1_right [expr {max([dict get $device(xmn1d) right], [dict get $device(xmnc1b) left]) + 0.2}]
    set fold2_right [expr {max([dict get $device(xmn2d) left], [dict get $device(xmnc2b) right]) + 0.2}]
    hwire metal3 $fold_left $fold1_right $y_fold1 0.4
    hwire metal3 $fold_left $fold2_right $y_fold2 0.4

    # ------------------------------------------------------------------------
    # Tail
    # ------------------------------------------------------------------------
    # Sources on a metal2 bar through the middle of each pair row, tied to
    # the pair's own ring
    foreach row [list $pair_upper $pair_lower] side {left right} {
        set y [dict get $device([lindex $row 0]) y]
        foreach inst $row {
            if {[string match xmd* $inst]} {
                via1 [dict get $device($inst) left] $y
                via1 [dict get $device($inst) right] $y
            } else {
                via1 [dict get $device($inst) $side] $y
            }
        }
        hwire metal2 [expr {$qx1 + 0.3}] [expr {$qx2 - 0.3}] $y 0.32
        via1 [expr {$qx1 + 0.3}] $y
        via1 [expr {$qx2 - 0.3}] $y
    }
    foreach inst {xmd1 xmd2} { tie_gate $device($inst) right top }
    foreach inst {xmd3 xmd4} { tie_gate $device($inst) right bottom }

    set x [dict get $device(xmpt) right]
    via1 $x $y_tail
    via2 $x $y_tail
    hwire metal3 [expr {$qx2 - 0.3}] $x $y_tail 0.4
    stack [expr {$qx2 - 0.3}] $y_tail 1 3

    # ------------------------------------------------------------------------
    # Inputs
    # ------------------------------------------------------------------------
    # Gates of the upper row meet above it and those of the lower row below
    # it. inp joins the two on the left and inn on the right.
    set x_inp [expr {$qx1 - 1.2}]
    set x_inn [expr {$qx2 + 1.0}]
    set top_inp    [expr {$qy2 - 2.0}]
    set top_inn    [expr {$qy2 - 1.2}]
    set bottom_inp [expr {$qy1 + 2.0}]
    set bottom_inn [expr {$qy1 + 1.2}]
    foreach inst {xm1a xm1b} { strip_run [gate_via $device($inst) top] $top_inp via2 }
    foreach inst {xm2a xm2b} { strip_run [gate_via $device($inst) top] $top_inn via2 }
    foreach inst {xm1c xm1d} { strip_run [gate_via $device($inst) bottom] $bottom_inp via2 }
    foreach inst {xm2c xm2d} { strip_run [gate_via $device($inst) bottom] $bottom_inn via2 }
    hwire metal3 $x_inp [dict get $device(xm1b) x] $top_inp 0.4
    hwire metal3 $x_inp [dict get $device(xm1d) x] $bottom_inp 0.4
    hwire metal3 [dict get $device(xm2a) x] $x_inn $top_inn 0.4
    hwire metal3 [dict get $device(xm2c) x] $x_inn $bottom_inn 0.4
    foreach x [list $x_inp $x_inp $x_inn $x_inn] y [list $top_inp $bottom_inp $top_inn $bottom_inn] {
        via2 $x $y
    }
    vwire metal2 $x_inp $bottom_inp $cell_top 0.32
    vwire metal2 $x_inn $bottom_inn $cell_top 0.32

    # ------------------------------------------------------------------------
    # Bias
    # ------------------------------------------------------------------------
    # ibias gates and the reference diode
    set x_ibias [expr {$px1 + 1.16}]
    set ibias_drain [strip_via $device(xmsb) left top]
    set y_ibias [ota_bar [list $device(xmpt) $device(xmpb) $device(xmpbn) $device(xmpcn)] top \
                     [expr {$x_ibias - 0.16}] [expr {[lindex $ibias_drain 0] + 0.16}]]
    tie_gate $device(xmpb) right top
    strip_run $ibias_drain $y_ibias via1
    via1 $x_ibias $y_ibias
    vwire metal2 $x_ibias 0 $y_ibias 0.32

    # vbn joins the sink gates above the sinks, away from the fold lines.
    # The diode and the vcp source reach it through the lower gate pads of
    # the sinks just above them.
    set first $device([lindex $sinks 0])
    set last  $device([lindex $sinks end])
    ota_bar [lmap inst $sinks {set device($inst)}] top \
        [expr {[dict get $first x] - [dict get $first pad_half]}] \
        [expr {[dict get $last x] + [dict get $last pad_half]}]
    foreach inst {xmnb xmncp} {
        set d $device($inst)
        set x1 [expr {[dict get $d x] - [dict get $d pad_half]}]
        set x2 [expr {[dict get $d x] + [dict get $d pad_half]}]
        foreach sink $sinks {
            set s $device($sink)
            set left  [expr {max($x1, [dict get $s x] - [dict get $s pad_half])}]
            set right [expr {min($x2, [dict get $s x] + [dict get $s pad_half])}]
            if {$right - $left >= 0.5} {
                rect metal1 $left [dict get $d pad_top] [expr {$left + 0.5}] [dict get $s pad_bottom]
                break
            }
        }
    }
    tie_gate $device(xmnb) left top
    set from [strip_via $device(xmpbn) right top]
    set to   [gate_via $device(xmncp) bottom]
    strip_run $from [lindex $to 1] ""
    hwire metal2 [lindex $from 0] [lindex $to 0] [lindex $to 1] 0.32
    set from [strip_via $device(xmsbn) right top]
    set to   [strip_via $device(xmnb) left bottom]
    hwire metal2 [lindex $from 0] [lindex $to 0] [lindex $from 1] 0.32
    vwire metal2 [lindex $to 0] [lindex $from 1] [lindex $to 1] 0.32

    # vcn from its PMOS source to the cascode diode and the cascode gates
    set vcn_drain [strip_via $device(xmncb) left bottom]
    ota_bar [list $device(xmncb) $device(xmnc1a) $device(xmnc2a) $device(xmnc2b) $device(xmnc1b)] bottom \
        [expr {[lindex $vcn_drain 0] - 0.16}] [expr {$column_right + 0.16}]
    tie_gate $device(xmncb) left bottom
    set from [strip_via $device(xmpcn) right top]
    set y_jog 21.9
    strip_run $from $y_jog ""
    hwire metal2 [lindex $from 0] [lindex $vcn_drain 0] $y_jog 0.32
    vwire metal2 [lindex $vcn_drain 0] $y_jog [lindex $vcn_drain 1] 0.32
    set from [strip_via $device(xmscn) right bottom]
    hwire metal2 [lindex $from 0] [lindex $vcn_drain 0] [lindex $from 1] 0.32

    # vcp from its NMOS source to the cascode diode and the cascode gates
    set vcp_drain [strip_via $device(xmscp) right top]
    set y_vcp [ota_bar [list $device(xmpcb) $device(xmpc3a) $device(xmpc4a) $device(xmpc4b) $device(xmpc3b)] top \
                   [expr {[lindex $vcp_drain 0] - 0.16}] [expr {$column_right + 0.16}]]
    tie_gate $device(xmpcb) right top
    via1 [lindex $vcp_drain 0] $y_vcp
    set from [strip_via $device(xmncp) right bottom]
    strip_run $from $y_cross via2
    hwire metal3 [lindex $from 0] [lindex $vcp_drain 0] $y_cross 0.4
    via2 [lindex $vcp_drain 0] $y_cross
    vwire metal2 [lindex $vcp_drain 0] [lindex $vcp_drain 1] $y_cross 0.32

    # ------------------------------------------------------------------------
    # Power-down
    # ------------------------------------------------------------------------
    # power_down rises from its pin through the inverter gate to the NMOS
    # pull-downs
    set x_pd [dict get $device(xminp) x]
    gate_via $device(xminp) top
    vwire metal2 $x_pd 0 $y_gap 0.32
    via2 $x_pd $y_gap
    set x_first [dict get $device(xminn) x]
    hwire metal3 $x_first $x_pd $y_gap 0.4
    foreach inst {xminn xmsbn xmscn} {
        strip_run [gate_via $device($inst) bottom] $y_gap via2
    }

    # pdb along the bottom of the PMOS well
    set x_pdb [expr {$nx1 + 0.3}]
    set from [strip_via $device(xminn) left bottom]
    hwire metal2 $x_pdb [lindex $from 0] [lindex $from 1] 0.32
    vwire metal2 $x_pdb $y_pdb [lindex $from 1] 0.32
    via2 $x_pdb $y_pdb
    set x_last [dict get $device(xmsm) x]
    hwire metal3 $x_pdb $x_last $y_pdb 0.4
    strip_run [gate_via $device(xmsm) bottom] $y_pdb via2
    strip_run [strip_via $device(xminp) left bottom] $y_pdb via2
    set d $device(xmsb)
    rect metal1 [expr {[dict get $d x] - 0.16}] [dict get $d pad_top] \
                [expr {[dict get $device(xmscp) x] + 0.16}] [expr {[dict get $d pad_top] + 0.5}]
    strip_run [gate_via $d top] $y_pdb via2

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    set x_vdd [expr {$px2 - 0.3}]
    vwire metal2 $x_vdd 0 $p_bottom 0.32
    via1 $x_vdd $p_bottom
    set x_vss [expr {$px2 + 1.8}]
    vwire metal2 $x_vss 0 $n_bottom 0.6
    via1 $x_vss $n_bottom

    set pins [list vdd $x_vdd 0 vss $x_vss 0 inp $x_inp $cell_top inn $x_inn $cell_top \
                   out $x_out $cell_top ibias $x_ibias 0 power_down $x_pd 0]
    set index 1
    foreach {net x y} $pins {
        set y1 [expr {$y == 0 ? 0 : $y - 0.4}]
        set y2 [expr {$y == 0 ? 0.4 : $y}]
        box [u [expr {$x - 0.16}]] [u $y1] [u [expr {$x + 0.16}]] [u $y2]
        label $net c metal2
        port make $index
        incr index
    }
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
set ota_caller [cellname list self]
drc off
units internal
snap internal
load ota
ota_draw

if {[file tail [lindex $argv end]] eq [file tail [info script]]} {
    select top cell
    gds write ota.gds
    quit -noprompt
}
if {$ota_caller ne "(UNNAMED)"} { load $ota_caller }
