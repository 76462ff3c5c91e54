# Drawing primitives shared by the layout scripts: rectangles on the 5 nm grid, contacts,
# vias, tap strips, transistor strips and symmetric rows. A script sets ::size (model, W, L,
# fingers by name), ::row_left and ::dry before it draws; with dry set, nothing is painted.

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
            set centre [expr {$gate_left + $length + 0.25 + 0.085}]
        }
        diff_contact $cont $centre $y [expr {$y + $width}] 1
        lappend terminals [list $net $centre $y]
        set gate_left [expr {$centre + 0.085 + 0.25}]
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

# poly contact of a gate, with its m1 stub start
proc gate_contact {middle pc_y half net} {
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
