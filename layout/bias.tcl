# Guapix bias layout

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

# Resistor unit, 1 LSB of the trim. The string is drawn in these units only,
# so every part of it has the same head resistance and the same gradient.
set unit_l 5.43
set unit_pitch 0.8

# make the rppd unit and measure its heads
proc resistor_unit {} {
    global unit_l resistor
    if {[info exists resistor]} {
        return $resistor
    }
    set cell [magic::gencell_makecell sg13g2::rppd w 0.5 l $unit_l guard 0 bar 0 vias 0 doports 0]
    set parent [cellname list self]
    load $cell -silent
    box values -50um -50um 50um 50um
    select clear
    select area poly
    lassign [select bbox] x1 y1 x2 y2
    select clear
    select area pres
    lassign [select bbox] bx1 by1 bx2 by2
    select clear
    load $parent -silent
    set resistor [dict create cell $cell head [expr {($by2 + $y2) / 2.0}] \
        below [expr {-$y1 + 0.18}] above [expr {$y2 + 0.18}]]
    return $resistor
}

# Place a row of resistor units, joined in a serpentine by metal1 across
# alternate heads. nodes is one net for each boundary of the row's units,
# "" where the boundary is inner; a dummy unit is given as "dummy".
proc resistor_row {name y units nodes x0} {
    global pins rowend
    set info [resistor_unit]
    set head [dict get $info head]
    set x $x0
    set count [llength $units]
    set series 0
    for {set i 0} {$i < $count} {incr i} {
        set xc [expr {$x + 0.25}]
        box values [um $xc] [um $y] [um $xc] [um $y]
        getcell [dict get $info cell] child 0 0
        if {[lindex $units $i] eq "dummy"} {
            lappend pins(${name}_sd) [list VSS $xc [expr {$y + $head}]]
            lappend pins(${name}_gate) [list VSS $xc [expr {$y - $head}]]
        } else {
            # enter at the top on even units of the series, at the bottom on odd
            set top_in [expr {$series % 2 == 0}]
            set y_in [expr {$top_in ? $y + $head : $y - $head}]
            set y_out [expr {$top_in ? $y - $head : $y + $head}]
            set node_in [lindex $nodes $series]
            set node_out [lindex $nodes [expr {$series + 1}]]
            set side_in [expr {$top_in ? "sd" : "gate"}]
            set side_out [expr {$top_in ? "gate" : "sd"}]
            if {$node_in ne ""} {
                lappend pins(${name}_$side_in) [list $node_in $xc $y_in]
            }
            if {$node_out ne ""} {
                lappend pins(${name}_$side_out) [list $node_out $xc $y_out]
            }
            if {$series + 1 < [llength $nodes] - 1} {
                set xn [expr {$xc + $::unit_pitch}]
                paint_rect metal1 [expr {$xc - 0.2}] [expr {$y_out - 0.14}] [expr {$xn + 0.2}] [expr {$y_out + 0.14}]
            }
            incr series
        }
        set x [expr {$x + $::unit_pitch}]
    }
    set rowend($name) [expr {$x - $::unit_pitch + 0.5 + $::gap}]
}

# Place a transistor row in pieces with a tie between them, so that no
# diffusion lies more than 20 um from a tie (LU.a, LU.b). The cuts fall at
# even shares of the row, so a common-centroid row stays symmetric.
proc tapped_row {name y entries x0} {
    global gap midtaps rowend
    set widths {}
    foreach entry $entries {
        lassign $entry model params
        set info [device $model $params down]
        lappend widths [expr {[dict get $info x2] - [dict get $info x1] + $gap}]
    }
    set count [llength $entries]
    set cuts {}
    for {set pieces 1} {$pieces < $count} {incr pieces} {
        set cuts {}
        for {set i 1} {$i < $pieces} {incr i} {
            lappend cuts [expr {int(floor($i * $count / double($pieces) + 0.5))}]
        }
        set widest 0
        set first 0
        foreach last [concat $cuts $count] {
            set width [tcl::mathop::+ 0 {*}[lrange $widths $first [expr {$last - 1}]]]
            set widest [expr {max($widest, $width)}]
            set first $last
        }
        set symmetric 1
        foreach cut $cuts other [lreverse $cuts] {
            if {$cut + $other != $count} {
                set symmetric 0
            }
        }
        if {$widest <= 36 && $symmetric} {
            break
        }
    }

    set midtaps($name) {}
    set start $x0
    set first 0
    foreach last [concat $cuts $count] {
        row $name $y down [lrange $entries $first [expr {$last - 1}]] $start
        if {$last < $count} {
            set x_tap [expr {$rowend($name) + 0.5}]
            lappend midtaps($name) $x_tap
            set start [expr {$x_tap + 0.5 + $gap + 0.6}]
        }
        set first $last
    }
}

# nets of a row's gate or source-drain pins, in order of appearance
proc row_nets {entries index} {
    set nets {}
    foreach entry $entries {
        foreach i $index {
            set net [lindex $entry $i]
            if {[lsearch -exact $nets $net] < 0} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Stack rows from y0 upwards, each between its gate channel below and its
# source-drain channel above. A row is {name type entries}: type n or p for
# kit transistors, r for resistor units with entries {units nodes}.
proc stack {rows y0 x0} {
    global gap pitch rowinfo channels rowend
    set y $y0
    foreach spec $rows {
        lassign $spec name type entries
        if {$type eq "r"} {
            lassign $entries units nodes
            # boundaries alternate between the top and the bottom heads
            set gate_nets VSS
            set sd_nets VSS
            set s 0
            foreach node $nodes {
                if {$node ne ""} {
                    if {$s % 2 == 0} {
                        lappend sd_nets $node
                    } else {
                        lappend gate_nets $node
                    }
                }
                incr s
            }
            set info [resistor_unit]
            set below [dict get $info below]
            set above [dict get $info above]
        } else {
            set gate_nets [row_nets $entries 3]
            set sd_nets [row_nets $entries {2 4}]
            lassign [row_extent down $entries] below above
        }
        set bulk [expr {$type eq "p" ? "VDD" : "VSS"}]
        if {[lsearch -exact $sd_nets $bulk] < 0} {
            lappend sd_nets $bulk
        }
        set gate_nets [lsort -unique $gate_nets]
        set sd_nets [lsort -unique $sd_nets]
        set gate_top [expr {$y + [track_span $gate_nets]}]
        set y_row [expr {$gate_top + $gap + $below}]
        if {$type eq "r"} {
            resistor_row $name $y_row $units $nodes $x0
        } else {
            tapped_row $name $y_row $entries $x0
        }
        set sd_bottom [expr {$y_row + $above + $gap}]
        set sd_top [expr {$sd_bottom + [track_span $sd_nets]}]
        set rowinfo($name) [list $type $y $y_row $sd_top $below $above]
        lappend channels [list ${name}_gate $gate_top -1 $gate_nets] [list ${name}_sd $sd_bottom 1 $sd_nets]
        set y [expr {$sd_top + $pitch + $gap + 0.6}]
    }
    return $y
}

# tie and well every row at its ends and breaks
proc wells {rows x_left} {
    global rowinfo rowend track midtaps
    foreach spec $rows {
        set name [lindex $spec 0]
        lassign $rowinfo($name) type y_bottom y_row y_top below above
        set x_right [expr {$rowend($name) + 0.5}]
        set bulk [expr {$type eq "p" ? "VDD" : "VSS"}]
        set tap_type [expr {$type eq "p" ? "n" : "p"}]
        set xs [list $x_left $x_right]
        if {[info exists midtaps($name)]} {
            lappend xs {*}$midtaps($name)
        }
        foreach x $xs {
            tap $tap_type $x [expr {$y_row - 0.5}] [expr {$y_row + 0.5}] [list ${name}_sd $bulk]
        }
        if {$type eq "p"} {
            paint_rect nwell [expr {$x_left - 1.0}] [expr {$y_bottom - 0.4}] [expr {$x_right + 0.9}] [expr {$y_top + 0.4}]
        }
    }
}

# route every channel and strap every net, labelling the ports
proc route {x_first ports {extra {}} {last {}}} {
    global channels reach track x_strap
    set nets {}
    foreach channel $channels {
        foreach net [lindex $channel 3] {
            if {[lsearch -exact $nets $net] < 0 && [lsearch -exact $last $net] < 0} {
                lappend nets $net
            }
        }
    }
    lappend nets {*}$last
    set i 0
    foreach net $nets {
        set x_strap($net) [expr {$x_first + $i * 0.7}]
        lappend reach($net) $x_strap($net)
        incr i
    }
    foreach channel $channels {
        lassign $channel name y0 dir group
        channel $name $y0 $dir [lmap net $group {list $net}]
    }
    foreach net $nets {
        set members {}
        foreach channel $channels {
            if {[lsearch -exact [lindex $channel 3] $net] >= 0} {
                lappend members [lindex $channel 0]
            }
        }
        set ys {}
        if {[dict exists $extra $net]} {
            set ys [dict get $extra $net]
        }
        strap $net $x_strap($net) $members [expr {$net in $ports}] $ys
    }
    return [expr {$x_first + $i * 0.7}]
}

# reset the stack of the next cell
proc start {name} {
    global channels rowinfo x_strap midtaps
    set channels {}
    array unset rowinfo
    array unset midtaps
    array unset x_strap
    new_cell $name
}

# device sizes in um, as in the schematics
set size(enable)   {w 0.3 l 0.5}
set size(source)   {w 2 l 4}
set size(cascode)  {w 8 l 1}
set size(master)   {w 10 l 5}
set size(master_cascode) {w 5 l 2}
set size(cascode_bias) {w 3.5 l 5}
set size(cascode_diode) {w 0.25 l 10}
set size(trim)     {w 8 l 0.13}
set size(inject)   {w 0.5 l 0.5}
set size(sense)    {w 0.2 l 4}
set size(sense_cascode) {w 0.4 l 2}
set size(leaker)   {w 0.15 l 0.15}
set size(clamp_p)  {w 0.15 l 0.5}
set size(clamp_n)  {w 0.15 l 0.13}
set size(startup_cap) {w 8 l 8}
set size(tail_source) {w 1.96 l 4}
set size(tail_cascode) {w 7.84 l 1}
set size(tail)     {w 4 l 1}
set size(leaf)     {w 1 l 10}
set size(pad_pair) {w 0.5 l 2}

set x0 2.2
set x_left 0.8
set n sg13_lv_nmos
set p sg13_lv_pmos

# reference
start bias_ref

# Resistor string from NR down to NG in four rows of 25 units, each row
# between dummies: RF is 69 units, then 16, 8, 4, 2 and 1 LSB.
set taps {0 NR 69 N4 85 N3 93 N2 97 N1 99 N0 100 NG 25 J25 50 J50 75 J75}
set string_rows {}
for {set r 0} {$r < 4} {incr r} {
    set nodes {}
    for {set b [expr {$r * 25}]} {$b <= [expr {$r * 25 + 25}]} {incr b} {
        lappend nodes [expr {[dict exists $taps $b] ? [dict get $taps $b] : ""}]
    }
    set row_units [concat dummy [lrepeat 25 unit] dummy]
    lappend string_rows [list string$r r [list $row_units $nodes]]
}

# M2's eight units around M1, between dummies
set dummy_master [list $n $size(master) VSS VSS VSS]
set m2 [list $n $size(master) D2 NA NR]
set m2_flip [list $n $size(master) NR NA D2]
set master [concat [list $dummy_master $m2 $m2_flip $m2 $m2_flip] \
    [list [list $n $size(master) NA NA VSS]] \
    [list $m2_flip $m2 $m2_flip $m2 $dummy_master]]

set dummy_mc [list $n $size(master_cascode) VSS VSS VSS]
set mc2 [list $n $size(master_cascode) VBP NC D2]
set mc2_flip [list $n $size(master_cascode) D2 NC VBP]
set master_cascode [concat [list $dummy_mc $mc2 $mc2_flip $mc2 $mc2_flip] \
    [list [list $n $size(master_cascode) NC NC NA]] \
    [list $mc2_flip $mc2 $mc2_flip $mc2 $dummy_mc]]

set switches [list \
    [list $n $size(trim) N4 TRIM4 N3] \
    [list $n $size(trim) N3 TRIM3 N2] \
    [list $n $size(trim) N2 TRIM2 N1] \
    [list $n $size(trim) N1 TRIM1 N0] \
    [list $n $size(trim) N0 TRIM0 NG] \
    [list $n $size(trim) NG EN VSS]]

set small_n [list \
    [list $n $size(cascode_bias) VBPC NA VSS] \
    [list $n $size(enable) ENB EN VSS] \
    [list $n $size(leaker) X ENB VSS] \
    [list $n $size(clamp_n) NA ENB VSS]]

set dummy_source [list $p $size(source) VDD VDD VDD]
set sources [list $dummy_source \
    [list $p $size(source) SA VBP VDD] \
    [list $p $size(source) VDD VBP SB] \
    $dummy_source \
    [list $p $size(sense) SC VBP VDD] \
    [list $p $size(clamp_p) VBP EN VDD] \
    [list $p $size(clamp_p) VBPC EN VDD] \
    [list $p $size(enable) ENB EN VDD]]

set dummy_cascode [list $p $size(cascode) VDD VDD VDD]
set cascodes [list $dummy_cascode \
    [list $p $size(cascode) NC VBPC SA] \
    [list $p $size(cascode) SB VBPC VBP] \
    $dummy_cascode \
    [list $p $size(inject) NC X SE] \
    [list $p $size(inject) SE ENB VDD] \
    [list $p $size(sense_cascode) X VBPC SC] \
    [list $p $size(cascode_diode) VBPC VBPC VDD]]

set rows [concat $string_rows [list \
    [list switches n $switches] \
    [list master n $master] \
    [list master_cascode n $master_cascode] \
    [list small_n n $small_n] \
    [list sources p $sources] \
    [list cascodes p $cascodes]]]
set y_top [stack $rows 0 $x0]
set x_end 0
foreach spec $rows {
    set x_end [expr {max($x_end, $rowend([lindex $spec 0]))}]
}
foreach spec $rows {
    lappend reach(VSS) $x_left [expr {$rowend([lindex $spec 0]) + 0.5}]
    lappend reach(VDD) $x_left [expr {$rowend([lindex $spec 0]) + 0.5}]
}

# route, with the start-up cap over the master row
lassign $rowinfo(master) type y_bottom y_master
set cap_y $y_master
set ports {VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBP VBPC}
set x_first [expr {$x_end + 2.0}]
# The cap's bottom plate runs on metal5 to the VSS strap, so X's strap lies
# beyond it.
route $x_first $ports [dict create VSS $cap_y X $cap_y] {VSS X}
wells $rows $x_left
set cap_x [expr {$x_strap(VSS) - 1.0 - [dict get $size(startup_cap) w] / 2.0}]
mim $size(startup_cap) $cap_x $cap_y $x_strap(X) $x_strap(VSS) $cap_y
finish bias_ref

# distribution
start bias_dist

# Tail diode (A) and pad copy (B) interdigitated in four rows of five, each
# between dummies. The cascodes sit in one row the same way.
set dummy_leaf [list $n $size(leaf) VSS VSS VSS]
set leaf_a [list $n $size(leaf) TAIL_LEAF VBN_TAIL VSS]
set leaf_b [list $n $size(leaf) PAD_LEAF VBN_TAIL VSS]
set leaf_rows {}
foreach order {ABABA BABAB ABABA BABAB} r {0 1 2 3} {
    set entries [list $dummy_leaf]
    foreach c [split $order ""] {
        lappend entries [expr {$c eq "A" ? $leaf_a : $leaf_b}]
    }
    lappend entries $dummy_leaf
    lappend leaf_rows [list leaves$r n $entries]
}

# twenty sink leaves in four rows between dummies
set sink [list $n $size(leaf) VBN_SS VBN_SS VSS]
set sink_rows {}
for {set r 0} {$r < 4} {incr r} {
    lappend sink_rows [list sinks$r n [concat [list $dummy_leaf] [lrepeat 5 $sink] [list $dummy_leaf]]]
}

set dummy_tail [list $n $size(tail) VSS VSS VSS]
set cascode_a [list $n $size(tail) VBN_TAIL VBN_TAIL TAIL_LEAF]
set cascode_b [list $n $size(tail) PAD_TAIL VBN_TAIL PAD_LEAF]
set tail_rows {}
foreach order {ABABABABAB BABABABABA} r {0 1} {
    set entries [list $dummy_tail]
    foreach c [split $order ""] {
        lappend entries [expr {$c eq "A" ? $cascode_a : $cascode_b}]
    }
    lappend entries $dummy_tail
    lappend tail_rows [list cascodes$r n $entries]
}

set dummy_pad [list $n $size(pad_pair) VSS VSS VSS]
set pad_rows {}
for {set r 0} {$r < 2} {incr r} {
    lappend pad_rows [list pad$r n [concat [list $dummy_pad] [lrepeat 10 [list $n $size(pad_pair) IMON IMON PAD_TAIL]] [list $dummy_pad]]]
}

set small_n [list \
    [list $n $size(enable) ENB EN VSS] \
    [list $n $size(clamp_n) VBN_TAIL ENB VSS] \
    [list $n $size(clamp_n) VBN_SS ENB VSS]]

set dummy_tail_source [list $p $size(source) VDD VDD VDD]
set sources [list $dummy_tail_source \
    [list $p $size(tail_source) ST VBP VDD] \
    [list $p $size(source) VDD VBP SS] \
    $dummy_tail_source \
    [list $p $size(enable) ENB EN VDD]]
set dummy_cascode [list $p $size(cascode) VDD VDD VDD]
set cascodes [list $dummy_cascode \
    [list $p $size(tail_cascode) VBN_TAIL VBPC ST] \
    [list $p $size(cascode) SS VBPC VBN_SS] \
    $dummy_cascode]

set rows [concat $leaf_rows $sink_rows $tail_rows $pad_rows [list \
    [list small_n n $small_n] \
    [list sources p $sources] \
    [list cascodes p $cascodes]]]
array unset reach
set y_top [stack $rows 0 $x0]
set x_end 0
foreach spec $rows {
    set x_end [expr {max($x_end, $rowend([lindex $spec 0]))}]
}
foreach spec $rows {
    lappend reach(VSS) $x_left [expr {$rowend([lindex $spec 0]) + 0.5}]
    lappend reach(VDD) $x_left [expr {$rowend([lindex $spec 0]) + 0.5}]
}
set ports {VDD VSS EN VBP VBPC VBN_TAIL VBN_SS IMON}
route [expr {$x_end + 2.0}] $ports
wells $rows $x_left
finish bias_dist
quit -noprompt
