# Guapix pixel core layout

# device sizes in um, as in the schematics
set size(pair)    {w 0.3 l 1}
set size(load)    {w 0.5 l 2}
set size(leaf)    {w 1 l 10}
set size(cascode) {w 4 l 1}
set size(switch)  {w 0.3 l 1}
set size(sp)      {w 0.3 l 1.2}
set size(sn)      {w 1 l 10}
set size(cfd)     {w 14 l 14}
set size(cbl)     {w 4.75 l 4.75}
set size(cdec)    {w 5 l 5}

# The pair and the mirror are each drawn as this many parallel units, in
# ABBA order between dummies (with 1, as A B between dummies). Keep 1 while
# the schematics draw them as one finger: a 0.25 um unit is a narrow device
# whose threshold and output conductance differ from one 0.5 um finger, and
# two of them gave the comparator 40 V/V of gain at tt against 29 V/V.
set units 1

# grid
set gap 0.6
set pitch 0.6
set track_w 0.2
set out build/layout
if {[info exists env(LAYOUT_OUT)]} {set out $env(LAYOUT_OUT)}

random seed 1
snap internal
drc off

source [file join [file dirname [file normalize [info script]]] draw.tcl]

file mkdir $out
cd $out

# comparator
new_cell comparator
set x0 2.2
set dummy_p [list sg13_lv_pmos [dict replace $size(load) w [expr {[dict get $size(load) w] / $units}]] VDD VDD VDD]
set dummy_unit [dict replace $size(pair) w [expr {[dict get $size(pair) w] / $units}]]
set row_p [concat [list $dummy_p] [matched sg13_lv_pmos $size(load) {MIR MIR VDD} {VDD MIR OUT1}] [list $dummy_p]]

# The pair's dummies reach VSS through the tap beside each, so that no VSS
# track runs along OUT1 under the pair.
set row_n [concat [list [list sg13_lv_nmos $dummy_unit VSS_L VSS VSS_L]] \
    [matched sg13_lv_nmos $size(pair) {MIR RAMP TAIL} {TAIL FD OUT1}] \
    [list [list sg13_lv_nmos $dummy_unit VSS_R VSS VSS_R]]]
set row_t [list [list sg13_lv_nmos $size(leaf) VSS VBN_TAIL LEAF] \
    [list sg13_lv_nmos $size(cascode) LEAF VBN_TAIL TAIL] \
    [list sg13_lv_nmos $size(switch) OUT1 AZ FD]]

# OUT1's strap keeps an empty slot on each side and its upper track one from
# MIR: OUT1's capacitance slows the trip more at the low end of FD's swing,
# and the slots took the drawn comparator's wiring on OUT1 from 10.3 to
# 8.4 fF. Slots in the lower channels would save 1.9 fF more but add 1.8 um
# to the pitch, and the longer column wires then leave a discharged read line
# at ss_cold within 10 % of half the supply at the read-out's sampling edge.
set nets(t_sd) {FD VSS OUT1 TAIL}
set nets(t_gate) {VBN_TAIL AZ}
set nets(n_gate) {RAMP VSS FD}
set nets(n_sd) {{VSS_L VSS_R} OUT1 MIR TAIL}
set nets(p_sd) {VDD MIR {} OUT1}
set nets(p_gate) {MIR VDD}

# stack rows and channels from the bottom
lassign [row_extent up $row_t] t_below t_above
set y_t_sd [track_span $nets(t_sd)]
set y_t [expr {$y_t_sd + $gap + $t_below}]
row t $y_t up $row_t $x0
set y_t_gate [expr {$y_t + $t_above + $gap}]
set y_n_gate [expr {$y_t_gate + [track_span $nets(t_gate)] + $pitch + $gap + [track_span $nets(n_gate)]}]
stack_np $y_n_gate $row_n $row_p $x0

set x_end [expr {max($rowend(t), $rowend(n), $rowend(p))}]

# Straps beside the rows, FD and OUT1 nearest to keep their tracks short.
# FD runs between two VSS straps to keep it off OUT1.
set strap_nets {VSS FD VSS_SHIELD {} OUT1 {} TAIL MIR RAMP AZ VBN_TAIL VDD}
set i 0
foreach net $strap_nets {
    set x_strap($net) [expr {$x_end + 1.6 + $i * 0.7}]
    set reach($net) $x_strap($net)
    incr i
}
set x_taps [list 0.8 [expr {$x_end + 0.5}]]
lappend reach(VSS) $x_strap(VSS_SHIELD) {*}$x_taps
lappend reach(VDD) {*}$x_taps
set reach(VSS_L) [lindex $x_taps 0]
set reach(VSS_R) [lindex $x_taps 1]

# Join the leaf to the cascode with metal1 across the gap instead of a
# track, to keep LEAF short.
lassign [lsearch -all -inline -index 0 $pins(t_sd) LEAF] leaf_a leaf_b
paint_rect metal1 [expr {[lindex $leaf_a 1] - 0.1}] [expr {$y_t - 0.1}] [expr {[lindex $leaf_b 1] + 0.1}] [expr {$y_t + 0.1}]
set pins(t_sd) [lsearch -all -inline -not -index 0 $pins(t_sd) LEAF]

channel t_sd $y_t_sd -1 $nets(t_sd)
channel t_gate $y_t_gate 1 $nets(t_gate)
channel n_gate $y_n_gate -1 $nets(n_gate)
channel n_sd $y_n_sd 1 $nets(n_sd)
channel p_sd $y_p_sd -1 $nets(p_sd)
channel p_gate $y_p_gate 1 $nets(p_gate)

# tap both ends of the rows
foreach x $x_taps side {VSS_L VSS_R} {
    tap p $x [expr {$y_t - 0.5}] [expr {$y_n + 0.5}] [list t_sd VSS n_gate VSS n_sd $side]
    tap n $x [expr {$y_p - 0.5}] [expr {$y_p + 0.5}] {p_sd VDD p_gate VDD}
}
paint_rect nwell -0.2 [expr {$y_p_sd + 0.2}] [expr {$x_end + 1.4}] [expr {$y_p_gate - 0.2}]

# C_FD over the devices
set cap_x [expr {$x_strap(VSS) - 1.0 - [dict get $size(cfd) w] / 2.0}]
set cap_y [expr {($y_t_sd + $y_p_gate) / 2.0}]
mim $size(cfd) $cap_x $cap_y $x_strap(FD) $x_strap(VSS) $cap_y

# join and label the nets
strap VSS $x_strap(VSS) {t_sd n_gate} 1 $cap_y
set track(t_sd,VSS_SHIELD) $track(t_sd,VSS)
set track(n_gate,VSS_SHIELD) $track(n_gate,VSS)
strap VSS_SHIELD $x_strap(VSS_SHIELD) {t_sd n_gate} 0 $cap_y
strap MIR $x_strap(MIR) {n_sd p_sd p_gate} 0
strap TAIL $x_strap(TAIL) {t_sd n_sd} 0
strap VBN_TAIL $x_strap(VBN_TAIL) {t_gate}
strap AZ $x_strap(AZ) {t_gate}
strap RAMP $x_strap(RAMP) {n_gate}
strap VDD $x_strap(VDD) {p_sd p_gate}
strap OUT1 $x_strap(OUT1) {t_sd n_sd p_sd}
strap FD $x_strap(FD) {t_sd n_gate} 1 $cap_y
array set comparator_straps [array get straps]
finish comparator

# second stage
new_cell second_stage
set row_n [list [list sg13_lv_nmos $size(sn) OUT2 VBN_SS VSS]]
set row_p [list [list sg13_lv_pmos $size(sp) OUT2 OUT1 VDD]]
set nets(n_gate) {VBN_SS}
set nets(n_sd) {OUT2 VSS}
set nets(p_sd) {VDD OUT2}
set nets(p_gate) {OUT1}

set y_n_gate 0
stack_np $y_n_gate $row_n $row_p $x0

# straps on both sides, one for each cap
set x_end [expr {max($rowend(n), $rowend(p))}]
set x_strap(VBN_SS) -2.5
set x_strap(VSS_LEFT) -1.5
set i 0
foreach net {VSS OUT2 VDD OUT1} {
    set x_strap($net) [expr {$x_end + 1.6 + $i * 0.7}]
    set reach($net) $x_strap($net)
    incr i
}
set reach(VBN_SS) $x_strap(VBN_SS)
set x_taps [list 0.8 [expr {$x_end + 0.5}]]
lappend reach(VSS) $x_strap(VSS_LEFT) {*}$x_taps
lappend reach(VDD) {*}$x_taps

channel n_gate $y_n_gate -1 $nets(n_gate)
channel n_sd $y_n_sd 1 $nets(n_sd)
channel p_sd $y_p_sd -1 $nets(p_sd)
channel p_gate $y_p_gate 1 $nets(p_gate)

# tap both ends of the rows
foreach x $x_taps {
    tap p $x [expr {$y_n - 0.5}] [expr {$y_n + 0.5}] {n_sd VSS}
    tap n $x [expr {$y_p - 0.5}] [expr {$y_p + 0.5}] {p_sd VDD}
}
paint_rect nwell -0.2 [expr {$y_p_sd + 0.2}] [expr {$x_end + 1.4}] [expr {$y_p_gate - 0.2}]

# C_DEC on the left, C_BL on the right
set cap_y [expr {($y_n_gate + $y_p_gate) / 2.0}]
set cdec_x [expr {$x_strap(VSS_LEFT) + 1.0 + [dict get $size(cdec) w] / 2.0}]
set cbl_x [expr {$x_strap(VSS) - 1.0 - [dict get $size(cbl) w] / 2.0}]
mim $size(cdec) $cdec_x $cap_y $x_strap(VBN_SS) $x_strap(VSS_LEFT) $cap_y
mim $size(cbl) $cbl_x $cap_y $x_strap(OUT2) $x_strap(VSS) $cap_y

# join and label the nets
strap VBN_SS $x_strap(VBN_SS) {n_gate} 1 $cap_y
set track(n_sd,VSS_LEFT) $track(n_sd,VSS)
strap VSS_LEFT $x_strap(VSS_LEFT) {n_sd} 0 $cap_y
strap VSS $x_strap(VSS) {n_sd} 1 $cap_y
strap OUT2 $x_strap(OUT2) {n_sd p_sd} 1 $cap_y
strap VDD $x_strap(VDD) {p_sd}
strap OUT1 $x_strap(OUT1) {p_gate}
array set second_straps [array get straps]
finish second_stage

# pixel core
# The second stage is mirrored so that its OUT1, VDD and VSS straps face the
# comparator's: OUT1's run is then 7 um of metal4 across the gap.
new_cell pixel_core
getcell comparator
lassign $bbox(comparator) cx1 cy1
set x_second [expr {[lindex $extent(comparator) 0] + 2.0}]
box values [um $x_second] 0 [um $x_second] 0
getcell second_stage
sideways
lassign $bbox(second_stage) sx1 sy1 sx2

# each leaf's straps as {x y1 y2} in the core
foreach {net strap} [array get comparator_straps] {
    lassign $strap x y1 y2
    set at(comparator,$net) [list [expr {$x - $cx1}] [expr {$y1 - $cy1}] [expr {$y2 - $cy1}]]
}
foreach {net strap} [array get second_straps] {
    lassign $strap x y1 y2
    set at(second,$net) [list [expr {$x_second + $sx2 - $x}] [expr {$y1 - $sy1}] [expr {$y2 - $sy1}]]
}

# a point on a strap, checked to lie within it
proc on_strap {leaf net y} {
    global at
    lassign $at($leaf,$net) x y1 y2
    if {$y - 0.15 < $y1 || $y + 0.15 > $y2} {
        error "a run at y = $y misses the $leaf's $net strap ($y1 to $y2)"
    }
    return $x
}

# OUT1: metal4 at the height of the second stage's OUT1 strap, over the
# comparator's TAIL to VDD straps
lassign $at(second,OUT1) x_to y1 y2
set y_out1 [expr {($y1 + $y2) / 2.0}]
set x_from [on_strap comparator OUT1 $y_out1]
via3 $x_from $y_out1
via3 $x_to $y_out1
paint_rect metal4 $x_from [expr {$y_out1 - 0.15}] $x_to [expr {$y_out1 + 0.15}]
set label(OUT1) [list metal4 [expr {($x_from + $x_to) / 2.0}] $y_out1]

# VDD: metal3 from the top of the comparator's VDD strap across the gap and
# down the second stage's side to its VDD strap, clear of OUT1's run
lassign $at(comparator,VDD) x_from y1 y_vdd
set y_vdd [expr {$y_vdd - 0.15}]
lassign $at(second,VDD) x_to y1 y2
paint_rect metal3 [expr {$x_from - 0.15}] [expr {$y_vdd - 0.15}] [expr {$x_to + 0.15}] [expr {$y_vdd + 0.15}]
paint_rect metal3 [expr {$x_to - 0.15}] $y1 [expr {$x_to + 0.15}] [expr {$y_vdd + 0.15}]
set label(VDD) [list metal3 [expr {($x_from + $x_to) / 2.0}] $y_vdd]

# VSS: metal4 near the bottom, from the comparator's VSS strap to the second
# stage's VSS strap carried down in metal3, below the metal4 that takes C_BL's
# top plate down to OUT2
lassign $at(comparator,VSS) x_from y_vss
set y_vss [expr {$y_vss + 0.5}]
on_strap comparator VSS $y_vss
lassign $at(second,VSS) x_to y1
paint_rect metal3 [expr {$x_to - 0.15}] [expr {$y_vss - 0.15}] [expr {$x_to + 0.15}] [expr {$y1 + 0.3}]
via3 $x_from $y_vss
via3 $x_to $y_vss
paint_rect metal4 $x_from [expr {$y_vss - 0.15}] $x_to [expr {$y_vss + 0.15}]
set label(VSS) [list metal4 [expr {($x_from + $x_to) / 2.0}] $y_vss]

# the other ports on each leaf's strap
foreach {leaf leaf_ports} {comparator {FD RAMP AZ VBN_TAIL} second {VBN_SS OUT2}} {
    foreach net $leaf_ports {
        lassign $at($leaf,$net) x y1
        set label($net) [list metal3 $x [expr {$y1 + 0.25}]]
    }
}
foreach net {VDD VSS FD RAMP AZ VBN_TAIL VBN_SS OUT1 OUT2} {
    lassign $label($net) layer x y
    paint_rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $net c $layer
    port make
}
finish pixel_core
quit -noprompt
