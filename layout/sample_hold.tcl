# ============================================================================
# sample_hold.tcl  Drawn sample-and-hold from the kit's device generators
# ============================================================================
# Run from build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     ../../layout/sample_hold.tcl

drc off
units internal
snap internal
load sample_hold
source [file join [file dirname [info script]] draw.tcl]

set nlvt sky130_fd_pr__nfet_01v8_lvt
set lvt  sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set hvt  sky130_fd_pr__pfet_01v8_hvt

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Ch lies on the left as two units with their top-plate strips facing each
# other across the gap, and out runs along the top edge to the switches.
# The switches stand under that strap with out at their upper ends and
# their gates at the lower ends, so the phase lines arrive from below along
# the band and never run beside out. The series resistor stands over the
# readout's ro_out pin, and the phase logic fills the right.
set cell_top    38.0
set cap_size    22.2
set cap_y       24.7     ;# unit centres
set cap_x       {13.5 38.76}
set y_strap     36.8     ;# out along the top edge
set switch_top  33.5     ;# switch diffusion tops
set switch_ring {30.2 35.3}
set x_out       61.0     ;# out riser between the two switch rings
set x_ro_out    75.39    ;# readout's ro_out pin
set segment     20.0     ;# resistor segment length
set y_resistor  13.4     ;# resistor bottom edge
set logic_x0    84.5     ;# left diffusion edge of the logic columns
set y_nmos      12.6     ;# logic row bottoms
set y_pmos      22.0
set ring_n      {11.0 15.1}
set ring_p      {19.9 25.2}
set ring_gap    1.8      ;# ring outer edge to diffusion

# phase lines in the channel above the band, and logic channel levels
set phase_y(phi_bot)   10.9
set phase_y(phi_top)   11.7
set phase_y(phi_top_b) 12.5
set level(jog)  15.5
set level(a)    16.3
set level(b)    17.1
set level(c)    17.9
set level(d)    18.7
set level(e)    19.5

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
# Joins every pin of a net at level y; metal3 levels get a via2 on each pin
proc hold_connect {pins net layer y} {
    set xs {}
    foreach pin [dict get $pins $net] {
        lassign $pin x y1 y2
        set low  [expr {min($y1, $y2)}]
        set high [expr {max($y1, $y2)}]
        if {$y < $low}  { vwire metal2 $x $y $low 0.32 }
        if {$y > $high} { vwire metal2 $x $high $y 0.32 }
        if {$layer eq "metal3"} { via2 $x $y }
        lappend xs $x
    }
    set xs [lsort -real $xs]
    set half [expr {$layer eq "metal3" ? 0.2 : 0.16}]
    rect $layer [expr {[lindex $xs 0] - $half}] [expr {$y - $half}] \
                [expr {[lindex $xs end] + $half}] [expr {$y + $half}]
}

# Via stack from metal2 to metal4, its metal3 pad long enough for the area
# rule
proc hold_stack {x y} {
    stack $x $y 2 4
    rect metal3 [expr {$x - 0.35}] [expr {$y - 0.2}] [expr {$x + 0.35}] [expr {$y + 0.2}]
}

# ----------------------------------------------------------------------------
# Column band
# ----------------------------------------------------------------------------
foreach slot {vss vdd vref sample} { band_line $slot }

# ----------------------------------------------------------------------------
# Hold capacitor
# ----------------------------------------------------------------------------
# Each unit's top plate is contacted by one strip at its inner edge, so the
# strips of out face each other, and each bottom plate has its contact on
# the outer edge. A metal3 bridge joins the bottom plates across the gap.
set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
                [list w $cap_size l $cap_size ccov +1 bconnect 0]]
lassign $cap_x x1 x2
generate sky130_fd_pr__cap_mim_m3_1 xch1 $params $x1 $cap_y h
generate sky130_fd_pr__cap_mim_m3_1 xch2 $params $x2 $cap_y

# generator geometry about the unit centre, unmirrored
set plate_half  [expr {($cap_size + 1.86) / 2.0}]
set strip_x     11.47
set strip_half  [expr {$cap_size / 2.0 - 0.195}]
set strip_left  [expr {$x1 + $strip_x}]
set strip_right [expr {$x2 - $strip_x}]

foreach x [list $strip_left $strip_right] {
    vwire metal4 $x [expr {$cap_y + $strip_half}] [expr {$y_strap + 0.2}] 0.33
}
rect metal3 [expr {$x1 + $plate_half - 0.2}] [expr {$cap_y - 2.0}] \
            [expr {$x2 - $plate_half + 0.2}] [expr {$cap_y + 2.0}]
set plate_right [expr {$x2 + $plate_half}]

# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------
# XSbot, XDmyn and XStopn in the p-tap ring, XStopp and XDmyp in the n-tap
# ring. Each dummy stands beside its switch with both strips on out. The
# tops are aligned, so out is one line across the upper strip ends.
#        inst    model  W    L     x      left    right   gate
set switches {
    {xsbot  nlvt   1    0.15  54.0   bottom  vref    phi_bot}
    {xdmyn  nlvt   0.5  0.15  56.0   out     out     phi_top_b}
    {xstopn nlvt   1    0.15  58.0   out     top_in  phi_top}
    {xstopp lvt    1    0.35  63.9   top_in  out     phi_top_b}
    {xdmyp  lvt    0.5  0.35  65.9   out     out     phi_top}
}
set y_top_in [expr {[lindex $switch_ring 0] + 1.0}]
foreach entry $switches {
    lassign $entry inst model w l x left right gate
    set d [device $inst [set $model] $w $l $x [expr {$switch_top - $w / 2.0}]]
    strip_run [gate_via $d bottom] $phase_y($gate) via2
    set half [expr {($l + 0.58) / 2.0}]
    lappend ring_x($model) [expr {$x - $half - $ring_gap}] [expr {$x + $half + $ring_gap}]
    foreach side {left right} net [list $left $right] {
        switch -- $net {
            out    { lappend out_x [lindex [strip_via $d $side top] 0] }
            bottom { set bottom_via [strip_via $d $side top] }
            vref   { strip_run [strip_via $d $side bottom] $band_y(vref) via2 }
            top_in {
                set point [strip_via $d $side bottom]
                strip_run $point $y_top_in via2
                lappend top_in_x [lindex $point 0]
            }
        }
    }
}
foreach model {nlvt lvt} {
    set ring($model) [list [tcl::mathfunc::min {*}$ring_x($model)] [lindex $switch_ring 0] \
                           [tcl::mathfunc::max {*}$ring_x($model)] [lindex $switch_ring 1]]
}
tap_ring psd psc {}    {*}$ring(nlvt)
tap_ring nsd nsc nwell {*}$ring(lvt)

# out across the upper strip ends and up to the strap and the port
set y_out [expr {$switch_top - 0.16}]
hwire metal2 [expr {[tcl::mathfunc::min {*}$out_x] - 0.16}] \
             [expr {[tcl::mathfunc::max {*}$out_x] + 0.16}] $y_out 0.32
vwire metal2 $x_out $y_out $cell_top 0.32
hold_stack $x_out $y_strap
hwire metal4 [expr {$strip_left - 0.165}] [expr {$x_out + 0.2}] $y_strap 0.4

# bottom plate to XSbot
lassign $bottom_via x y
via2 $x $y
hwire metal3 [expr {$plate_right - 0.2}] $x $y 0.4

# ring ties down to the band
set x_tie [expr {[lindex $ring(nlvt) 0] + 0.3}]
vwire metal2 $x_tie $band_y(vss) [expr {[lindex $switch_ring 0] + 0.3}] 0.32
via2 $x_tie $band_y(vss)
via1 $x_tie [expr {[lindex $switch_ring 0] + 0.3}]
set x_tie [expr {[lindex $ring(lvt) 2] - 0.3}]
vwire metal2 $x_tie $band_y(vdd) [expr {[lindex $switch_ring 0] + 0.3}] 0.32
via2 $x_tie $band_y(vdd)
via1 $x_tie [expr {[lindex $switch_ring 0] + 0.3}]

# ----------------------------------------------------------------------------
# Series resistor
# ----------------------------------------------------------------------------
# Ten segments of 20 um joined at alternate ends, so that both ends are at
# the bottom: ro_out on the right over the readout's pin, top_in on the
# left, rising over the first segment to the switches.
set count [expr {int(200 / $segment)}]
set x_first [expr {[lindex $ring(lvt) 2] + 2.0}]
set x_resistor [expr {$x_first + ($count - 1) * 0.415}]
set p [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
           [list w 0.35 l $segment nx $count guard 0]]
generate sky130_fd_pr__res_high_po_0p35 xrtop $p $x_resistor \
    [expr {$y_resistor + $segment / 2.0 + 2.05}]

set y_far [expr {$y_resistor + $segment + 4.1}]
for {set k 0} {$k < $count - 1} {incr k} {
    set xa [expr {$x_first + $k * 0.83 - 0.125}]
    set xb [expr {$x_first + ($k + 1) * 0.83 + 0.125}]
    if {$k % 2 == 0} {
        rect metal1 $xa [expr {$y_far - 0.4}] $xb $y_far
    } else {
        rect metal1 $xa $y_resistor $xb [expr {$y_resistor + 0.4}]
    }
}
set y_head [expr {$y_resistor + 1.2}]
set x_last [expr {$x_first + ($count - 1) * 0.83}]
via1 $x_first $y_head
via1 $x_last $y_head

vwire metal2 $x_first $y_head $y_top_in 0.32
via2 $x_first $y_top_in
lappend top_in_x $x_first
hwire metal3 [tcl::mathfunc::min {*}$top_in_x] [tcl::mathfunc::max {*}$top_in_x] $y_top_in 0.4

vwire metal2 $x_ro_out 0 $y_head 0.32
hwire metal2 $x_ro_out $x_last $y_head 0.32

# ----------------------------------------------------------------------------
# Phase logic
# ----------------------------------------------------------------------------
# One tier of columns, each an NMOS under its PMOS with the gates and the
# shared outputs joined on metal2 across the channel between the rings.
# Strip tags: a net routed in the channel, vss/vdd tied to the ring at the
# far end, or jumper (joined at the far end to the next column).
#        L     NMOS   W     PMOS   W     N left    N right   P left  P right    gate
set tier {
    {0.15  xlbn   0.42  xlbp   0.84  vss       s_b       vdd     s_b        sample}
    {0.15  xlsn   0.42  xlsp   0.84  vss       s         vdd     s          s_b}
    {2     xd1an  0.42  xd1ap  0.84  vss       d1_b      vdd     d1_b       s}
    {2     xd1bn  0.42  xd1bp  0.84  vss       d1        vdd     d1         d1_b}
    {2     xd2an  0.42  xd2ap  0.84  vss       d2_b      vdd     d2_b       d1}
    {2     xd2bn  0.42  xd2bp  0.84  vss       d2        vdd     d2         d2_b}
    {0.15  xg1na  0.84  xg1pa  0.84  phi_bot   jumper    phi_bot vdd        s_b}
    {0.15  xg1nb  0.84  xg1pb  0.84  jumper    vss       vdd     phi_bot    d2}
    {0.15  xg2na  0.42  xg2pa  1.68  phi_top_b vss       vdd     jumper     s}
    {0.15  xg2nb  0.42  xg2pb  1.68  vss       phi_top_b jumper  phi_top_b  d1}
    {0.15  xg2in  0.42  xg2ip  0.84  vss       phi_top   vdd     phi_top    phi_top_b}
}
set n_entries {}
set p_entries {}
foreach column $tier {
    lassign $column l n_inst n_w p_inst p_w
    lappend n_entries [list $n_inst $nfet $n_w $l]
    lappend p_entries [list $p_inst $hvt $p_w $l]
}
device_row device $logic_x0 $y_nmos bottom $n_entries
device_row device $logic_x0 $y_pmos bottom $p_entries
set n_bar [expr {[lindex $ring_n 0] + 0.3}]
set p_bar [expr {[lindex $ring_p 1] - 0.3}]

# gates, ties, jumpers and the channel pins of each net as {x y1 y2}
set pins [dict create]
set count [llength $tier]
for {set k 0} {$k < $count} {incr k} {
    lassign [lindex $tier $k] l n_inst n_w p_inst p_w n_left n_right p_left p_right gate
    set next [lindex $tier [expr {$k + 1}]]
    set a [gate_via $device($n_inst) top]
    set b [gate_via $device($p_inst) bottom]
    vwire metal2 [lindex $a 0] [lindex $a 1] [lindex $b 1] 0.32
    dict lappend pins $gate [list [lindex $a 0] [lindex $a 1] [lindex $b 1]]

    foreach side {left right} n_tag [list $n_left $n_right] p_tag [list $p_left $p_right] {
        set ends {}
        foreach row {n p} tag [list $n_tag $p_tag] end {top bottom} far {bottom top} \
                bar [list $n_bar $p_bar] {
            set inst [set ${row}_inst]
            switch -- $tag {
                vss - vdd { strip_tie $device($inst) $side $far $bar }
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
            vwire metal2 $x $y1 [lindex $two 2] 0.32
            dict lappend pins $net [list $x $y1 [lindex $two 2]]
        } else {
            foreach one $ends {
                lassign $one net x y1
                dict lappend pins $net [list $x $y1 $y1]
            }
        }
    }
}

set logic_right [expr {[dict get $device(xg2in) x] + 0.365}]
set ring_left   [expr {$logic_x0 - $ring_gap}]
set ring_right  [expr {$logic_right + $ring_gap}]
tap_ring psd psc {}    $ring_left [lindex $ring_n 0] $ring_right [lindex $ring_n 1]
tap_ring nsd nsc nwell $ring_left [lindex $ring_p 0] $ring_right [lindex $ring_p 1]

# channel
foreach {net layer lane} {
    d1_b      metal2 jog
    d2_b      metal2 jog
    s_b       metal3 a
    phi_top_b metal3 a
    s         metal3 b
    d1        metal3 c
    d2        metal3 d
    phi_bot   metal3 e
} {
    hold_connect $pins $net $layer $level($lane)
}

# sample up from its band line to the buffer gate
lassign [lindex [dict get $pins sample] 0] x y
vwire metal2 $x $band_y(sample) $y 0.32
via2 $x $band_y(sample)

# phase lines from the NMOS output strips down to the channel above the
# band and along it to the switch gates
foreach {net inst side} {phi_bot xg1na left phi_top_b xg2nb right phi_top xg2in right} {
    set d $device($inst)
    set x [expr {[dict get $d $side] + ($side eq "left" ? -0.3 : 0.3)}]
    vwire metal2 $x $phase_y($net) [expr {[dict get $d top] - 0.16}] 0.32
    via2 $x $phase_y($net)
    set phase_end($net) $x
}
foreach net {phi_bot phi_top phi_top_b} {
    set xs {}
    foreach entry $switches {
        if {[lindex $entry 7] eq $net} { lappend xs [lindex $entry 4] }
    }
    hwire metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$phase_end($net) + 0.2}] \
        $phase_y($net) 0.4
}

# rings to the band
set x_tie [expr {$ring_right - 0.3}]
vwire metal2 $x_tie $band_y(vss) $n_bar 0.32
via2 $x_tie $band_y(vss)
via1 $x_tie $n_bar
set x_tie [expr {$ring_left + 0.3}]
set y_tie [expr {[lindex $ring_p 0] + 0.3}]
vwire metal2 $x_tie $band_y(vdd) $y_tie 0.32
via2 $x_tie $band_y(vdd)
via1 $x_tie $y_tie

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set x_label 1.0
set ports [list \
    vdd    metal3 $x_label  $band_y(vdd) \
    vss    metal3 $x_label  $band_y(vss) \
    ro_out metal2 $x_ro_out 0 \
    out    metal2 $x_out    $cell_top \
    vref   metal3 $x_label  $band_y(vref) \
    sample metal3 $x_label  $band_y(sample)]
label_ports $ports $cell_top

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
gds write sample_hold.gds
quit -noprompt
