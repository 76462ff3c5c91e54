# GIRTH trip reference pnp layout

# guard ring centre line from the device's edge, and its tap width, um
# The ring clears the kit's own collector tap by about half a micron and takes the shared strips' width.
set guard_gap 0.6
set guard_width 0.41

# emitter exit on metal2, um
set exit_width 0.6

source [file join [file dirname [info script]] primitives.tcl]

# paint a ring of a layer inward from an outer box
proc ring {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# place mcons on a line from (x1, y1) to (x2, y2) at a 0.5 um pitch
proc mcon_line {x1 y1 x2 y2} {
    set steps [expr {int(max(abs($x2 - $x1), abs($y2 - $y1)) / 0.5)}]
    for {set i 0} {$i <= $steps} {incr i} {
        set x [snapped [expr {$x1 + ($x2 - $x1) * $i / double($steps)}]]
        set y [snapped [expr {$y1 + ($y2 - $y1) * $i / double($steps)}]]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

drc off
cellname rename (UNNAMED) pnp_ref
load pnp_ref

# place the kit's fixed pnp at the origin
# The kit draws one size only, W3p40L3p40 (emitter 3.4 x 3.4 um), which LVS checks as emitter area 11.56 um2.
box values 0 0 0 0
set device [sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_draw [sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_defaults]]
select cell $device
lassign [box values] left bottom right top
set grid 0.005
set left [expr {$left * $grid}]
set bottom [expr {$bottom * $grid}]
set right [expr {$right * $grid}]
set top [expr {$top * $grid}]
select clear

# kit cell's rings and emitter plate, um from its edge
# The kit's collector tap spans 0.13 to 0.625 um, its base tap 0.945 to 1.305 um and its emitter metal1 1.825 to 4.875 um.
set collector_centre 0.38
set base_inner 1.305
set base_centre 1.125
set emitter_low 1.825
set emitter_high 4.875

# draw the substrate guard ring
set outer_left [expr {$left - $guard_gap - $guard_width / 2.0}]
set outer_bottom [expr {$bottom - $guard_gap - $guard_width / 2.0}]
set outer_right [expr {$right + $guard_gap + $guard_width / 2.0}]
set outer_top [expr {$top + $guard_gap + $guard_width / 2.0}]
set guard_left [expr {$left - $guard_gap}]
set guard_bottom [expr {$bottom - $guard_gap}]
set guard_right [expr {$right + $guard_gap}]
set guard_top [expr {$top + $guard_gap}]
tap_strip psc $outer_left $outer_right $guard_bottom
tap_strip psc $outer_left $outer_right $guard_top
tap_column psc $guard_left $outer_bottom $outer_top
tap_column psc $guard_right $outer_bottom $outer_top

# join guard, collector and base on a local-interconnect frame
# The frame stops 0.31 um short of the emitter's li, so VSSA and veb keep li spacing.
ring li $outer_left $outer_bottom $outer_right $outer_top [expr {$base_inner - $outer_left + $left}]

# cover the frame in metal1 and contact it over the guard, collector and base taps
ring m1 $outer_left $outer_bottom $outer_right $outer_top [expr {$base_inner - $outer_left + $left}]
foreach inset [list [expr {$guard_left - $left}] $collector_centre $base_centre] {
    set x1 [expr {$left + $inset}]
    set y1 [expr {$bottom + $inset}]
    set x2 [expr {$right - $inset}]
    set y2 [expr {$top - $inset}]
    mcon_line $x1 $y1 $x2 $y1
    mcon_line $x1 $y2 $x2 $y2
    mcon_line $x1 [expr {$y1 + 0.5}] $x1 [expr {$y2 - 0.5}]
    mcon_line $x2 [expr {$y1 + 0.5}] $x2 [expr {$y2 - 0.5}]
}

# lift the emitter plate to metal2 and run it out past the right edge of the guard
set emitter_left [expr {$left + $emitter_low}]
set emitter_right [expr {$left + $emitter_high}]
set emitter_bottom [expr {$bottom + $emitter_low}]
set emitter_top [expr {$bottom + $emitter_high}]
rect via1 [expr {$emitter_left + 0.1}] [expr {$emitter_bottom + 0.1}] [expr {$emitter_right - 0.1}] [expr {$emitter_top - 0.1}]
rect m2 $emitter_left $emitter_bottom $emitter_right $emitter_top
set middle [expr {($bottom + $top) / 2.0}]
rect m2 $emitter_right [expr {$middle - $exit_width / 2.0}] $outer_right [expr {$middle + $exit_width / 2.0}]

# label the ports on metal
box values [snapped [expr {$outer_right - 0.3}]]um [snapped [expr {$middle - 0.1}]]um [snapped [expr {$outer_right - 0.1}]]um [snapped [expr {$middle + 0.1}]]um
label veb c metal2
box values [snapped [expr {$outer_left + 0.1}]]um [snapped [expr {$middle - 0.1}]]um [snapped [expr {$outer_left + 0.3}]]um [snapped [expr {$middle + 0.1}]]um
label VSSA c metal1

select top cell
save pnp_ref
gds write pnp_ref.gds
puts "pnp_ref: wrote pnp_ref.gds, [format %.2f [expr {$outer_right - $outer_left}]] x [format %.2f [expr {$outer_top - $outer_bottom}]] um"
quit -noprompt
