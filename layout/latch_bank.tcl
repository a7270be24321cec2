# Guapix latch bank layout

# device sizes in um, as in the schematics
set size(min)    {w 0.15 l 0.13}
set size(wide)   {w 0.3 l 0.13}
set size(input)  {w 0.15 l 0.5}
set size(delay)  {w 0.15 l 10}
set size(sink)   {w 1.2 l 10}
set size(cdelay) {w 4 l 4}

# grid
set gap 0.3
set pitch 0.6
set track_w 0.3
set column 0.6
set out build/layout
if {[info exists env(LAYOUT_OUT)]} {set out $env(LAYOUT_OUT)}

# bit cell: device slots, spacing between rows and channels, tap and edges
set slot 1.1
set p_gap -0.39
set space 0.4
set bit_tap -0.8
set bit_left -1.3
set bit_pitch 9.1

random seed 1
snap internal
drc off

source [file join [file dirname [file normalize [info script]]] draw.tcl]

file mkdir $out
cd $out

# join neighbouring contacts of one net with metal1 and keep one pin of each pair
proc bridge {name} {
    global pins
    set kept {}
    set last {}
    foreach pin $pins($name) {
        lassign $pin net x y
        if {$last ne "" && [lindex $last 0] eq $net && $x - [lindex $last 1] < 1.5} {
            paint_rect metal1 [expr {[lindex $last 1] - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            set last {}
            continue
        }
        lappend kept $pin
        set last $pin
    }
    set pins($name) $kept
}

# drop the pins of nets that a bridge already completes, ports aside
proc prune {channels keep} {
    global pins
    set count [dict create]
    foreach ch $channels {
        foreach pin $pins($ch) {dict incr count [lindex $pin 0]}
    }
    foreach ch $channels {
        set kept {}
        foreach pin $pins($ch) {
            set net [lindex $pin 0]
            if {[dict get $count $net] > 1 || $net in $keep} {lappend kept $pin}
        }
        set pins($ch) $kept
    }
}

# Group a channel's nets into tracks, left to right, so that nets whose
# spans (pins and reach) stay 0.65 um apart share one track. The nets in
# first take the tracks nearest the row, and those in last a track each
# farthest from it, in their order.
proc pack {name {first {}} {last {}}} {
    global pins reach
    set xs [dict create]
    foreach pin $pins($name) {
        dict lappend xs [lindex $pin 0] [lindex $pin 1]
    }
    set spans {}
    dict for {net points} $xs {
        if {$net in $last} continue
        if {[info exists reach($net)]} {lappend points {*}$reach($net)}
        lappend spans [list $net [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points]]
    }
    set groups {}
    set ends {}
    set spans [lsort -real -index 1 $spans]
    set spans [concat [lsearch -all -inline -regexp $spans "^([join $first |]) "] \
        [lsearch -all -inline -not -regexp $spans "^([join $first |]) "]]
    foreach span $spans {
        lassign $span net x1 x2
        set i 0
        while {$i < [llength $groups] && [lindex $ends $i] + 0.65 > $x1} {incr i}
        if {$i == [llength $groups]} {
            lappend groups [list $net]
            lappend ends $x2
        } else {
            lset groups $i [concat [lindex $groups $i] [list $net]]
            lset ends $i $x2
        }
    }
    foreach net $last {
        if {[dict exists $xs $net]} {lappend groups [list $net]}
    }
    return $groups
}

# Give each net a free metal3 column where its tracks, one in each channel
# it has pins in, need the least extension. Every track runs at least 0.8 um
# past the column, to keep above the least metal2 area.
proc place_straps {nets channels {allowed {}}} {
    global pins reach x_strap used column
    foreach net $nets {
        if {[info exists x_strap($net)]} continue
        set spans {}
        foreach ch $channels {
            set xs {}
            foreach pin $pins($ch) {
                if {[lindex $pin 0] eq $net} {lappend xs [lindex $pin 1]}
            }
            if {[llength $xs]} {lappend spans [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]}
        }
        set best {}
        for {set c 1} {$c < 80} {incr c} {
            if {$c in $used || ([llength $allowed] && $c ni $allowed)} continue
            set x [expr {$c * $column}]
            set cost 0
            foreach {x1 x2} $spans {set cost [expr {$cost + max(0, $x1 - $x) + max(0, $x - $x2)}]}
            if {$best eq "" || $cost < [lindex $best 1]} {set best [list $c $cost]}
        }
        set c [lindex $best 0]
        lappend used $c
        set x_strap($net) [expr {$c * $column}]
        lappend reach($net) [expr {$x_strap($net) - 0.25}] [expr {$x_strap($net) + 0.25}]
    }
}

# label a port on a small pad of metal
proc port_label {net layer x y} {
    paint_rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box values [um [expr {$x - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.15}]]
    label $net c $layer
    port make
}

# Place a run of devices, each entry flagged 1 in a sixth place turned
# over, so that its gate faces the other row and its source and drain the
# outer channel. Only a device whose outer pins reach a track that way, or
# are bridged, may be turned, because its stubs would pass its gate contact.
proc place_run {name y side entries x} {
    global rowend flipped
    set other [expr {$side eq "up" ? "down" : "up"}]
    set run {}
    set turned 0
    foreach entry [concat $entries [list end]] {
        set flag [expr {$entry ne "end" && [lindex $entry 5] eq "1"}]
        if {[llength $run] && ($entry eq "end" || $flag != $turned)} {
            row $name $y [expr {$turned ? $other : $side}] $run $x
            if {$turned} {lappend flipped($name) [list $x $rowend($name)]}
            set x $rowend($name)
            set run {}
        }
        set turned $flag
        lappend run $entry
    }
}

# find how far a row with turned devices reaches below and above its line
proc extent {side entries} {
    set other [expr {$side eq "up" ? "down" : "up"}]
    set below 0
    set above 0
    foreach entry $entries {
        lassign $entry model params
        set info [device $model $params [expr {[lindex $entry 5] eq "1" ? $other : $side}]]
        set below [expr {max($below, [dict get $info below])}]
        set above [expr {max($above, [dict get $info above])}]
    }
    return [list $below $above]
}

# move the pins of turned devices between the row's two channels
proc turn {name} {
    global pins flipped
    if {![info exists flipped($name)]} return
    foreach from {sd gate} to {gate sd} {
        set kept {}
        foreach pin $pins(${name}_$from) {
            set x [lindex $pin 1]
            set inside 0
            foreach range $flipped($name) {
                if {$x > [lindex $range 0] && $x < [lindex $range 1]} {set inside 1}
            }
            if {$inside} {lappend moved($to) $pin} else {lappend kept $pin}
        }
        set pins(${name}_$from) $kept
    }
    foreach to {sd gate} {
        if {[info exists moved($to)]} {lappend pins(${name}_$to) {*}$moved($to)}
    }
}

# Place a PMOS row in segments, closer than the cells' own wells allow,
# with a well tap between segments, and return the taps' x.
proc place_p {name y segments x0} {
    global gap p_gap rowend
    set kept $gap
    set gap $p_gap
    set x $x0
    set taps {}
    foreach segment $segments {
        if {$x != $x0} {
            set edge [expr {$x - $gap}]
            lappend taps [expr {$edge + 0.54}]
            set x [expr {$edge + 1.08}]
        }
        place_run $name $y up $segment $x
        set x $rowend($name)
    }
    set gap $kept
    return $taps
}

# stack one strip: NMOS gates, NMOS row, both source-drain channels, PMOS row, PMOS gates
proc strip {tag y0 row_n row_p x0} {
    global gap pitch nets level
    lassign [extent down [concat {*}[lmap {x entries} $row_n {set entries}]]] n_below n_above
    lassign [extent up [concat {*}$row_p]] p_below p_above
    set y_n_gate [expr {$y0 + [track_span $nets(${tag}n_gate)]}]
    set y_n [expr {$y_n_gate + $gap + $n_below}]
    foreach {x entries} $row_n {place_run ${tag}n $y_n down $entries $x}
    set y_n_sd [expr {$y_n + $n_above + $gap}]
    set y_p_sd [expr {$y_n_sd + [track_span $nets(${tag}n_sd)] + $pitch + $gap + [track_span $nets(${tag}p_sd)]}]
    set y_p [expr {$y_p_sd + $gap + $p_below}]
    set taps [place_p ${tag}p $y_p $row_p $x0]
    set y_p_gate [expr {$y_p + $p_above + $gap}]
    set top [expr {$y_p_gate + [track_span $nets(${tag}p_gate)]}]
    set level($tag) [dict create n_gate $y_n_gate n $y_n n_sd $y_n_sd p_sd $y_p_sd p $y_p p_gate $y_p_gate \
        top $top taps $taps]
}

# bit cell
# NMOS gates face PMOS gates across one channel, and the rails run outside,
# so that mirrored rows of bits share wells and rails. The PMOS sit half a
# slot off the NMOS, so that no gate stub from below meets one from above.
new_cell bank_bit
set n_info [device sg13_lv_nmos $size(min) up]
set p_info [device sg13_lv_pmos $size(min) down]
set n_width [expr {[dict get $n_info x2] - [dict get $n_info x1]}]
set p_width [expr {[dict get $p_info x2] - [dict get $p_info x1]}]
set n_first [expr {-[dict get $n_info x1]}]

set row_n [list \
    [list sg13_lv_nmos $size(min) RBL RSEL r] \
    [list sg13_lv_nmos $size(min) r Q VSS] \
    [list sg13_lv_nmos $size(min) VSS D b] \
    [list sg13_lv_nmos $size(min) b EN X] \
    [list sg13_lv_nmos $size(min) X ENB e] \
    [list sg13_lv_nmos $size(min) e Q VSS] \
    [list sg13_lv_nmos $size(min) VSS X Q]]
set row_p [list \
    [list sg13_lv_pmos $size(min) VDD D a] \
    [list sg13_lv_pmos $size(min) a ENB X] \
    [list sg13_lv_pmos $size(min) X EN c] \
    [list sg13_lv_pmos $size(min) c Q VDD] \
    [list sg13_lv_pmos $size(min) VDD X Q]]

set y_vss 0
set y_n_sd [expr {$y_vss + $pitch}]
set y_n [expr {$y_n_sd + $space + [dict get $n_info below]}]
set y_mid [expr {$y_n + [dict get $n_info above] + $space}]
set y_p [expr {$y_mid + 4 * $pitch + $space + [dict get $p_info below]}]
set y_p_sd [expr {$y_p + [dict get $p_info above] + $space}]
set y_vdd [expr {$y_p_sd + $pitch}]
set bit_height $y_vdd

set gap [expr {$slot - $n_width}]
row n $y_n up $row_n 0
set gap [expr {$slot - $p_width}]
row p $y_p down $row_p [expr {$n_first + 1.5 * $slot + [dict get $p_info x1]}]
set gap 0.3
bridge n_sd
bridge p_sd
prune {n_sd p_sd n_gate p_gate} {RBL RSEL}
set pins(mid) [concat $pins(n_gate) $pins(p_gate)]

# tracks reach the strap columns, rails and shared lines the whole pitch
set bit_right [expr {$bit_left + $bit_pitch}]
set bit_x(D) [expr {$n_first + 1.75 * $slot}]
set bit_x(X) [expr {$n_first + 5 * $slot}]
set bit_x(Q) [expr {$n_first + 6 * $slot + 0.285}]
foreach net {D X Q} {set reach($net) $bit_x($net)}

# keep the read port's and Q's short tracks above the least metal2 area
set reach(RBL) [list -0.45 [lindex [lsearch -inline -index 0 $pins(n_sd) RBL] 1]]
lappend reach(Q) [expr {$bit_x(Q) - 0.55}]
foreach net {VSS VDD RSEL EN ENB} {
    set reach($net) [list [expr {$bit_left + 0.1}] [expr {$bit_right - 0.1}]]
}

channel n_sd $y_n_sd -1 {{RBL X Q} VSS}
channel mid $y_mid 1 {RSEL EN ENB Q {D X}}
channel p_sd $y_p_sd 1 {{X Q} VDD}
strap X $bit_x(X) {n_sd mid p_sd} 0
strap Q $bit_x(Q) {n_sd mid p_sd} 0
strap D $bit_x(D) {mid} 0

tap p $bit_tap [expr {$y_n - 0.5}] [expr {$y_n + 0.5}] {n_sd VSS}
tap n $bit_tap [expr {$y_p - 0.5}] [expr {$y_p + 0.5}] {p_sd VDD}
set bit_well [expr {$y_p - 0.85}]
paint_rect nwell [expr {$bit_left - 0.05}] $bit_well [expr {$bit_right + 0.05}] [expr {$y_vdd + 0.4}]

# track heights and the read port, for the level above
set bit_track(VSS) $y_vss
set bit_track(VDD) $y_vdd
set bit_track(RSEL) $track(mid,RSEL)
set bit_track(EN) $track(mid,EN)
set bit_track(ENB) $track(mid,ENB)
set bit_track(D) $track(mid,D)
set bit_rbl [lindex [lsearch -inline -index 0 $pins(n_sd) RBL] 1]
finish bank_bit

# trip buffer and write-enable gates
proc wen_rows {tag} {
    global size
    set WEN WEN_$tag
    set EN EN_$tag
    set ENB ENB_$tag
    set n [list \
        [list sg13_lv_nmos $size(min) d1_$tag $WEN VSS] \
        [list sg13_lv_nmos $size(input) VSS d1_$tag d2_$tag] \
        [list sg13_lv_nmos $size(min) lateb_$tag d2_$tag VSS] \
        [list sg13_lv_nmos $size(min) VSS lateb_$tag m_$tag] \
        [list sg13_lv_nmos $size(min) m_$tag $WEN $ENB] \
        [list sg13_lv_nmos $size(min) m_$tag OUT2_LOW VSS] \
        [list sg13_lv_nmos $size(min) VSS $ENB $EN]]
    set p [list \
        [list sg13_lv_pmos $size(min) lateb_$tag d2_$tag VDD] \
        [list sg13_lv_pmos $size(min) VDD $WEN $ENB] \
        [list sg13_lv_pmos $size(min) $ENB lateb_$tag k_$tag] \
        [list sg13_lv_pmos $size(min) k_$tag OUT2_LOW VDD] \
        [list sg13_lv_pmos $size(wide) VDD $ENB $EN]]
    set delay [list \
        [list sg13_lv_pmos $size(delay) VDD $WEN d1_$tag] \
        [list sg13_lv_pmos $size(delay) VDD d1_$tag d2_$tag]]
    return [list $n $p $delay]
}
lassign [wen_rows RST] wen_rst_n wen_rst_p wen_rst_delay
lassign [wen_rows SIG] wen_sig_n wen_sig_p wen_sig_delay
set trip_n [list \
    [list sg13_lv_nmos $size(sink) VSS VBN_SS STACK] \
    [list sg13_lv_nmos $size(sink) STACK VBN_SS SINK] \
    [list sg13_lv_nmos $size(min) SINK TRIP VSS 1] \
    [list sg13_lv_nmos $size(min) VSS TRIP OUT2_LOW 1] \
    [list sg13_lv_nmos $size(min) ACTIVE IDLE VSS] \
    [list sg13_lv_nmos $size(min) VSS WEN_RST IDLE] \
    [list sg13_lv_nmos $size(min) IDLE WEN_SIG VSS] \
    [list sg13_lv_nmos $size(min) SINK ACTIVE SENSE] \
    [list sg13_lv_nmos $size(min) VSS IDLE TRIP] \
    [list sg13_lv_nmos $size(min) TRIP SENSE SHUT 1] \
    [list sg13_lv_nmos $size(delay) SHUT VBN_SS VSS]]
set trip_p [list \
    [list sg13_lv_pmos $size(min) VDD TRIP OUT2_LOW 1] \
    [list sg13_lv_pmos $size(min) VDD WEN_RST n1] \
    [list sg13_lv_pmos $size(min) n1 WEN_SIG IDLE] \
    [list sg13_lv_pmos $size(min) ACTIVE IDLE VDD] \
    [list sg13_lv_pmos $size(min) VDD ACTIVE SENSE] \
    [list sg13_lv_pmos $size(input) SENSE OUT2 VDD] \
    [list sg13_lv_pmos $size(min) VDD SENSE TRIP 1]]

# Two strips. The trip buffer's short devices sit above one another between
# its long sinks, and its strip carries only the reset gate's delay besides,
# so that SENSE, TRIP, SINK and SHUT stay short: once OUT2 rises only the
# sink discharges SENSE, and each femtofarad there delays the trip. Both
# gates' NMOS and short PMOS share the other strip.
set x0 1.6
lassign $wen_rst_delay rst_d1 rst_d2
lassign $wen_sig_delay sig_d1 sig_d2
set rst_d2 [lreplace $rst_d2 2 4 d2_RST d1_RST VDD]
set rows(c1n) [list $x0 $trip_n]
set rows(c1p) [list [list $rst_d1] [concat [list $rst_d2] $trip_p]]
set rows(c2n) [list 12.6 $wen_sig_n 21.2 $wen_rst_n]
set rows(c2p) [list [concat [list $sig_d1] $wen_sig_p $wen_rst_p] [list $sig_d2]]
set x_taps_left 0.6
set channels {c1n_gate c1n_sd c1p_sd c1p_gate c2n_gate c2n_sd c2p_sd c2p_gate}

# Lines shared with the bits run on columns clear of each bit's own straps,
# the rails and RSEL on fixed ones and the enables near their gates.
set fixed {VSS 0.6 VDD 1.2 RSEL 1.8}
set enables {EN_RST ENB_RST EN_SIG ENB_SIG}
set ports {OUT2 VBN_SS WEN_RST WEN_SIG}

# Take the pins from a trial placement in a scratch cell, to choose the
# strap columns and pack the tracks before the strips are stacked.
new_cell bank_trial
array unset flipped
foreach name {c1n c2n} {
    foreach {x entries} $rows($name) {place_run $name 0 down $entries $x}
}
foreach name {c1p c2p} {place_p $name 0 $rows($name) $x0}
foreach name {c1n c1p c2n c2p} {
    bridge ${name}_sd
    turn $name
}
prune $channels [concat $ports [dict keys $fixed] $enables]
set x_end [expr {max($rowend(c1n), $rowend(c1p), $rowend(c2n), $rowend(c2p))}]
set x_taps [list $x_taps_left [expr {$x_end + 0.5}]]

set used {}
array unset x_strap
dict for {net x} $fixed {
    set x_strap($net) $x
    lappend used [expr {round($x / $column)}]
}
set present [dict create]
foreach ch $channels {
    foreach pin $pins($ch) {dict set present [lindex $pin 0] $ch 1}
}
set strapped {}
dict for {net seen} $present {
    if {[dict size $seen] > 1 || $net in $ports || [dict exists $fixed $net] || $net in $enables} {lappend strapped $net}
}
array unset reach
foreach net {VSS VDD} {set reach($net) [concat $x_taps $x_strap($net)]}
dict for {net x} $fixed {lappend reach($net) $x}
set clear {}
for {set c 1} {$c < 80} {incr c} {
    set local [expr {fmod($c * $column, $bit_pitch) + $bit_left}]
    if {$c * $column < 5 * $bit_pitch && (($local > $bit_left + 0.15 && $local < $bit_x(D) - 0.66)
            || ($local > $bit_x(D) + 0.66 && $local < $bit_x(X) - 0.66))} {lappend clear $c}
}
place_straps $enables $channels $clear
place_straps $strapped $channels
foreach ch $channels {
    if {$ch in {c1n_sd c1p_sd}} {
        set nets($ch) [pack $ch {SINK} {TRIP SENSE}]
    } else {
        set nets($ch) [pack $ch {TRIP}]
    }
}
set trial_reach [array get reach]

# strips
new_cell latch_bank
array unset flipped
array set reach $trial_reach
strip c1 0 $rows(c1n) $rows(c1p) $x0
strip c2 [expr {[dict get $level(c1) top] + $pitch}] $rows(c2n) $rows(c2p) $x0
foreach name {c1n c1p c2n c2p} {
    bridge ${name}_sd
    turn $name
}
prune $channels [concat $ports [dict keys $fixed] $enables]
foreach tag {c1 c2} {
    foreach part {n_gate n_sd p_sd p_gate} dir {-1 1 -1 1} {
        channel $tag$part [dict get $level($tag) $part] $dir $nets($tag$part)
    }
}

# tap both ends of the rows and cover the PMOS with one well each
foreach tag {c1 c2} {
    set y_n [dict get $level($tag) n]
    set y_p [dict get $level($tag) p]
    foreach x $x_taps {
        tap p $x [expr {$y_n - 0.5}] [expr {$y_n + 0.5}] [list ${tag}n_sd VSS]
    }
    foreach x [concat $x_taps [dict get $level($tag) taps]] {
        tap n $x [expr {$y_p - 0.5}] [expr {$y_p + 0.5}] [list ${tag}p_sd VDD]
    }
    paint_rect nwell -0.4 [expr {$y_p - 0.85}] [expr {$x_end + 1.4}] \
        [expr {max($y_p + 0.85, [dict get $level($tag) p_gate] - 0.2)}]
}

# The first strip's NMOS row runs 42 um between its end taps, so a third
# tie sits on its VSS track above the middle of the second sink, where the
# channel has no other wire or stub, to keep every part of the row within
# 20 um of a tie (LU.b).
set sink [device sg13_lv_nmos $size(sink) down]
set sink_w [expr {[dict get $sink x2] - [dict get $sink x1]}]
set y_tie $track(c1n_sd,VSS)
tap p [expr {$x0 + 1.5 * $sink_w + $gap}] [expr {$y_tie - 0.5}] [expr {$y_tie + 0.5}] {c1n_sd VSS}

# bits: reset rows 0 and 2, signal rows 1 and 3, odd rows mirrored
set y_bits [expr {[dict get $level(c2) top] + $pitch}]
set bits_done {}
proc bit_y {row y} {
    global y_bits bit_height
    set base [expr {$y_bits + 2 * $bit_height * (($row + 1) / 2)}]
    return [expr {$row % 2 ? $base - $y : $base + $y}]
}
foreach row {0 1 2 3} first {0 10 5 15} {
    for {set c 0} {$c < 5} {incr c} {
        set x [expr {-$bit_left + $c * $bit_pitch}]
        set y [bit_y $row 0]
        box values [um $x] [um $y] [um $x] [um $y]
        if {$row % 2} {
            getcell bank_bit child 0 0 v
        } else {
            getcell bank_bit child 0 0
        }
        set bit [expr {$first + $c}]
        port_label RBL$bit metal2 [expr {$x + $bit_rbl}] [bit_y $row [expr {$y_n_sd}]]
    }
    set y1 [bit_y $row $bit_well]
    set y2 [bit_y $row [expr {$y_vdd + 0.4}]]
    paint_rect nwell -0.5 [expr {min($y1, $y2)}] [expr {5 * $bit_pitch + 0.5}] [expr {max($y1, $y2)}]
}

# count bus: bit c and bit c + 10 share GRAYc
foreach rows_pair {{0 1} {2 3}} offset {0 5} {
    lassign $rows_pair lower upper
    for {set c 0} {$c < 5} {incr c} {
        set x [expr {-$bit_left + $c * $bit_pitch + $bit_x(D)}]
        set y1 [bit_y $lower $bit_track(D)]
        set y2 [bit_y $upper $bit_track(D)]
        paint_rect metal3 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.25}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.25}]
        box values [um [expr {$x - 0.15}]] [um [expr {$y1 - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y1 + 0.15}]]
        label GRAY[expr {$c + $offset}] c metal3
        port make
    }
}

# shared lines: rails in every row, enables in their bank's rows, RSEL in all
set line_rows {VSS {0 1 2 3 x} VDD {0 2} RSEL {0 1 2 3} EN_RST {0 2} ENB_RST {0 2} EN_SIG {1 3} ENB_SIG {1 3}}
set bit_net {VSS VSS VDD VDD RSEL RSEL EN_RST EN ENB_RST ENB EN_SIG EN ENB_SIG ENB}
set line_y [dict create]
dict for {net rows_of} $line_rows {
    set ys {}
    foreach row $rows_of {
        if {$row eq "x"} {
            # the top row's own VSS rail
            lappend ys [bit_y 3 0]
            continue
        }
        lappend ys [bit_y $row $bit_track([dict get $bit_net $net])]
    }
    foreach y $ys {via2 $x_strap($net) $y}
    dict set line_y $net $ys
}

# join the control tracks, with the caps' plates taken down to their straps
set cap_half [expr {[dict get $size(cdelay) w] / 2.0}]
foreach tag {RST SIG} strip {c1 c2} {
    set x_top $x_strap(d2_$tag)
    set cap_y [expr {([dict get $level($strip) n] + [dict get $level($strip) p]) / 2.0}]
    if {$x_top - 1.7 - 2 * $cap_half > 2.0} {
        set cap_x [expr {$x_top - 1.7 - $cap_half}]
    } else {
        set cap_x [expr {$x_top + 1.7 + $cap_half}]
    }
    set bottom_y [expr {$cap_y - 1.5}]
    mim $size(cdelay) $cap_x $cap_y $x_top $x_strap(VSS) $bottom_y
    set cap_at($tag) [list $cap_y $bottom_y]
}
foreach net $strapped {
    set on {}
    foreach ch $channels {
        if {[info exists track($ch,$net)]} {lappend on $ch}
    }
    set ys {}
    if {[dict exists $line_y $net]} {set ys [dict get $line_y $net]}
    if {$net eq "VSS"} {
        foreach tag {RST SIG} {lappend ys [expr {[lindex $cap_at($tag) 1] - 0.75}] [lindex $cap_at($tag) 1]}
    }
    foreach tag {RST SIG} {
        if {$net eq "d2_$tag"} {lappend ys [expr {[lindex $cap_at($tag) 0] - 0.75}] [lindex $cap_at($tag) 0]}
    }
    set named [expr {$net in $ports || $net in {VSS VDD}}]
    strap $net $x_strap($net) $on $named $ys
}

# RSEL reaches no control track
set ys [dict get $line_y RSEL]
paint_rect metal3 [expr {$x_strap(RSEL) - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
    [expr {$x_strap(RSEL) + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
port_label RSEL metal3 $x_strap(RSEL) [lindex $ys 0]

finish latch_bank
puts "latch_bank area: [format %.1f [expr {[lindex $extent(latch_bank) 0] * [lindex $extent(latch_bank) 1]}]] um2"
quit -noprompt
