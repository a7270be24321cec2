# Layout drawing procedures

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

proc via3 {x y} {
    paint_rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    paint_rect metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    paint_rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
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

# join the tracks of one net with a metal3 strap, and keep its extent in straps
proc strap {net x channels {label 1} {ys {}}} {
    global track straps
    foreach ch $channels {
        lappend ys $track($ch,$net)
        via2 $x $track($ch,$net)
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    paint_rect metal3 [expr {$x - 0.15}] [expr {$y1 - 0.25}] [expr {$x + 0.15}] [expr {$y2 + 0.25}]
    set straps($net) [list $x [expr {$y1 - 0.25}] [expr {$y2 + 0.25}]]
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
    global pins track rowend reach straps
    array unset straps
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
    global extent bbox
    select top cell
    port renumber
    writeall force $cell {*}[cellname list children $cell]
    gds write $cell
    lassign [box values] x1 y1 x2 y2
    set extent($cell) [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    set bbox($cell) [list $x1 $y1 $x2 $y2]
    puts "$cell: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
}
