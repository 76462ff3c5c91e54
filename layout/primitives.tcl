# Drawing primitives shared by the layout scripts: rectangles on the 5 nm grid, contacts,
# vias, tap strips, transistor strips and symmetric rows. A script sets ::size (model, W, L,
# fingers by name), ::row_left and ::dry before it draws, and ::trunk, ::track_pitch,
# ::trunk_levels and ::track_place before it routes a channel; with dry set, nothing is painted.

# ---------------------------------------------------------------- primitives

set dry 0

proc snapped {value} { return [expr {round($value * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    if {$::dry} { return }
    box values [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    paint $layer
}

proc dims {name} { return [dict get $::size $name] }
proc num {name} { return [dict get $::count $name] }

# diffusion contact across a strip at x, with mcon and m1 when wired
proc diff_contact {type x y1 y2 wired} {
    rect $type [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
    rect li [expr {$x - 0.085}] [expr {$y1 - 0.02}] [expr {$x + 0.085}] [expr {$y2 + 0.02}]
    if {$wired} {
        rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
        rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
}

# via1 on a vertical (v) or horizontal (h) m1 wire
proc via1_at {x y {along v}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$along eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    }
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc mcon_at {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# horizontal tap strip (well or substrate tie) from x1 to x2 centred on y
proc tap_strip {type x1 x2 y} {
    set diff [expr {$type eq "nsc" ? "nsd" : "psd"}]
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $type [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
}

proc tap_column {type x y1 y2} {
    set diff [expr {$type eq "nsc" ? "nsd" : "psd"}]
    rect $diff [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
    rect $type [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect li [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
}

# ---------------------------------------------------------------- transistor strips

# gap from a diffusion contact to its gates; a script may tighten it for some nets
proc contact_gap {net} { return 0.25 }

# One strip of diffusion, current along x, with gates in series. nets holds the
# diffusion nodes from left to right, "" where two gates share uncontacted
# diffusion. With one gate net, all gates join on a poly bar below the strip,
# contacted under the first gate; with one gate net per finger, each finger is
# contacted below itself. Returns the right edge and the terminals {net x y},
# whose m1 runs down from y.
proc strip {model width length nets gate x y} {
    set diff [expr {$model eq "nfet" ? "ndiff" : "pdiff"}]
    set cont [expr {$model eq "nfet" ? "ndc" : "pdc"}]
    set terminals {}
    set gates {}
    set cursor $x
    set last [expr {[llength $nets] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        set net [lindex $nets $i]
        if {$i == 0} {
            set centre [expr {$cursor + 0.145}]
        } elseif {$net eq ""} {
            lappend gates $gate_left
            set cursor [expr {$gate_left + $length + 0.3}]
            set gate_left $cursor
            continue
        } else {
            lappend gates $gate_left
            set centre [expr {$gate_left + $length + [contact_gap $net] + 0.085}]
        }
        diff_contact $cont $centre $y [expr {$y + $width}] 1
        lappend terminals [list $net $centre $y]
        set gate_left [expr {$centre + 0.085 + [contact_gap $net]}]
    }
    set right [expr {$centre + 0.145}]
    rect $diff $x $y $right [expr {$y + $width}]

    # gates, and a bar below that joins them; a lone gate gets a neck to its contact
    set half [expr {min($length - 0.16, 1.0) / 2.0}]
    set pc_y [expr {$y - 0.575}]
    if {[llength $gate] > 1} {
        if {[llength $gate] != [llength $gates]} { error "strip: [llength $gate] gate nets for [llength $gates] fingers" }
        foreach left $gates net $gate {
            rect poly $left [expr {$y - 0.8}] [expr {$left + $length}] [expr {$y + $width + 0.15}]
            lappend terminals [gate_contact [expr {$left + $length / 2.0}] $pc_y $half $net]
        }
        return [list $right $terminals]
    }
    set first [lindex $gates 0]
    set middle [expr {$first + $length / 2.0}]
    if {[llength $gates] > 1} {
        foreach left $gates {
            rect poly $left [expr {$y - 0.35}] [expr {$left + $length}] [expr {$y + $width + 0.15}]
        }
        rect poly $first [expr {$y - 0.8}] [expr {[lindex $gates end] + $length}] [expr {$y - 0.35}]
    } else {
        rect poly $first [expr {$y - 0.15}] [expr {$first + $length}] [expr {$y + $width + 0.15}]
        rect poly [expr {$middle - $half - 0.08}] [expr {$y - 0.8}] [expr {$middle + $half + 0.08}] [expr {$y - 0.15}]
    }
    lappend terminals [gate_contact $middle $pc_y $half $gate]
    return [list $right $terminals]
}

# Poly contact of a gate, with its m1 stub start. The contact narrows with L and
# has none left below L 0.33, so a short gate gets a poly pad with a full
# contact. Its m1 is kept 0.26 wide, which leaves the m1 spacing to the
# diffusion stubs beside an L 0.15 gate.
proc gate_contact {middle pc_y half net} {
    if {$half < 0.085} {
        rect poly [expr {$middle - 0.135}] [expr {$pc_y - 0.225}] [expr {$middle + 0.135}] [expr {$pc_y + 0.165}]
        rect pc [expr {$middle - 0.085}] [expr {$pc_y - 0.085}] [expr {$middle + 0.085}] [expr {$pc_y + 0.085}]
        rect li [expr {$middle - 0.165}] [expr {$pc_y - 0.085}] [expr {$middle + 0.165}] [expr {$pc_y + 0.085}]
        rect mcon [expr {$middle - 0.085}] [expr {$pc_y - 0.085}] [expr {$middle + 0.085}] [expr {$pc_y + 0.085}]
        rect m1 [expr {$middle - 0.13}] [expr {$pc_y - 0.145}] [expr {$middle + 0.13}] [expr {$pc_y + 0.145}]
        return [list $net $middle [expr {$pc_y - 0.145}]]
    }
    rect pc [expr {$middle - $half}] [expr {$pc_y - 0.085}] [expr {$middle + $half}] [expr {$pc_y + 0.085}]
    rect li [expr {$middle - $half - 0.08}] [expr {$pc_y - 0.085}] [expr {$middle + $half + 0.08}] [expr {$pc_y + 0.085}]
    mcon_at $middle $pc_y
    rect m1 [expr {$middle - 0.13}] [expr {$pc_y - 0.145}] [expr {$middle + 0.13}] [expr {$pc_y + 0.115}]
    return [list $net $middle [expr {$pc_y - 0.145}]]
}

# ---------------------------------------------------------------- rows

# a unit cell spec {model W L nets gate}, split into its fingers
proc fingers {name nets gate} {
    lassign [dims $name] model width length parts
    set finger [expr {double($width) / $parts}]
    if {abs([snapped $finger] - $finger) > 1e-9} { error "$name: W/$parts is off the 5 nm grid" }
    return [lrepeat $parts [list $model $finger $length $nets $gate]]
}

proc dummy_of {spec} {
    lassign $spec model width length nets
    set rail [expr {$model eq "nfet" ? "VSSA" : "VDDA"}]
    return [list $model $width $length [lrepeat [llength $nets] $rail] $rail]
}

# Order groups of equal cells {count spec} symmetrically about the centre, with
# the groups interleaved in proportion to their counts and a dummy at each end.
proc interleave {groups} {
    set centre {}
    set half {}
    set need {}
    foreach group $groups {
        lassign $group number spec
        if {$number % 2} {
            if {$centre ne ""} { error "two groups of odd count cannot share one centre" }
            set centre [list $spec]
        }
        lappend need [expr {$number / 2}]
    }
    set left $need
    set total [tcl::mathop::+ {*}$need]
    for {set step 0} {$step < $total} {incr step} {
        set best -1
        set best_share -1
        for {set i 0} {$i < [llength $need]} {incr i} {
            set have [lindex $left $i]
            if {$have == 0} { continue }
            set share [expr {double($have) / [lindex $need $i]}]
            if {$share > $best_share} { set best $i; set best_share $share }
        }
        lset left $best [expr {[lindex $left $best] - 1}]
        lappend half [lindex $groups $best 1]
    }
    set cells [concat [lreverse $half] $centre $half]
    set dummy [dummy_of [lindex $cells 0]]
    return [concat [list $dummy] $cells [list $dummy]]
}

# Place a row of strips from row_left with diffusion bottom at y; "space N"
# leaves room. Returns {right top terminals}.
proc place_row {cells y} {
    set x $::row_left
    set top $y
    set terminals {}
    foreach cell $cells {
        if {[lindex $cell 0] eq "space"} {
            set x [expr {$x + [lindex $cell 1]}]
            continue
        }
        lassign $cell model width length nets gate
        lassign [strip $model $width $length $nets $gate $x $y] right found
        foreach terminal $found { lappend terminals [concat $terminal m1] }
        set x [expr {$right + 0.5}]
        set top [expr {max($top, $y + $width + 0.15)}]
    }
    return [list [expr {$x - 0.5}] $top $terminals]
}

# ---------------------------------------------------------------- channels

# span of each net along a channel, from its stubs and its trunk if it has one
proc net_spans {terminals} {
    set span {}
    foreach terminal $terminals {
        lassign $terminal net x
        set points [list $x]
        if {[dict exists $::trunk $net]} { lappend points [dict get $::trunk $net] }
        if {[dict exists $span $net]} { lappend points {*}[dict get $span $net] }
        dict set span $net [list [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points]]
    }
    return $span
}

# first track whose last net ends 1 um before low, or -1
proc free_track {ends low} {
    for {set i 0} {$i < [llength $ends]} {incr i} {
        if {[lindex $ends $i] < $low - 1.0} { return $i }
    }
    return -1
}

proc track_count {tracks} {
    if {[dict size $tracks] == 0} { return 0 }
    return [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 1}]
}

# height from the channel bottom to the diffusion bottom of the row above it,
# with room for a tie strip or, without one, only for the gate contacts
proc channel_height {tracks {tie 1}} {
    if {!$tie} { return [expr {0.45 + ([track_count $tracks] - 1) * $::track_pitch + 1.0}] }
    return [expr {0.45 + ([track_count $tracks] - 1) * $::track_pitch + 0.9 + 0.205 + 0.5 + 0.8}]
}

# Draw each net's m2 track over its stubs, with a via2 to its trunk if it has
# one, and record where the track lies as place followed by its x and y.
proc draw_tracks {span tracks y place} {
    dict for {net xs} $span {
        set level [expr {$y + 0.45 + [dict get $tracks $net] * $::track_pitch}]
        if {[dict exists $::trunk $net]} {
            set x [dict get $::trunk $net]
            lappend xs $x
            via2_at $x $level
            dict lappend ::trunk_levels $net $level
        }
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.18}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.18}]
        rect m2 $low [expr {$level - 0.13}] $high [expr {$level + 0.13}]
        dict set ::track_place $net [concat $place [list [expr {($low + $high) / 2.0}] $level]]
    }
}

# ---------------------------------------------------------------- trunks

# Channel indices and stub positions of each net over the channels, whose
# names are listed bottom up in order. Returns {span xs}.
proc trunk_spans {channels order} {
    set span {}
    set xs {}
    dict for {name terminals} $channels {
        set index [lsearch $order $name]
        foreach terminal $terminals {
            lassign $terminal net x
            dict lappend span $net $index
            dict lappend xs $net $x
        }
    }
    return [list $span $xs]
}

# trunk place on the pitch nearest the middle stub
proc median_trunk {xs} {
    set sorted [lsort -real $xs]
    return [expr {$::trunk_pitch * round([lindex $sorted [expr {[llength $sorted] / 2}]] / $::trunk_pitch)}]
}

# the step-th place out from wanted, right and left in turn
proc trunk_try {wanted step} {
    return [expr {$wanted + ($step % 2 ? -1 : 1) * $::trunk_pitch * (($step + 1) / 2)}]
}

# whether a trunk at x over channels low to high keeps a pitch from the placed ones
proc trunk_clear {x low high placed} {
    foreach other $placed {
        lassign $other ox olow ohigh
        if {abs($ox - $x) < $::trunk_pitch - 1e-6 && $olow <= $high && $ohigh >= $low} { return 0 }
    }
    return 1
}

# label a net on metal3 in the middle of its trunk, or on metal2 on its track
proc label_net {net} {
    if {[dict exists $::trunk $net]} {
        set levels [dict get $::trunk_levels $net]
        set x [dict get $::trunk $net]
        set y [expr {([tcl::mathfunc::min {*}$levels] + [tcl::mathfunc::max {*}$levels]) / 2.0}]
        set layer metal3
    } else {
        lassign [lrange [dict get $::track_place $net] end-1 end] x y
        set layer metal2
    }
    box values [snapped [expr {$x - 0.1}]]um [snapped [expr {$y - 0.1}]]um [snapped [expr {$x + 0.1}]]um [snapped [expr {$y + 0.1}]]um
    label $net c $layer
}
