# Guapix pixel core layout

# device sizes in um, as in the schematics
set size(pair)    {w 0.5 l 2}
set size(load)    {w 0.5 l 2}
set size(leaf)    {w 1 l 10}
set size(cascode) {w 4 l 1}
set size(switch)  {w 0.3 l 1}
set size(sp)      {w 1 l 4}
set size(sn)      {w 1 l 10}
set size(cfd)     {w 10 l 10}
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

proc um {v} {return "${v}um"}

# paint one rectangle in um
proc paint_rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# drop a via with its landing pads
proc via1 {x y} {
    paint_rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    paint_rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    paint_rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    paint_rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    paint_rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    paint_rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# step from metal5 down to a metal3 strap
proc down_from_m5 {x y} {
    paint_rect metal5 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    paint_rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    paint_rect metal4 [expr {$x - 0.15}] [expr {$y - 0.75}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    paint_rect via3 [expr {$x - 0.1}] [expr {$y - 0.7}] [expr {$x + 0.1}] [expr {$y - 0.5}]
    paint_rect metal3 [expr {$x - 0.15}] [expr {$y - 0.75}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# make one kit device and measure its contacts
proc device {model params side} {
    global devices
    set key [list $model $params $side]
    if {[info exists devices($key)]} {
        return $devices($key)
    }
    dict with params {}
    set topc [expr {$side eq "up"}]
    set cell [magic::gencell_makecell sg13g2::$model w $w l $l nf 1 m 1 \
        guard 0 topc $topc botc [expr {!$topc}] viasrc 0 viadrn 0 viagate 0 doports 0]
    set parent [cellname list self]
    load $cell -silent
    box values -50um -50um 50um 50um
    select clear
    select area
    lassign [select bbox] x1 y1 x2 y2
    select clear
    select area [expr {$model eq "sg13_lv_nmos" ? "ndiffc" : "pdiffc"}]
    lassign [select bbox] cx1 cy1 cx2 cy2
    select clear
    select area polycont
    lassign [select bbox] gx1 gy1 gx2 gy2
    select clear
    load $parent -silent
    set yc [expr {($cy1 + $cy2) / 2.0}]
    set devices($key) [dict create cell $cell \
        left [expr {$cx1 + 0.08}] right [expr {$cx2 - 0.08}] \
        gate_x [expr {($gx1 + $gx2) / 2.0}] gate_y [expr {($gy1 + $gy2) / 2.0 - $yc}] \
        x1 $x1 x2 $x2 below [expr {$yc - $y1}] above [expr {$y2 - $yc}] yc $yc]
    return $devices($key)
}

# find how far a row reaches below and above its line
proc row_extent {side entries} {
    set below 0
    set above 0
    foreach entry $entries {
        lassign $entry model params
        set info [device $model $params $side]
        set below [expr {max($below, [dict get $info below])}]
        set above [expr {max($above, [dict get $info above])}]
    }
    return [list $below $above]
}

# place a row of {model params left gate right} entries
proc row {name y side entries x0} {
    global gap pins rowend
    set x $x0
    foreach entry $entries {
        lassign $entry model params left gate right
        set info [device $model $params $side]
        set ox [expr {$x - [dict get $info x1]}]
        set oy [expr {$y - [dict get $info yc]}]
        box values [um $ox] [um $oy] [um $ox] [um $oy]
        getcell [dict get $info cell] child 0 0
        lappend pins(${name}_sd) [list $left [expr {$ox + [dict get $info left]}] $y]
        lappend pins(${name}_sd) [list $right [expr {$ox + [dict get $info right]}] $y]
        lappend pins(${name}_gate) [list $gate [expr {$ox + [dict get $info gate_x]}] [expr {$y + [dict get $info gate_y]}]]
        set x [expr {$ox + [dict get $info x2] + $gap}]
    }
    set rowend($name) $x
}

# Draw a channel of metal2 tracks, one for each group of nets from y0
# outwards, with a metal1 stub from every pin. A track runs only as far as
# its pins and the points in reach, to keep FD and OUT1 short.
proc channel {name y0 dir nets} {
    global pins pitch track_w track reach
    set i 0
    foreach group $nets {
        set yt [expr {$y0 + $dir * $i * $pitch}]
        foreach net $group {
            set track($name,$net) $yt
            set xs {}
            if {[info exists reach($net)]} {
                set xs $reach($net)
            }
            foreach pin $pins($name) {
                if {[lindex $pin 0] eq $net} {
                    lappend xs [lindex $pin 1]
                }
            }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
            paint_rect metal2 $x1 [expr {$yt - $track_w / 2}] $x2 [expr {$yt + $track_w / 2}]
        }
        incr i
    }
    foreach pin $pins($name) {
        lassign $pin net xp yp
        set yt $track($name,$net)
        paint_rect metal1 [expr {$xp - 0.1}] [expr {min($yp, $yt)}] [expr {$xp + 0.1}] [expr {max($yp, $yt)}]
        via1 $xp $yt
    }
}

# join the tracks of one net with a metal3 strap
proc strap {net x channels {label 1} {ys {}}} {
    global track
    foreach ch $channels {
        lappend ys $track($ch,$net)
        via2 $x $track($ch,$net)
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    paint_rect metal3 [expr {$x - 0.15}] [expr {$y1 - 0.25}] [expr {$x + 0.15}] [expr {$y2 + 0.25}]
    if {$label} {
        box values [um [expr {$x - 0.15}]] [um [expr {$y1 - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y1 + 0.15}]]
        label $net c metal3
        port make
    }
}

# draw a tap column tied to {channel net} tracks
proc tap {type x y1 y2 tracks} {
    global track
    if {$type eq "p"} {
        paint_rect psd [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
        paint_rect psc [expr {$x - 0.08}] [expr {$y1 + 0.07}] [expr {$x + 0.08}] [expr {$y2 - 0.07}]
    } else {
        paint_rect nsd [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
        paint_rect nsc [expr {$x - 0.08}] [expr {$y1 + 0.07}] [expr {$x + 0.08}] [expr {$y2 - 0.07}]
    }
    set ylo $y1
    set yhi $y2
    foreach {ch net} $tracks {
        set ylo [expr {min($ylo, $track($ch,$net) - 0.15)}]
        set yhi [expr {max($yhi, $track($ch,$net) + 0.15)}]
        via1 $x $track($ch,$net)
    }
    paint_rect metal1 [expr {$x - 0.15}] $ylo [expr {$x + 0.15}] $yhi
}

# place a cap_cmim and bring both plates down to their straps
proc mim {params x y top_x bottom_x bottom_y} {
    dict with params {}
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l doports 0]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0

    # top plate out on TopMetal1
    set dx [expr {$top_x > $x ? 0.6 : -0.6}]
    paint_rect metal6 [expr {min($x, $top_x + $dx) - 0.82}] [expr {$y - 0.82}] [expr {max($x, $top_x + $dx) + 0.82}] [expr {$y + 0.82}]
    set inner [expr {$top_x - 0.15 * $dx / abs($dx)}]
    set outer [expr {$top_x + $dx + 0.41 * $dx / abs($dx)}]
    paint_rect metal5 [expr {min($inner, $outer)}] [expr {$y - 0.41}] [expr {max($inner, $outer)}] [expr {$y + 0.41}]
    paint_rect via5 [expr {$top_x + $dx - 0.31}] [expr {$y - 0.31}] [expr {$top_x + $dx + 0.31}] [expr {$y + 0.31}]
    down_from_m5 $top_x $y

    # Bring the bottom plate out on a metal5 tab, because Via4 must stay
    # 0.81 um clear of the MIM (MIM.i).
    if {$bottom_x ne ""} {
        paint_rect metal5 [expr {min($x, $bottom_x) - 0.15}] [expr {$bottom_y - 0.25}] [expr {max($x, $bottom_x) + 0.15}] [expr {$bottom_y + 0.25}]
        down_from_m5 $bottom_x $bottom_y
    }
}

# list the ABBA units of a matched pair
proc matched {model params a b} {
    global units
    set unit [dict replace $params w [expr {[dict get $params w] / $units}]]
    lassign $a a_left a_gate a_right
    lassign $b b_left b_gate b_right
    set list {}
    for {set i 0} {$i < $units} {incr i} {
        set ua [list $model $unit $a_left $a_gate $a_right]
        set ub [list $model $unit $b_left $b_gate $b_right]
        set ma [list $model $unit $a_right $a_gate $a_left]
        set mb [list $model $unit $b_right $b_gate $b_left]
        if {$i % 2 == 0} {
            lappend list $ua $ub
        } else {
            lappend list $mb $ma
        }
    }
    return $list
}

# height of a channel
proc track_span {nets} {
    global pitch
    return [expr {([llength $nets] - 1) * $pitch}]
}

# place the NMOS and PMOS rows above the NMOS gate channel at y_n_gate
proc stack_np {y_n_gate row_n row_p x0} {
    global gap pitch nets
    upvar y_n y_n y_n_sd y_n_sd y_p_sd y_p_sd y_p y_p y_p_gate y_p_gate
    lassign [row_extent down $row_n] n_below n_above
    lassign [row_extent up $row_p] p_below p_above
    set y_n [expr {$y_n_gate + $gap + $n_below}]
    row n $y_n down $row_n $x0
    set y_n_sd [expr {$y_n + $n_above + $gap}]
    set y_p_sd [expr {$y_n_sd + [track_span $nets(n_sd)] + $pitch + $gap + [track_span $nets(p_sd)]}]
    set y_p [expr {$y_p_sd + $gap + $p_below}]
    row p $y_p up $row_p $x0
    set y_p_gate [expr {$y_p + $p_above + $gap}]
}

# start an empty cell
proc new_cell {name} {
    global pins track rowend reach
    array unset pins
    array unset reach
    array unset track
    array unset rowend
    cellname create $name
    load $name -silent
    box values 0 0 0 0
}

# write a cell and its devices
proc finish {cell} {
    global extent
    select top cell
    port renumber
    writeall force $cell {*}[cellname list children $cell]
    gds write $cell
    lassign [box values] x1 y1 x2 y2
    set extent($cell) [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    puts "$cell: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
}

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

set nets(t_sd) {FD VSS OUT1 TAIL}
set nets(t_gate) {VBN_TAIL AZ}
set nets(n_gate) {RAMP VSS FD}
set nets(n_sd) {{VSS_L VSS_R} OUT1 MIR TAIL}
set nets(p_sd) {VDD MIR OUT1}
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
set strap_nets {VSS FD VSS_SHIELD OUT1 TAIL MIR RAMP AZ VBN_TAIL VDD}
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
finish second_stage

# pixel core for the area and the picture
cellname create pixel_core
load pixel_core -silent
box values 0 0 0 0
getcell comparator
set x [expr {[lindex $extent(comparator) 0] + 2.0}]
box values [um $x] 0 [um $x] 0
getcell second_stage
finish pixel_core
quit -noprompt
