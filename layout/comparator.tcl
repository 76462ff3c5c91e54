# GIRTH ramp comparator layout

# device sizes in um: model, W, L, fingers; they follow the schematic, and LVS holds them to it
set size {}
dict set size bias_unit {nfet 1    2    1} ;# icomp diode, tail and sink units, long L for output resistance
dict set size input     {nfet 4    0.5  2} ;# weak inversion pair, two fingers a side for an ABBA row
dict set size load      {pfet 1    0.5  2} ;# mirror load, two fingers a side for an ABBA row
dict set size gain      {pfet 1    0.5  2} ;# the load's fingers, so that out1 swings one V_SG at every supply
dict set size hold      {pfet 1    0.5  1} ;# parks out1 at VDDA while en is low, L 0.5 for low leakage
dict set size logic_n   {nfet 0.42 0.15 1} ;# enable inverter, bias off, out2 clear and trip driver
dict set size logic_p   {pfet 1    0.35 1} ;# enable inverter and trip driver, L 0.35 against leakage at ff 70 C
dict set size slow_n    {nfet 0.42 1    1} ;# out2 inverter, long L limits crossover current on the slow out2 edge
dict set size slow_p    {pfet 0.42 4    1} ;# out2 inverter, long L holds trip high well past the reset pulse

# drawing pitches, um
set track_pitch 0.6
set trunk_pitch 0.8
set row_left 4.0

# ---------------------------------------------------------------- primitives

source [file join [file dirname [info script]] primitives.tcl]

# A strip of model pfet_up or nfet_up is drawn mirrored about its diffusion's
# middle, gates above. Its gate terminals carry the word above.
set mirror ""
rename rect shared_rect
proc rect {layer x1 y1 x2 y2} {
    if {$::mirror ne ""} { lassign [list [expr {2 * $::mirror - $y2}] [expr {2 * $::mirror - $y1}]] y1 y2 }
    shared_rect $layer $x1 $y1 $x2 $y2
}

# A strip marked tight sets the contacts of out1, out2, o3 and a at the 0.055 um
# licon-to-gate minimum, so that their drains come to about 0.29 W as in the
# schematic. Only contacts whose m1 leaves away from the gate contacts are
# marked, since a tight stub passing a gate pad breaks the m1 spacing.
set tight_nets {a out1 out2 o3}
set tight 0
proc contact_gap {net} { return [expr {$::tight && $net in $::tight_nets ? 0.055 : 0.25}] }

# the shared strip, with the contact gap above
rename strip plain_strip

# Models read nfet or pfet, then _up for a mirrored strip and _tight for a tight one.
proc strip {model width length nets gate x y} {
    set ::tight [string match *_tight $model]
    set base [string range $model 0 3]
    if {![string match *_up* $model]} {
        set result [plain_strip $base $width $length $nets $gate $x $y]
        set ::tight 0
        return $result
    }
    set ::mirror [expr {$y + $width / 2.0}]
    lassign [plain_strip $base $width $length $nets $gate $x $y] right terminals
    set flipped {}
    foreach terminal $terminals {
        lassign $terminal net tx ty

        # Compare with a small margin, since a contact's mirrored foot can round
        # just above the diffusion top and would pass for a gate.
        set ty [expr {2 * $::mirror - $ty}]
        lappend flipped [expr {$ty > $y + $width + 1e-6 ? [list $net $tx $ty above] : [list $net $tx $ty]}]
    }
    set ::mirror ""
    set ::tight 0
    return [list $right $flipped]
}

proc tight {spec} {
    lset spec 0 "[lindex $spec 0]_tight"
    return $spec
}

proc upward {spec} {
    lset spec 0 "[lindex $spec 0]_up"
    return $spec
}

proc unit {name nets gate} {
    lassign [dims $name] model width length
    return [list $model $width $length $nets $gate]
}

# one strip of equal fingers
proc fingered {name nets gate} {
    lassign [dims $name] model width length parts
    return [list $model [expr {double($width) / $parts}] $length $nets $gate]
}

# a one-finger dummy of a strip's finger
proc end_dummy {spec} {
    set dummy [dummy_of $spec]
    lset dummy 3 [lrange [lindex $dummy 3] 0 1]
    return $dummy
}

proc rail {model} { return [expr {$model eq "nfet" ? "VSSA" : "VDDA"}] }

# ---------------------------------------------------------------- rows

# The tail's three units sit with the bias diode in one row between dummies.
proc bias_row {} {
    set tail [unit bias_unit {VSSA tail} icomp]
    set cells [list $tail [unit bias_unit {VSSA icomp} icomp] $tail $tail]
    set dummy [dummy_of $tail]
    return [concat [list $dummy] $cells [list $dummy]]
}

# ABBA: ina's fingers at the ends share the tail with inb's pair in the middle
proc pair_group {} {
    set pair [fingered input {a tail out1 tail a} {veb ramp ramp veb}]
    set dummy [end_dummy $pair]
    return [list $dummy [tight $pair] $dummy]
}

# The ABBA load lies over the pair finger for finger, gates above, so that a
# and out1 rise straight to it. The hold switch and the gain stage close the
# row on the right. The gain stage's gate stays below next to out1, and its two
# fingers share one out2 drain. The hold switch turns its gate up, so that en
# keeps out of the gap.
proc load_group {} {
    set load [upward [fingered load {a VDDA out1 VDDA a} a]]
    return [list [end_dummy $load] [tight $load] [tight [upward [unit hold {VDDA out1} en]]] [fingered gain {VDDA out2 VDDA} out1]]
}

# The sink and the clear switch on out2 sit under the gain stage, and the
# output inverters follow with their gates above, so that out2, o3 and trip
# stay in the gap below the p row.
proc logic_n {} {
    return [list [tight [unit bias_unit {VSSA out2} icomp]] [tight [unit logic_n {out2 VSSA} enb]] [tight [upward [unit slow_n {VSSA o3} out2]]] \
                 [upward [unit logic_n {VSSA trip} o3]] [unit logic_n {icomp VSSA} enb] [unit logic_n {enb VSSA} en]]
}

proc logic_p {} {
    return [list [tight [unit slow_p {o3 VDDA} out2]] [unit logic_p {VDDA trip} o3] [upward [unit logic_p {enb VDDA} en]]]
}

# Rows from the bottom, each {name model cells way nets}: the drains and
# sources of the nets named go up when way is up, and all others when it is
# down. Gates leave on their own side. Both rows send a, out1, out2, o3 and
# trip into the gap between them, the load row adds enb, and it sends its VDDA
# sources and its upper gates to a channel above it.
proc rows {} {
    set gap {a out1 out2 o3 trip}
    set pair [concat [pair_group] [list {space 0.5}] [logic_n]]
    set load [concat [load_group] [list {space 0.5}] [logic_p]]
    return [list [list bias nfet [bias_row] up {}] [list pair nfet $pair up $gap] \
                 [list load pfet $load down [concat $gap enb]]]
}

# ---------------------------------------------------------------- channels

# Pack the nets of a channel onto horizontal m2 tracks, each net on one track
# from its leftmost to its rightmost stub or trunk. Nets share a track where
# their spans lie 1 um apart, but the inputs keep theirs. out1 goes last, with
# an empty track below the nets under its span, because every femtofarad on it
# adds some 16 ns of delay.
proc pack {terminals} {
    set span [net_spans $terminals]
    set order [lsort -real -index 1 [lmap net [dict keys $span] { list $net [lindex [dict get $span $net] 0] }]]
    set ends {}
    set result {}
    foreach item $order {
        set net [lindex $item 0]
        if {$net eq "out1"} { continue }
        lassign [dict get $span $net] low high
        set track -1
        if {$net ni {ramp veb}} { set track [free_track $ends $low] }
        if {$track < 0} { set track [llength $ends]; lappend ends 0 }
        lset ends $track [expr {$net in {ramp veb} ? 1e9 : $high}]
        dict set result $net $track
    }
    if {[dict exists $span out1]} {
        lassign [dict get $span out1] low high
        set below -1
        dict for {net track} $result {
            lassign [dict get $span $net] other_low other_high
            if {$other_low < $high + 1.0 && $other_high > $low - 1.0} { set below [expr {max($below, $track)}] }
        }
        dict set result out1 [expr {$below + 2}]
    }
    return $result
}

# Draw the stubs, vias and tracks of a channel whose bottom is at y. A terminal
# {net x from} reaches its track on m1 from y = from, above or below it.
proc route_channel {terminals tracks y} {
    set span {}
    foreach terminal $terminals {
        lassign $terminal net x from
        set level [expr {$y + 0.45 + [dict get $tracks $net] * $::track_pitch}]
        rect m1 [expr {$x - 0.13}] [expr {min($level, $from)}] [expr {$x + 0.13}] [expr {max($level, $from)}]
        via1_at $x $level v
        dict lappend span $net $x
    }
    draw_tracks $span $tracks $y {}
}

# Split a row's terminals into those that go down and those that go up. A
# lower gate's terminal lies below its row, at y < row_y.
proc split_terminals {terminals row_y way nets} {
    set down {}
    set up {}
    foreach terminal $terminals {
        lassign $terminal net x y side
        set named [expr {$net in $nets}]
        if {$side eq "above" || ($y >= $row_y && ($way eq "up" ? $named : !$named))} {
            lappend up $terminal
        } else {
            lappend down $terminal
        }
    }
    return [list $down $up]
}

# ---------------------------------------------------------------- plan

# Dry run: where every terminal falls along x, and in which channel. The top
# channel, above the last row, reaches the n-well ring through a tie of its own.
set dry 1
set plan [rows]
set channel_terminals {}
set widest 0
set up {}
foreach row $plan {
    lassign $row name model cells way nets
    lassign [place_row $cells 0] right top terminals
    lassign [split_terminals $terminals 0 $way $nets] down next_up
    if {$model eq "nfet"} { lappend down [list VSSA [expr {$row_left - 1.2}] 0 m1] }
    dict set channel_terminals $name [concat $down $up]
    set up $next_up
    set widest [expr {max($widest, $right)}]
}
dict set channel_terminals top [concat $up [list [list VDDA [expr {$row_left - 1.2}] 0 m1]]]

# A net in more than one channel gets a vertical m3 trunk near the middle of
# its stubs, a trunk pitch clear of the trunks beside it.
set order [concat [lmap row $plan { lindex $row 0 }] top]
lassign [trunk_spans $channel_terminals $order] span xs
set trunk {}
set placed {}
foreach net [lsort [dict keys $span]] {
    set low [tcl::mathfunc::min {*}[dict get $span $net]]
    set high [tcl::mathfunc::max {*}[dict get $span $net]]
    if {$low == $high} { continue }
    set wanted [median_trunk [dict get $xs $net]]
    for {set step 0} {1} {incr step} {
        set x [trunk_try $wanted $step]
        set free [trunk_clear $x $low $high $placed]
        if {$free} { break }
    }
    dict set trunk $net $x
    lappend placed [list $x $low $high]
}
set trunk_levels {}
set track_place {}

set extent [concat [dict values $trunk] 0.0 $widest]
set outer_left [expr {[tcl::mathfunc::min {*}$extent] - 2.0}]
set outer_right [expr {[tcl::mathfunc::max {*}$extent] + 3.0}]
set nring_left 0.8
set nring_right [expr {$widest + 1.5}]

# ---------------------------------------------------------------- drawing

# draw from the bottom up, each upward stub from its contact's foot
set dry 0
drc off
cellname rename (UNNAMED) comparator
load comparator
set y 1.0
set well ""
set up {}
foreach row $plan {
    lassign $row name model cells way nets

    # Open the n-well just above the n rows. The p row has no tie below it,
    # since a tie there would lengthen out1's rise; the ring ties the well.
    set tie [expr {$model eq "nfet"}]
    if {!$tie && $well eq ""} {
        set nwell_bottom [expr {$y + 0.4}]
        set nring_bottom [expr {$nwell_bottom + 0.4}]
        set well open
    }
    set tracks [pack [dict get $channel_terminals $name]]
    set row_y [expr {$y + [channel_height $tracks $tie]}]
    lassign [place_row $cells $row_y] right top drawn
    lassign [split_terminals $drawn $row_y $way $nets] down next_up
    if {$tie} {
        set tie_y [expr {$y + 0.45 + ([track_count $tracks] - 1) * $track_pitch + 0.9}]
        set tie_x [expr {$row_left - 1.2}]
        tap_strip psc $outer_left $outer_right $tie_y
        mcon_at $tie_x $tie_y
        lappend down [list VSSA $tie_x [expr {$tie_y - 0.115}] m1]
    }
    route_channel [concat $down $up] $tracks $y
    set up $next_up
    set y [expr {$top + 0.3}]
}

# top channel above the upper gates, then the n-well ring above it
set tracks [pack [dict get $channel_terminals top]]
set y [expr {$y + 0.65}]
set nring_top [expr {$y + 0.45 + ([track_count $tracks] - 1) * $track_pitch + 0.7}]
mcon_at [expr {$row_left - 1.2}] $nring_top
lappend up [list VDDA [expr {$row_left - 1.2}] [expr {$nring_top - 0.115}] m1]
route_channel $up $tracks $y

# close the n-well above the ring
set nwell_top [expr {$nring_top + 0.6}]
set y [expr {$nwell_top + 1.0}]

# trunks
dict for {net levels} $trunk_levels {
    set x [dict get $trunk $net]
    rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$levels] - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$levels] + 0.2}]
}

# n-well with its tie ring, and the substrate ring around everything
rect nwell [expr {$nring_left - 0.6}] $nwell_bottom [expr {$nring_right + 0.6}] $nwell_top
tap_strip nsc [expr {$nring_left - 0.205}] [expr {$nring_right + 0.205}] $nring_top
tap_column nsc $nring_left [expr {$nring_bottom - 0.205}] [expr {$nring_top + 0.205}]
tap_column nsc $nring_right [expr {$nring_bottom - 0.205}] [expr {$nring_top + 0.205}]
set outer_top $y
tap_strip psc $outer_left $outer_right 0.0
tap_strip psc $outer_left $outer_right $outer_top
tap_column psc [expr {$outer_left + 0.205}] -0.205 [expr {$outer_top + 0.205}]
tap_column psc [expr {$outer_right - 0.205}] -0.205 [expr {$outer_top + 0.205}]

# port labels on the trunks, or on the track of a net that has none
foreach net {VDDA VSSA en ramp veb icomp trip} { label_net $net }

select top cell
save comparator
gds write comparator.gds
puts "comparator: wrote comparator.gds, [format %.1f [expr {$outer_right - $outer_left}]] x [format %.1f [expr {$outer_top + 0.41}]] um"
quit -noprompt
