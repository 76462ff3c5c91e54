# GIRTH reference core layout

# device sizes in um: model, W, L, fingers; they follow the schematics, and LVS holds them to it
set size {
    trim_segment  {pfet 0.45 19  1}
    cascode_bias  {pfet 0.42 15  1}
    cascode       {pfet 4    1   1}
    switch        {pfet 1    0.5 1}
    inverter_n    {nfet 0.5  0.5 1}
    scm_unit      {nfet 3.5  7   1}
    sink_cascode  {nfet 16   4   4}
    nmirror_unit  {nfet 1.5  10  1}
    core_pfet     {pfet 8    20  2}
    ota_input     {pfet 250  2   50}
    ota_nmirror   {nfet 0.75 16  1}
    ota_pmirror   {pfet 0.5  19  1}
}

# compensation capacitor, cap_mim_m3_1 W and L in um
set mim_size {38 39.5}

# unit counts and stack depths
set count {
    wi_m1_chains 2  wi_m1_series 2  wi_m2 63
    mi_m4_chains 1  mi_m4_series 3  mi_m3_series 21  scm_rows 5
    unit_segments 8  fixed_segments 4  fixed_stacks 16  trim_bits 5
    diode_segments 23  tap_segments 8  cascode_bias_series 4
    ota_pmirror_series 2
    nmirror_diode 4  bias_sink 12  cascode_sink 1
}

# drawing pitches, um
set track_pitch 0.6
set trunk_pitch 0.8
set row_left 4.0
set row_pitch 1.0

# ---------------------------------------------------------------- primitives

source [file join [file dirname [info script]] primitives.tcl]

# ---------------------------------------------------------------- channels

# small-signal nets of the reference loop, each kept on a track of its own
set loop_nets {vref vx wi_gate mi_gate tail left right fold otaout pgate}

# Pack the nets of a channel onto horizontal m2 tracks, each net on one track
# from its leftmost to its rightmost stub or trunk. Quiet nets share tracks.
# Every loop net gets a track of its own with an empty one below it, because a
# few femtofarads from the OTA output into a mirror node act through the Miller
# effect; a grounded shield there cost more margin than the coupling it removed.
# Returns {net track ...}.
proc pack {terminals} {
    set span [net_spans $terminals]
    set order [lsort -real -index 1 [lmap net [dict keys $span] { list $net [lindex [dict get $span $net] 0] }]]
    set ends {}
    set result {}
    foreach item $order {
        set net [lindex $item 0]
        if {$net in $::loop_nets} { continue }
        lassign [dict get $span $net] low high
        set track [free_track $ends $low]
        if {$track < 0} { set track [llength $ends]; lappend ends 0 }
        lset ends $track $high
        dict set result $net $track
    }
    set next [llength $ends]
    foreach net [lsort [dict keys $span]] {
        if {$net ni $::loop_nets} { continue }
        dict set result $net [expr {$next + 1}]
        incr next 2
    }
    return $result
}

# Draw the stubs, vias and tracks of a channel whose bottom is at y. A terminal
# {net x y m1} comes down from the row above, {net x y m3} up from below.
proc route_channel {name terminals tracks y} {
    set span {}
    foreach terminal $terminals {
        lassign $terminal net x from layer
        set level [expr {$y + 0.45 + [dict get $tracks $net] * $::track_pitch}]
        if {$layer eq "m1"} {
            rect m1 [expr {$x - 0.13}] $level [expr {$x + 0.13}] $from
            via1_at $x $level v
        } else {
            rect m3 [expr {$x - 0.2}] $from [expr {$x + 0.2}] $level
            via2_at $x $level
        }
        dict lappend span $net $x
    }
    draw_tracks $span $tracks $y [list $name]
}

# ---------------------------------------------------------------- trim mirror array

# Contact slots of a stack row: the left tier from the VDDA end to the middle,
# then the right tier, whose diffusion may break from the left one.
proc trim_slots {x0} {
    set length [lindex [dims trim_segment] 2]
    set half [expr {[num unit_segments] / 2}]
    set slots [list [expr {$x0 + 0.145}]]
    set bands {}
    set left [expr {$x0 + 0.545}]
    for {set k 1} {$k <= 2 * $half} {incr k} {
        lappend bands $left
        set right [expr {$left + $length}]
        if {$k == $half} {
            lappend slots [expr {$right + 0.4}] [expr {$right + 1.0}]
            set left [expr {$right + 1.4}]
        } else {
            lappend slots [expr {$right + 0.4}]
            set left [expr {$right + 0.8}]
        }
    }
    return [list $slots $bands]
}

proc alternate {first second count last} {
    set nets {}
    for {set j 0} {$j < $count} {incr j} { lappend nets [expr {$j % 2 ? $second : $first}] }
    lset nets end $last
    return $nets
}

# Rows of the trim mirror from bottom to top, each {kind nets}. The bits and the
# fixed block are paired about the centre row, which holds bit 0.
proc trim_rows {} {
    set half [expr {[num unit_segments] / 2}]
    set slots [expr {2 * $half + 2}]
    if {[num fixed_segments] != $half || [num tap_segments] != 2 * $half || $half % 2} {
        error "the trim array wants fixed stacks and tap halves of half a unit, and an even half"
    }
    set fixed_rows [expr {([num fixed_stacks] + 1) / 2}]
    if {$fixed_rows % 2} { error "the fixed block must fill an even number of rows" }

    # pair the bits and the fixed rows about the centre
    set groups {}
    for {set bit 1} {$bit < [num trim_bits]} {incr bit} { lappend groups [list U$bit [expr {1 << ($bit - 1)}]] }
    lappend groups [list F [expr {$fixed_rows / 2}]]
    set left [lmap group $groups { lindex $group 1 }]
    set pairs [tcl::mathop::+ {*}$left]
    set order {}
    for {set i 1} {$i <= $pairs} {incr i} {
        set best -1
        set best_share -1
        for {set g 0} {$g < [llength $groups]} {incr g} {
            set have [lindex $left $g]
            if {$have == 0} { continue }
            set share [expr {double($have) / [lindex $groups $g 1]}]
            if {$share > $best_share} { set best $g; set best_share $share }
        }
        lset left $best [expr {[lindex $left $best] - 1}]
        lappend order [lindex $groups $best 0]
    }
    set central [concat [lreverse $order] U0 $order]

    # an odd fixed block leaves the row nearest the centre above it half used
    if {[num fixed_stacks] % 2} {
        set index [expr {$pairs + 1 + [lsearch $order F]}]
        lset central $index H
    }

    # ties a third of the way out, so that every diffusion lies within 15 um of one
    set inner [expr {($pairs + 1) / 3}]
    set central [linsert $central [expr {$pairs + 1 + $inner}] T]
    set central [linsert $central [expr {$pairs - $inner}] T]

    set taps {ipnp_s icomp_s ishot_s}
    set side [expr {max([llength $taps], ([num diode_segments] + 2 * $half - 1) / (2 * $half))}]
    set spare [expr {2 * $side * $half - [num diode_segments]}]
    if {$spare > 1} { error "the diode leaves $spare spare segments; only one is drawn as a dummy" }

    set rows [list [list D [lrepeat $slots pbias]]]
    for {set k [expr {$side - 1}]} {$k >= 0} {incr k -1} {
        set tap [lindex $taps $k]
        set last [expr {$k == $side - 1 && $spare ? "pbias" : "VDDA"}]
        lappend rows [list S [concat [alternate VDDA $tap [expr {$half + 1}] VDDA] [alternate VDDA pbias [expr {$half + 1}] $last]]]
    }
    foreach kind $central {
        switch -glob $kind {
            U* {
                set nets [lrepeat $slots ""]
                lset nets 0 VDDA
                lset nets end b[string range $kind 1 end]_s
            }
            F {
                set nets [concat VDDA [lrepeat [expr {$half - 1}] ""] fixed_s fixed_s [lrepeat [expr {$half - 1}] ""] VDDA]
            }
            H {
                set nets [concat VDDA [lrepeat [expr {$half - 1}] ""] fixed_s [lrepeat [expr {$half + 1}] pbias]]
            }
            T { set nets {} }
        }
        lappend rows [list [string index $kind 0] $nets]
    }
    for {set k 0} {$k < $side} {incr k} {
        set tap [lindex $taps $k]
        lappend rows [list S [concat [alternate VDDA $tap [expr {$half + 1}] VDDA] [alternate VDDA pbias [expr {$half + 1}] VDDA]]]
    }
    lappend rows [list D [lrepeat $slots pbias]]
    return $rows
}

# Draw the trim mirror with its lower well tie at y0. Its connections leave
# upwards on m3 lines. Returns {right top terminals}.
proc trim_array {x0 y0} {
    lassign [dims trim_segment] model width length
    lassign [trim_slots $x0] slots bands
    set half [expr {[num unit_segments] / 2}]
    set last [expr {[llength $slots] - 1}]
    set rows [trim_rows]
    set first_y [expr {$y0 + 1.4}]
    set top_y [expr {$first_y + ([llength $rows] - 1) * $::row_pitch + 1.4}]
    set end [lindex $slots end]
    set start [lindex $slots 0]
    set hw [expr {$width / 2.0}]

    # local lines beside the array
    set right_nets [list pbias fixed_s VDDA]
    for {set bit 0} {$bit < [num trim_bits]} {incr bit} { lappend right_nets b${bit}_s }
    set line {}
    foreach net $right_nets { dict set line $net [expr {$end + 1.0 + 0.8 * [llength [dict keys $line]]}] }
    set index 0
    foreach net {ipnp_s icomp_s ishot_s} { dict set line $net [expr {$start - 1.0 - 0.8 * $index}]; incr index }
    set lowest [dict create VDDA $y0]

    # gates: one poly band per segment position, tied at both ends
    set pc_low [expr {$y0 + 0.775}]
    set pc_high [expr {$top_y - 0.775}]
    foreach left $bands {
        set right [expr {$left + $length}]
        set middle [expr {$left + $length / 2.0}]
        rect poly $left [expr {$y0 + 0.55}] $right [expr {$top_y - 0.55}]
        foreach pcy [list $pc_low $pc_high] dy [list $first_y [expr {$top_y - 1.4}]] {
            rect pc [expr {$left + 0.2}] [expr {$pcy - 0.085}] [expr {$right - 0.2}] [expr {$pcy + 0.085}]
            rect li [expr {$left + 0.12}] [expr {$pcy - 0.085}] [expr {$right - 0.12}] [expr {$pcy + 0.085}]
            rect li [expr {$middle - 0.5}] [expr {min($pcy, $dy)}] [expr {$middle + 0.5}] [expr {max($pcy, $dy)}]
        }
    }

    # stack rows
    set fixed_ys {}
    set groups {bottom {} top {}}
    set y $first_y
    foreach row $rows {
        lassign $row kind nets
        if {$kind eq "T"} {
            rect li [expr {$x0 - 0.8}] [expr {$y - 0.085}] [expr {$end + 0.945}] [expr {$y + 0.085}]
            mcon_at $start $y
            for {set k 0} {$k <= $last} {incr k} {
                if {$k == $half + 1} { continue }
                set x [lindex $slots $k]
                if {$k == 0} { set x [expr {$x0 - 0.6}] }
                if {$k == $last} { set x [expr {$end + 0.745}] }
                if {$k == $half} { set x [expr {($x + [lindex $slots [expr {$half + 1}]]) / 2.0}] }
                rect nsd [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
                rect nsc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            }
            set y [expr {$y + $::row_pitch}]
            continue
        }

        # diffusion, broken in the middle where the right tier is a dummy
        set split [expr {$kind eq "H"}]
        if {$split} {
            rect pdiff $x0 [expr {$y - $hw}] [expr {[lindex $slots $half] + 0.145}] [expr {$y + $hw}]
            rect pdiff [expr {[lindex $slots [expr {$half + 1}]] - 0.145}] [expr {$y - $hw}] [expr {$end + 0.145}] [expr {$y + $hw}]
        } else {
            rect pdiff $x0 [expr {$y - $hw}] [expr {$end + 0.145}] [expr {$y + $hw}]
        }
        for {set k 0} {$k <= $last} {incr k} {
            set net [lindex $nets $k]
            if {$net eq ""} { continue }
            set strapped [expr {$kind eq "D" || ($kind eq "H" && $k > $half)}]
            diff_contact pdc [lindex $slots $k] [expr {$y - $hw}] [expr {$y + $hw}] [expr {!$strapped || $k == $last}]
        }

        # dummy segments: drain, source and gate all on pbias
        if {$kind eq "D"} {
            rect li [expr {$start - 0.085}] [expr {$y - 0.245}] [expr {$end + 0.085}] [expr {$y + 0.245}]
        } elseif {$kind eq "H"} {
            rect li [expr {[lindex $slots [expr {$half + 1}]] - 0.085}] [expr {$y - 0.245}] [expr {$end + 0.085}] [expr {$y + 0.245}]
        }

        # tap drains leave left on m2, diode drains right
        if {$kind eq "S"} {
            set tap [lindex $nets 1]
            set xs {}
            set ds {}
            for {set k 1} {$k < $last} {incr k} {
                set net [lindex $nets $k]
                if {$net eq $tap} { lappend xs [lindex $slots $k]; via1_at [lindex $slots $k] $y v }
                if {$net eq "pbias"} { lappend ds [lindex $slots $k]; via1_at [lindex $slots $k] $y v }
            }
            set x [dict get $line $tap]
            rect m2 [expr {$x - 0.14}] [expr {$y - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.18}] [expr {$y + 0.13}]
            via2_at $x $y
            if {![dict exists $lowest $tap]} { dict set lowest $tap $y }
            set x [dict get $line pbias]
            rect m2 [expr {[tcl::mathfunc::min {*}$ds] - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.14}] [expr {$y + 0.13}]
            via2_at $x $y
            dict lappend groups [expr {$y < ($first_y + $top_y) / 2.0 ? "bottom" : "top"}] $y
        }
        if {$kind in {F H}} { lappend fixed_ys $y }

        # row end to its local line
        set net [lindex $nets $last]
        set x [dict get $line $net]
        rect m1 [expr {$end - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        via1_at $x $y h
        via2_at $x $y
        if {![dict exists $lowest $net]} { dict set lowest $net $y }
        set y [expr {$y + $::row_pitch}]
    }

    # VDDA ends of the stacks
    rect m1 [expr {$start - 0.13}] $y0 [expr {$start + 0.13}] $top_y

    # fixed block node, and its way out to the local line
    set low [tcl::mathfunc::min {*}$fixed_ys]
    set high [tcl::mathfunc::max {*}$fixed_ys]
    set mid_left [lindex $slots $half]
    set mid_right [lindex $slots [expr {$half + 1}]]
    rect m1 [expr {$mid_left - 0.13}] [expr {$low - $hw}] [expr {$mid_right + 0.13}] [expr {$high + $hw}]
    set x [expr {($mid_left + $mid_right) / 2.0}]
    via1_at $x $high v
    rect m2 $x [expr {$high - 0.13}] [dict get $line fixed_s] [expr {$high + 0.13}]
    via2_at [dict get $line fixed_s] $high
    dict set lowest fixed_s $high

    # VDDA contacts inside the single-segment rows join the outer ties
    foreach {group ys} $groups {
        if {$group eq "bottom"} {
            set from $y0
            set to [expr {[tcl::mathfunc::max {*}$ys] + $hw}]
        } else {
            set from [expr {[tcl::mathfunc::min {*}$ys] - $hw}]
            set to $top_y
        }
        for {set k 1} {$k < $last} {incr k} {
            if {$k == $half + 1} { continue }
            set net [lindex $rows 1 1 $k]
            if {$net ne "VDDA"} { continue }
            set x1 [lindex $slots $k]
            set x2 [expr {$k == $half ? [lindex $slots [expr {$half + 1}]] : $x1}]
            rect m1 [expr {$x1 - 0.13}] $from [expr {$x2 + 0.13}] $to
        }
    }

    # well ties at both ends, on the outer VDDA lines
    set vdd [dict get $line VDDA]
    foreach ty [list $y0 $top_y] {
        tap_strip nsc [expr {$x0 - 0.15}] [expr {$vdd + 0.3}] $ty
        rect mcon [expr {$x0 + 0.1}] [expr {$ty - 0.085}] [expr {$vdd - 0.3}] [expr {$ty + 0.085}]
        rect m1 [expr {$start - 0.13}] [expr {$ty - 0.25}] [expr {$vdd + 0.2}] [expr {$ty + 0.25}]
        via1_at $vdd $ty h
        via2_at $vdd $ty
    }

    # local lines run up to the channel above
    set terminals {}
    set line_top [expr {$top_y + 0.5}]
    dict for {net x} $line {
        rect m3 [expr {$x - 0.2}] [expr {[dict get $lowest $net] - 0.2}] [expr {$x + 0.2}] $line_top
        lappend terminals [list $net $x $line_top m3]
    }
    set right [expr {[tcl::mathfunc::max {*}[dict values $line]] + 0.2}]
    return [list $right $line_top $terminals]
}

# The compensation capacitor with its capm top edge at top, over the trim
# array. The bottom plate reaches up onto the array's upper well tie at tie_y,
# where via stacks join it to VDDA.
proc mim {left top tie_y} {
    lassign $::mim_size width length
    set right [expr {$left + $width}]
    set bottom [expr {$top - $length}]
    rect m3 [expr {$left - 0.14}] [expr {$bottom - 0.14}] [expr {$right + 0.14}] [expr {$tie_y + 0.25}]
    rect mimcap $left $bottom $right $top
    rect mimcc [expr {$left + 0.2}] [expr {$bottom + 0.2}] [expr {$right - 0.2}] [expr {$top - 0.2}]
    rect m4 $left $bottom $right $top
    for {set x [expr {$left + 1.0}]} {$x < $right - 0.5} {set x [expr {$x + 4.0}]} {
        via1_at $x $tie_y h
        via2_at $x $tie_y
    }
}

# ---------------------------------------------------------------- SCM array

# Place the units of both SCMs on one grid of scm_rows rows so that every device
# has its centroid on the centre cell: an odd device takes the centre or a
# triangle of cells about it, the rest go in pairs mirrored through the centre.
proc scm_grid {} {
    set groups [list \
        wi_m1 [expr {[num wi_m1_chains] * [num wi_m1_series]}] \
        wi_m2 [num wi_m2] \
        mi_m4 [expr {[num mi_m4_chains] * [num mi_m4_series]}] \
        mi_m3 [num mi_m3_series]]
    set total [tcl::mathop::+ {*}[dict values $groups]]
    set reach [expr {[num scm_rows] / 2}]
    set columns [expr {($total + [num scm_rows] - 1) / [num scm_rows]}]
    if {$columns % 2 == 0} { incr columns }
    set half [expr {$columns / 2}]
    set grid {}
    set left {}
    set odd {}
    dict for {name number} $groups {
        dict set left $name $number
        if {$number % 2} { lappend odd $name }
    }

    # odd devices
    set sign 1
    set by_size [lsort -integer -decreasing -index 1 [lmap name $odd { list $name [dict get $groups $name] }]]
    foreach name [lmap item $by_size { lindex $item 0 }] {
        if {![dict exists $grid "0 0"]} {
            dict set grid "0 0" $name
            dict incr left $name -1
            continue
        }
        set found 0
        for {set k 1} {$k <= $half && !$found} {incr k} {
            set cells [list "0 $sign" "$k [expr {-$sign}]" "[expr {-$k}] 0"]
            set found 1
            foreach cell $cells { if {[dict exists $grid $cell]} { set found 0 } }
        }
        if {!$found} { error "no free triangle of cells for $name" }
        foreach cell $cells { dict set grid $cell $name }
        dict incr left $name -3
        set sign [expr {-$sign}]
    }

    # mirrored pairs, nearest the centre first
    set pairs {}
    for {set x 0} {$x <= $half} {incr x} {
        for {set y [expr {-$reach}]} {$y <= $reach} {incr y} {
            if {$x == 0 && $y <= 0} { continue }
            lappend pairs [list $x $y [expr {$x * $x + $y * $y}]]
        }
    }
    foreach pair [lsort -integer -index 2 [lsort -integer -index 0 $pairs]] {
        lassign $pair x y
        set mirror "[expr {-$x}] [expr {-$y}]"
        if {[dict exists $grid "$x $y"] || [dict exists $grid $mirror]} { continue }
        set best ""
        set best_share -1
        dict for {name have} $left {
            if {$have < 2} { continue }
            set share [expr {double($have) / [dict get $groups $name]}]
            if {$share > $best_share} { set best $name; set best_share $share }
        }
        if {$best eq ""} { break }
        dict set grid "$x $y" $best
        dict set grid $mirror $best
        dict incr left $best -2
    }
    dict for {name have} $left { if {$have} { error "$name: $have units left over" } }
    return [list $half $grid]
}

# the chain nodes of one SCM device, bottom to top of its stacks
proc chain {prefix top bottom chains series} {
    set units {}
    for {set c 0} {$c < $chains} {incr c} {
        set nodes [list $top]
        for {set k 1} {$k < $series} {incr k} { lappend nodes ${prefix}_${c}_$k }
        lappend nodes $bottom
        for {set k 0} {$k < $series} {incr k} { lappend units [lrange $nodes $k [expr {$k + 1}]] }
    }
    return $units
}

# rows of strip specs for the SCM grid, a dummy row above and below
proc scm_rows {} {
    lassign [scm_grid] half grid
    lassign [dims scm_unit] model width length
    set nets [dict create \
        wi_m1 [chain wi_m1 vref VSSA [num wi_m1_chains] [num wi_m1_series]] \
        wi_m2 [lrepeat [num wi_m2] {wi_gate vref}] \
        mi_m4 [chain mi_m4 mi_gate vx [num mi_m4_chains] [num mi_m4_series]] \
        mi_m3 [chain mi_m3 vx VSSA 1 [num mi_m3_series]]]
    set gates {wi_m1 wi_gate wi_m2 wi_gate mi_m4 mi_gate mi_m3 mi_gate}

    # hand out each device's units in reading order, so that chains stay short
    set cells [lsort -command {apply {{a b} {
        lassign $a ax ay; lassign $b bx by
        expr {$ay != $by ? $ay - $by : $ax - $bx}
    }}} [dict keys $grid]]
    set spec {}
    set next {}
    foreach cell $cells {
        set name [dict get $grid $cell]
        set index [expr {[dict exists $next $name] ? [dict get $next $name] : 0}]
        dict set next $name [expr {$index + 1}]
        dict set spec $cell [list $model $width $length [lindex [dict get $nets $name] $index] [dict get $gates $name]]
    }
    set dummy [list $model $width $length {VSSA VSSA} VSSA]
    set rows [list [lrepeat [expr {2 * $half + 3}] $dummy]]
    set reach [expr {[num scm_rows] / 2}]
    for {set y [expr {-$reach}]} {$y <= $reach} {incr y} {
        set row [list $dummy]
        for {set x [expr {-$half}]} {$x <= $half} {incr x} {
            lappend row [expr {[dict exists $spec "$x $y"] ? [dict get $spec "$x $y"] : $dummy}]
        }
        lappend row $dummy
        lappend rows $row
    }
    lappend rows [lrepeat [expr {2 * $half + 3}] $dummy]
    return $rows
}

# ---------------------------------------------------------------- input pair

# Finger orders of the pair's two rows, A for M1 and B for M2. Each row runs
# A, then pairs BB AA ..., then B, so that two fingers of one side share a drain
# and every other contact is the tail. The second row is the first turned
# through the centre, which puts both sides' centroids on it.
proc pair_orders {} {
    set fingers [lindex [dims ota_input] 3]
    if {$fingers % 4 != 2} { error "the pair wants 4k + 2 fingers a side, not $fingers" }
    set order A
    for {set k 0} {$k < $fingers - 2} {incr k} { lappend order [expr {($k / 2) % 2 ? "A" : "B"}] }
    lappend order B
    return [list $order [lreverse $order]]
}

# one row of the pair as a single strip with a dummy at each end
proc pair_row {order} {
    lassign [dims ota_input] model width length parts
    set finger [expr {double($width) / $parts}]
    set drain {A left B right}
    set gate {A vx B vref}
    set nets [list [dict get $drain [lindex $order 0]]]
    set gates {}
    set previous ""
    foreach side $order {
        if {$previous ne ""} { lappend nets [expr {$side eq $previous ? [dict get $drain $side] : "tail"}] }
        lappend gates [dict get $gate $side]
        set previous $side
    }
    lappend nets [dict get $drain [lindex $order end]]
    set dummy [list $model $finger $length {VDDA VDDA} VDDA]
    return [list $dummy [list $model $finger $length $nets $gates] $dummy]
}

# ---------------------------------------------------------------- floorplan

proc group {name nets gate} {
    set cells [fingers $name $nets $gate]
    return [list [llength $cells] [lindex $cells 0]]
}

proc units {number name nets gate} {
    lassign [dims $name] model width length
    return [list $number [list $model $width $length $nets $gate]]
}

# Rows from the bottom. The n-well holds the trim array and the p rows above it,
# with the OTA's pfet load last; the OTA's n mirrors and the SCMs sit on top.
proc rows {} {
    set rows {}
    set sinks [concat [fingers sink_cascode {pbias sink_b} mi_gate] [fingers sink_cascode {pcas sink_c} mi_gate]]
    for {set bit 0} {$bit < [num trim_bits]} {incr bit} {
        lappend sinks {*}[fingers inverter_n [list trim${bit}_b VSSA] trim$bit]
    }
    lappend rows [list sinks nfet $sinks]

    lappend rows [list nmirror nfet [interleave [list \
        [units [num nmirror_diode] nmirror_unit {nbias VSSA} nbias] \
        [units [num bias_sink] nmirror_unit {sink_b VSSA} nbias] \
        [units [num cascode_sink] nmirror_unit {sink_c VSSA} nbias]]]]

    lappend rows [list trim pfet {}]

    set switches {}
    foreach tap {ipnp icomp ishot} { lappend switches {*}[fingers cascode [list $tap ${tap}_s] pcas] }
    lappend switches {*}[fingers cascode {iramp fixed_s} pcas]
    for {set bit 0} {$bit < [num trim_bits]} {incr bit} {
        lappend switches {*}[fingers cascode [list b${bit}_c b${bit}_s] pcas]
        lappend switches {*}[fingers switch [list iramp b${bit}_c] trim${bit}_b]
        lappend switches {*}[fingers switch [list VSSA b${bit}_c] trim$bit]
        lappend switches {*}[fingers switch [list trim${bit}_b VDDA] trim$bit]
    }
    lappend rows [list switches pfet $switches]

    set core [interleave [list \
        [group core_pfet {wi_gate VDDA} pgate] [group core_pfet {mi_gate VDDA} pgate] \
        [group core_pfet {tail VDDA} pgate] [group core_pfet {nbias VDDA} pgate]]]
    lappend rows [list core pfet $core]

    foreach name {pair_a pair_b} order [pair_orders] {
        lappend rows [list $name pfet [pair_row $order]]
    }

    lassign [dims cascode_bias] model width length
    set stack [concat VDDA [lrepeat [expr {[num cascode_bias_series] - 1}] ""] pcas]
    # the p mirror is two series stacks side by side, which no order can centre
    lassign [dims ota_pmirror] load_model load_width load_length
    set inner [lrepeat [expr {[num ota_pmirror_series] - 1}] ""]
    set load {}
    foreach drain {otaout fold} {
        lappend load [list $load_model $load_width $load_length [concat $drain $inner VDDA] fold]
    }
    set load [concat [list [dummy_of [lindex $load 0]]] $load [list [dummy_of [lindex $load 0]]]]
    lappend rows [list load pfet [concat $load {{space 2}} [list [list $model $width $length $stack pcas]]]]

    # each n mirror is two units in series, mirrored about the centre
    lassign [dims ota_nmirror] model width length
    set upper {}
    set lower {}
    foreach {drain gate middle} {left left m3_mid right right m4_mid otaout left m5_mid fold right m6_mid} {
        lappend upper [list $model $width $length [list $drain $middle] $gate]
        lappend lower [list $model $width $length [list $middle VSSA] $gate]
    }
    set dummy [dummy_of [lindex $upper 0]]
    lappend rows [list ota_n nfet [concat [list $dummy] [lreverse $upper] $lower [list $dummy]]]

    set index 0
    foreach row [scm_rows] { lappend rows [list scm$index nfet $row]; incr index }
    return $rows
}

proc rail {model} { return [expr {$model eq "nfet" ? "VSSA" : "VDDA"}] }

# report the common-centroid orders
set names {}
foreach row [trim_rows] {
    lassign $row kind nets
    lappend names [expr {$kind eq "U" ? [string map {_s ""} [lindex $nets end]] : $kind}]
}
puts "girth_core: trim rows from the bottom, b = bit, F = fixed, H = half fixed, S = diode and taps, D = dummy, T = tie"
puts "girth_core:   [join $names { }]"
lassign [scm_grid] half grid
puts "girth_core: SCM grid, A = WI M1, B = WI M2, C = MI M4, D = MI M3, . = dummy"
set reach [expr {[num scm_rows] / 2}]
for {set y $reach} {$y >= -$reach} {incr y -1} {
    set line ""
    for {set x [expr {-$half}]} {$x <= $half} {incr x} {
        append line [string map {wi_m1 A wi_m2 B mi_m4 C mi_m3 D} [expr {[dict exists $grid "$x $y"] ? [dict get $grid "$x $y"] : "."}]]
    }
    puts "girth_core:   $line"
}

# dry run: where every terminal falls along x, which nets need a trunk
set dry 1
set plan [rows]
set row_terminals {}
set widest 0
foreach row $plan {
    lassign $row name model cells
    set tie [list [rail $model] [expr {$row_left - 1.2}] 0 m1]
    if {$name eq "trim"} {
        lassign [trim_array $row_left 0] right top terminals
        set trim_terminals $terminals
    } else {
        lassign [place_row $cells 0] right top terminals
        dict set row_terminals $name [concat $terminals [list $tie]]
    }
    set widest [expr {max($widest, $right)}]
}
dict set row_terminals switches [concat [dict get $row_terminals switches] $trim_terminals]

# A net that leaves one channel gets a vertical m3 trunk near the middle of its
# stubs, clear of the other trunks beside it and of the trim array's lines.
set order [lmap row $plan { lindex $row 0 }]
lassign [trunk_spans $row_terminals $order] span xs
set trim_index [lsearch $order trim]

# The capacitor sits over the middle of the trim array, and no trunk that
# crosses the array may come within the capm.11 spacing of it. The gate line
# reaches it on metal4 from a trunk of its own above it.
lassign $mim_size mim_width mim_length
lassign [trim_slots $row_left] slots
set mim_left [snapped [expr {([lindex $slots 0] + [lindex $slots end] - $mim_width) / 2.0}]]
set mim_right [expr {$mim_left + $mim_width}]
set trim_lines [lmap terminal $trim_terminals { lindex $terminal 1 }]
set trunk {}
set placed {}
set nets [lsort [dict keys $span]]
set nets [lsort -integer -decreasing -command {apply {{a b} {
    expr {([tcl::mathfunc::max {*}[dict get $::span $a]] - [tcl::mathfunc::min {*}[dict get $::span $a]]) -
          ([tcl::mathfunc::max {*}[dict get $::span $b]] - [tcl::mathfunc::min {*}[dict get $::span $b]])}
}}} $nets]
foreach net $nets {
    set low [tcl::mathfunc::min {*}[dict get $span $net]]
    set high [tcl::mathfunc::max {*}[dict get $span $net]]
    if {$low == $high && $net ne "pgate"} { continue }
    set wanted [median_trunk [dict get $xs $net]]
    if {$net eq "pgate"} { set wanted [expr {$trunk_pitch * round(($mim_left + $mim_right) / 2.0 / $trunk_pitch)}] }
    set crossing [expr {$low < $trim_index && $high > $trim_index}]
    set avoid [expr {$low <= $trim_index + 1 && $high >= $trim_index ? $trim_lines : {}}]
    for {set step 0} {1} {incr step} {
        set x [trunk_try $wanted $step]
        set free [trunk_clear $x $low $high $placed]
        foreach line $avoid { if {abs($line - $x) < 0.9} { set free 0 } }
        if {$crossing && $x > $mim_left - 1.6 && $x < $mim_right + 1.6} { set free 0 }
        if {$free} { break }
    }
    dict set trunk $net $x
    lappend placed [list $x $low $high]
}
set trunk_levels {}
set track_place {}

set extent [concat [dict values $trunk] $trim_lines 0.0 $widest]
set outer_left [expr {[tcl::mathfunc::min {*}$extent] - 2.0}]
set outer_right [expr {[tcl::mathfunc::max {*}$extent] + 3.0}]
set nring_left 0.8
set nring_right [expr {$widest + 1.5}]

# draw from the bottom up
set dry 0
drc off
cellname rename (UNNAMED) girth_core
load girth_core
set y 1.0
set well ""
foreach row $plan {
    lassign $row name model cells

    # open the n-well below the first p row and close it above the last
    if {$model eq "pfet" && $well eq ""} {
        set nwell_bottom [expr {$y + 0.4}]
        set nring_bottom [expr {$nwell_bottom + 0.6}]
        set y [expr {$nring_bottom + 0.6}]
        set well open
    } elseif {$model eq "nfet" && $well eq "open"} {
        set nring_top [expr {$y + 0.6}]
        set nwell_top [expr {$nring_top + 0.6}]
        set y [expr {$nwell_top + 1.0}]
        set well closed
    }
    if {$name eq "trim"} {
        lassign [trim_array $row_left [expr {$y + 0.9}]] right top trim_terminals
        set mim_top [expr {$top - 1.1}]
        mim $mim_left $mim_top [expr {$top - 0.5}]
        set y [expr {$top + 0.3}]
        continue
    }
    set terminals [dict get $row_terminals $name]
    set tracks [pack $terminals]
    set row_y [expr {$y + [channel_height $tracks]}]
    lassign [place_row $cells $row_y] right top drawn
    set tie_y [expr {$y + 0.45 + ([track_count $tracks] - 1) * $track_pitch + 0.9}]
    set tie_x [expr {$row_left - 1.2}]
    if {$model eq "nfet"} {
        tap_strip psc $outer_left $outer_right $tie_y
    } else {
        tap_strip nsc [expr {$nring_left - 0.205}] [expr {$nring_right + 0.205}] $tie_y
    }
    mcon_at $tie_x $tie_y
    lappend drawn [list [rail $model] $tie_x [expr {$tie_y - 0.115}] m1]
    if {$name eq "switches"} { lappend drawn {*}$trim_terminals }
    route_channel $name $drawn $tracks $y
    set y [expr {$top + 0.3}]
}

# trunks
dict for {net levels} $trunk_levels {
    set x [dict get $trunk $net]
    rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$levels] - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$levels] + 0.2}]
}

# gate line down to the capacitor on metal4
set x [dict get $trunk pgate]
set level [lindex [dict get $trunk_levels pgate] 0]
rect m3 [expr {$x - 0.2}] [expr {$level - 0.35}] [expr {$x + 0.2}] [expr {$level + 0.35}]
rect via3 [expr {$x - 0.16}] [expr {$level - 0.16}] [expr {$x + 0.16}] [expr {$level + 0.16}]
rect m4 [expr {$x - 0.5}] [expr {$mim_top - 1.0}] [expr {$x + 0.5}] [expr {$level + 0.2}]

# n-well with its tie ring, and the substrate ring around everything
rect nwell [expr {$nring_left - 0.6}] $nwell_bottom [expr {$nring_right + 0.6}] $nwell_top
tap_strip nsc [expr {$nring_left - 0.205}] [expr {$nring_right + 0.205}] $nring_bottom
tap_strip nsc [expr {$nring_left - 0.205}] [expr {$nring_right + 0.205}] $nring_top
tap_column nsc $nring_left [expr {$nring_bottom - 0.205}] [expr {$nring_top + 0.205}]
tap_column nsc $nring_right [expr {$nring_bottom - 0.205}] [expr {$nring_top + 0.205}]
set outer_top [expr {$y + 1.0}]
tap_strip psc $outer_left $outer_right 0.0
tap_strip psc $outer_left $outer_right $outer_top
tap_column psc [expr {$outer_left + 0.205}] -0.205 [expr {$outer_top + 0.205}]
tap_column psc [expr {$outer_right - 0.205}] -0.205 [expr {$outer_top + 0.205}]

# port labels on the trunks, or on the track of a net that has none
set ports {VDDA VSSA otaout pgate pbias pcas nbias mi_gate wi_gate trim0 trim1 trim2 trim3 trim4 iramp ipnp icomp ishot}
foreach net $ports { label_net $net }

select top cell
save girth_core
gds write girth_core.gds
puts "girth_core: wrote girth_core.gds, [format %.1f [expr {$outer_right - $outer_left}]] x [format %.1f [expr {$outer_top + 0.2}]] um"
quit -noprompt
