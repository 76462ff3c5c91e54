# GIRTH ramp layout

# device sizes in um as model, W, L and fingers
set size {}
dict set size reset_switch   {nfet 2    0.15 1} ;# R_on C near 0.5 ns at ss 0 C 1.62 V
dict set size pedestal_dummy {nfet 1    0.15 1} ;# half the switch, takes back its channel charge
dict set size cascode_diode  {nfet 8    0.15 4} ;# wide and short keeps ishot low, four fingers keep the row low
dict set size bias_unit      {nfet 1    2    1} ;# long L for output resistance in every ishot mirror
dict set size cascode        {nfet 2    0.5  1} ;# holds the unit current against the supply
dict set size bleed          {nfet 0.42 16   1} ;# 10 nA holds the cascode source between pulses
dict set size logic_n        {nfet 0.42 0.15 1} ;# logic nfet, narrow switches kick their nodes little
dict set size stack_n        {nfet 0.84 0.15 1} ;# logic nfet in a stack, twice the width
dict set size detector_n     {nfet 1    0.15 1} ;# strong pull-down puts the detb threshold near 0.5 V
dict set size logic_p        {pfet 1    0.35 1} ;# L 0.35 keeps the leakage near 3 pA at ff 70 C
dict set size narrow_p       {pfet 0.42 0.35 1} ;# precharge kicks the timing node little, detb pull-up stays weak
dict set size detector       {pfet 1    0.5  1} ;# fires one V_SG below VDDA

# capacitors as cap_mim_m3_1 W and L in um and the top plate net
set mim_size {}
dict set mim_size ramp   {22.2 22.1 ramp}           ;# 1.00 pF, about 1.04 pF with its load and wiring
dict set mim_size hold   {3    3    cascode_source} ;# 18 fF holds the cascode source
dict set mim_size timing {2    2    tnode}          ;# 8 fF sets the one-shot width

# stack nets that stay inside their strip
set local_nets {pulse_s rs1 rs2}

# drawing pitches, um
set track_pitch 0.6
set trunk_pitch 0.8
set row_left 4.0
set mim_gap 0.84

# ---------------------------------------------------------------- primitives

source [file join [file dirname [info script]] primitives.tcl]

# ---------------------------------------------------------------- short gates

# Strip for 0.15 um gates, with its diffusion contacts 0.27 um from each gate
# and a poly pad under every gate, so that a gate contact's m1 clears theirs.
proc short_strip {model width length nets gate x y} {
    set diff [expr {$model eq "nfet" ? "ndiff" : "pdiff"}]
    set cont [expr {$model eq "nfet" ? "ndc" : "pdc"}]
    set setback 0.27
    set terminals {}
    set gates {}
    set centre [expr {$x + 0.145}]
    set index 0
    foreach net $nets {
        if {$index > 0} {
            set left [expr {$centre + 0.085 + $setback}]
            lappend gates $left
            set centre [expr {$left + $length + $setback + 0.085}]
        }
        set wired [expr {$net ni $::local_nets}]
        diff_contact $cont $centre $y [expr {$y + $width}] $wired
        if {$wired} { lappend terminals [list $net $centre $y] }
        incr index
    }
    set right [expr {$centre + 0.145}]
    rect $diff $x $y $right [expr {$y + $width}]

    # gate pads, joined on a poly bar for one gate net
    set pc_y [expr {$y - 0.575}]
    foreach left $gates {
        set middle [expr {$left + $length / 2.0}]
        rect poly $left [expr {$y - 0.35}] [expr {$left + $length}] [expr {$y + $width + 0.15}]
        rect poly [expr {$middle - 0.165}] [expr {$y - 0.8}] [expr {$middle + 0.165}] [expr {$y - 0.35}]
    }
    if {[llength $gate] > 1} {
        if {[llength $gate] != [llength $gates]} { error "short_strip: [llength $gate] gate nets for [llength $gates] fingers" }
        foreach left $gates net $gate {
            lappend terminals [gate_contact [expr {$left + $length / 2.0}] $pc_y 0.085 $net]
        }
        return [list $right $terminals]
    }
    set first [expr {[lindex $gates 0] + $length / 2.0}]
    set last [expr {[lindex $gates end] + $length / 2.0}]
    rect poly [expr {$first - 0.165}] [expr {$y - 0.8}] [expr {$last + 0.165}] [expr {$y - 0.5}]
    lappend terminals [gate_contact $first $pc_y 0.085 $gate]
    return [list $right $terminals]
}

# draw gates shorter than 0.35 um by short_strip, the rest by the shared strip
rename strip long_strip
proc strip {model width length nets gate x y} {
    set draw [expr {$length < 0.35 ? "short_strip" : "long_strip"}]
    return [$draw $model $width $length $nets $gate $x $y]
}

proc device {name nets gate} {
    lassign [dims $name] model width length parts
    return [list $model [expr {double($width) / $parts}] $length $nets $gate]
}

proc rail {model} { return [expr {$model eq "nfet" ? "VSSA" : "VDDA"}] }

# ---------------------------------------------------------------- channels

# one m2 track a net, shared where the spans leave room
proc pack {terminals} {
    set span [net_spans $terminals]
    set order [lsort -real -index 1 [lmap net [dict keys $span] { list $net [lindex [dict get $span $net] 0] }]]
    set ends {}
    set result {}
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $span $net] low high
        set track [free_track $ends $low]
        if {$track < 0} { set track [llength $ends]; lappend ends 0 }
        lset ends $track $high
        dict set result $net $track
    }
    return $result
}

# stubs, vias and tracks of a channel
proc route_channel {name terminals tracks y} {
    set span {}
    foreach terminal $terminals {
        lassign $terminal net x from
        set level [expr {$y + 0.45 + [dict get $tracks $net] * $::track_pitch}]
        rect m1 [expr {$x - 0.13}] $level [expr {$x + 0.13}] $from
        via1_at $x $level v
        dict lappend span $net $x
    }
    draw_tracks $span $tracks $y [list $name]
}

# ---------------------------------------------------------------- capacitors

# MIM with its lead down to an m3 pad at pad_x, pad_y, clear of the capm by capm.11.
# Contact the top plate and cover it with m4 only on a 2 um column over the pad.
# Magic counts m4 over the bottom plate at 84 aF/um2 although the capm shields
# it, which came to 41 fF on a fully covered ramp MIM.
proc mim {name left bottom pad_x pad_y} {
    lassign [dict get $::mim_size $name] width length net
    set right [expr {$left + $width}]
    set top [expr {$bottom + $length}]
    set column_left [expr {max($left, $pad_x - 1.0)}]
    set column_right [expr {min($right, $pad_x + 1.0)}]
    rect mimcap $left $bottom $right $top
    rect mimcc [expr {$column_left + 0.2}] [expr {$bottom + 0.2}] [expr {$column_right - 0.2}] [expr {$top - 0.2}]
    rect m4 $column_left $bottom $column_right $top
    set via3_y [expr {$pad_y + 0.6}]
    rect m4 [expr {$pad_x - 0.5}] [expr {$via3_y - 0.3}] [expr {$pad_x + 0.5}] [expr {$bottom + 0.5}]
    rect via3 [expr {$pad_x - 0.16}] [expr {$via3_y - 0.16}] [expr {$pad_x + 0.16}] [expr {$via3_y + 0.16}]
    rect m3 [expr {$pad_x - 0.22}] [expr {$pad_y - 0.22}] [expr {$pad_x + 0.22}] [expr {$via3_y + 0.22}]
    via2_at $pad_x $pad_y
    dict set ::plate_place $net [list $pad_x [expr {($via3_y + $bottom) / 2.0}]]
    return $right
}

# ---------------------------------------------------------------- floorplan

# ishot diode between the source units
proc matched_units {} {
    return [interleave [list \
        [list 1 [device bias_unit {shot_gate VSSA} shot_gate]] \
        [list 4 [device bias_unit {unit_drain VSSA} shot_gate]]]]
}

# Rows from the bottom, the switch row last under the ramp MIM. Only bias
# devices share the switch row, so that no switching net runs near the ramp.
proc rows {} {
    set rows {}
    lappend rows [list logic_p pfet [list \
        [device logic_p {enb VDDA rstb} {en rst}] \
        [device logic_p {tripb VDDA pulse_n VDDA rst VDDA rst} {trip trip detb pulse_n en osc_en}] \
        [device narrow_p {tnode VDDA detb} {trip det}] \
        [device detector {VDDA det} tnode]]]

    lappend rows [list logic_n nfet [list \
        [device logic_n {enb VSSA rstb} {en rst}] \
        [device logic_n {ishot VSSA shot_gate} enb] \
        [device logic_n {tripb VSSA det} {trip tripb}] \
        [device detector_n {VSSA detb} det] \
        [device stack_n {pulse_n pulse_s VSSA rs2 rs1 rst} {trip detb osc_en en pulse_n}] \
        [device bias_unit {det VSSA} shot_gate]]]

    lappend rows [list matched nfet [concat [matched_units] [list \
        [device logic_n {unit_drain cascode_source} trip] \
        [device cascode {tnode cascode_source} ishot]]]]

    lappend rows [list switch nfet [list \
        [device pedestal_dummy {ramp ramp} rstb] \
        [device reset_switch {ramp VSSA} rst] \
        {space 1.0} \
        [device cascode_diode {shot_gate ishot shot_gate ishot shot_gate} ishot] \
        [device bleed {cascode_source VSSA} shot_gate]]]
    return $rows
}

# report the matched order
set dry 1
set order {}
foreach cell [matched_units] {
    lassign $cell model width length nets gate
    lappend order [string map {unit_drain s shot_gate B VSSA D} [lindex $nets 0]]
}
puts "ramp: matched row, B = ishot diode, s = source unit, D = dummy"
puts "ramp:   [join $order { }]"

# find the terminals along x
set plan [rows]
set row_terminals {}
set widest 0
set ramp_contacts {}
foreach row $plan {
    lassign $row name model cells
    lassign [place_row $cells 0] right top terminals
    set kept {}
    foreach terminal $terminals {
        if {[lindex $terminal 0] eq "ramp"} { lappend ramp_contacts [lindex $terminal 1]; continue }
        lappend kept $terminal
    }
    lappend kept [list [rail $model] [expr {$row_left - 1.2}] 0 m1]
    dict set row_terminals $name $kept
    set widest [expr {max($widest, $right)}]
}

# fix the trunks of VSSA and the small MIMs' nets
set vss_x [expr {$row_left - 2.0}]
set ramp_x [lindex [lsort -real $ramp_contacts] end]
lassign [dict get $mim_size ramp] ramp_width
lassign [dict get $mim_size hold] hold_width
lassign [dict get $mim_size timing] timing_width
set mim_left $vss_x
set hold_left [expr {$mim_left + $ramp_width + $mim_gap}]
set timing_left [expr {$hold_left + $hold_width + $mim_gap}]
set pad_x [dict create \
    ramp $ramp_x \
    cascode_source [snapped [expr {$hold_left + $hold_width / 2.0}]] \
    tnode [snapped [expr {$timing_left + $timing_width / 2.0}]]]
set top_index [llength $plan]
set fixed [dict create VSSA $vss_x cascode_source [dict get $pad_x cascode_source] tnode [dict get $pad_x tnode]]

# place a trunk for each net that leaves its channel
set order [lmap row $plan { lindex $row 0 }]
lassign [trunk_spans $row_terminals $order] span xs
set trunk {}
set placed {}
dict for {net x} $fixed {
    dict lappend span $net $top_index
    dict set trunk $net $x
    lappend placed [list $x [tcl::mathfunc::min {*}[dict get $span $net]] $top_index]
}
set nets [lsort [dict keys $span]]
set nets [lsort -integer -decreasing -command {apply {{a b} {
    expr {([tcl::mathfunc::max {*}[dict get $::span $a]] - [tcl::mathfunc::min {*}[dict get $::span $a]]) -
          ([tcl::mathfunc::max {*}[dict get $::span $b]] - [tcl::mathfunc::min {*}[dict get $::span $b]])}
}}} $nets]
foreach net $nets {
    if {[dict exists $fixed $net]} { continue }
    set low [tcl::mathfunc::min {*}[dict get $span $net]]
    set high [tcl::mathfunc::max {*}[dict get $span $net]]
    if {$low == $high} { continue }
    set wanted [median_trunk [dict get $xs $net]]
    for {set step 0} {1} {incr step} {
        set x [trunk_try $wanted $step]
        set free [expr {$x > $vss_x + 0.5 && [trunk_clear $x $low $high $placed]}]
        if {$free} { break }
    }
    dict set trunk $net $x
    lappend placed [list $x $low $high]
}
set trunk_levels {}
set track_place {}
set plate_place {}

set extent [concat [dict values $trunk] $widest [expr {$timing_left + $timing_width}]]
set outer_left [expr {[tcl::mathfunc::min {*}$extent] - 1.0}]
set outer_right [expr {[tcl::mathfunc::max {*}$extent] + 1.0}]

# draw from the bottom up
set dry 0
drc off
cellname rename (UNNAMED) ramp
load ramp
set y 0.0
set well ""
foreach row $plan {
    lassign $row name model cells

    # open the n-well below the first p row and close it above the last
    if {$model eq "pfet" && $well eq ""} {
        set nwell_bottom $y
        set y [expr {$y + 0.6}]
        set well open
    } elseif {$model eq "nfet" && $well eq "open"} {
        set nwell_top [expr {$y + 0.4}]
        set y [expr {$nwell_top + 0.8}]
        set well closed
    }
    set terminals [dict get $row_terminals $name]
    set tracks [pack $terminals]
    puts "ramp: row $name, [track_count $tracks] tracks for [dict size $tracks] nets"
    set row_y [expr {$y + [channel_height $tracks]}]
    lassign [place_row $cells $row_y] right top drawn
    set kept {}
    foreach terminal $drawn {
        if {[lindex $terminal 0] ne "ramp"} { lappend kept $terminal }
    }
    set tie_y [expr {$y + 0.45 + ([track_count $tracks] - 1) * $track_pitch + 0.9}]
    set tie_x [expr {$row_left - 1.2}]
    tap_strip [expr {$model eq "nfet" ? "psc" : "nsc"}] $outer_left $outer_right $tie_y
    mcon_at $tie_x $tie_y
    lappend kept [list [rail $model] $tie_x [expr {$tie_y - 0.115}] m1]
    route_channel $name $kept $tracks $y
    set switch_y $row_y
    set y [expr {$top + 0.3}]
}
rect nwell [expr {$outer_left - 0.3}] $nwell_bottom [expr {$outer_right + 0.3}] $nwell_top

# Join the ramp contacts above the switch row and rise to the pad. The ramp
# leaves upwards so that the gate lines below the row never run beside it.
set bar_y [expr {$y + 0.3}]
set contacts [lsort -real $ramp_contacts]
foreach x $contacts {
    rect m1 [expr {$x - 0.13}] [expr {$switch_y + 0.5}] [expr {$x + 0.13}] [expr {$bar_y + 0.13}]
}
rect m1 [expr {[lindex $contacts 0] - 0.13}] [expr {$bar_y - 0.13}] [expr {[lindex $contacts end] + 0.13}] [expr {$bar_y + 0.13}]
via1_at $ramp_x $bar_y h
set pad_y [expr {$bar_y + 0.8}]
rect m2 [expr {$ramp_x - 0.14}] $bar_y [expr {$ramp_x + 0.14}] $pad_y

# draw the capacitors on one bottom plate
set mim_bottom [expr {$pad_y + 0.6 + 0.22 + 1.4}]
set edge [mim ramp $mim_left $mim_bottom $ramp_x $pad_y]
set edge [mim hold $hold_left $mim_bottom [dict get $pad_x cascode_source] $pad_y]
set edge [mim timing $timing_left $mim_bottom [dict get $pad_x tnode] $pad_y]
set mim_top [expr {$mim_bottom + [lindex [dict get $mim_size ramp] 1]}]
rect m3 [expr {$vss_x - 0.2}] [expr {$mim_bottom - 0.14}] [expr {$edge + 0.14}] [expr {$mim_top + 0.14}]

# draw the trunks up to the plate and pads
dict for {net levels} $trunk_levels {
    set x [dict get $trunk $net]
    set high [expr {[tcl::mathfunc::max {*}$levels] + 0.2}]
    if {$net eq "VSSA"} { set high $mim_bottom }
    if {$net in {tnode cascode_source}} { set high $pad_y }
    rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$levels] - 0.2}] [expr {$x + 0.2}] $high
}
set outer_top [expr {$mim_top + 0.14}]

# label the ports, and rst, which the whole-circuit benches probe
set ports {VDDA VSSA en osc_en ishot trip shot_gate rst}
foreach net $ports { label_net $net }
lassign [dict get $plate_place ramp] x ly
box values [snapped [expr {$x - 0.1}]]um [snapped [expr {$ly - 0.1}]]um [snapped [expr {$x + 0.1}]]um [snapped [expr {$ly + 0.1}]]um
label ramp c metal4

select top cell
save ramp
gds write ramp.gds
puts "ramp: wrote ramp.gds, [format %.1f [expr {$outer_right - $outer_left + 0.6}]] x [format %.1f [expr {$outer_top - $nwell_bottom}]] um"
quit -noprompt
