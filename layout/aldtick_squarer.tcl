# =============================================================================
# aldtick_squarer.tcl
# Starved input inverter and output inverter
# =============================================================================

# =============================================================================
# Sizes from build/xschem/aldtick_squarer.spice
# =============================================================================
set starve_p_w   1.0
set starve_p_l   3.0
set input_p_w    1.0
set input_p_l    0.4
set input_n_w    0.5
set input_n_l    0.45
set starve_n_w   0.5
set starve_n_l   8.0
set output_p_w   2.0
set output_p_l   0.4
set output_n_w   1.0
set output_n_l   0.45

# =============================================================================
# Floorplan
# =============================================================================
set column_pitch 1.915
set ring_margin  0.75

set tie_bottom   -1.45
set tie_top      3.4
set well_bottom  5.8
set well_top     9.7

set y_starve_n   0.0
set y_n1         0.75
set y_nmos       1.7
set y_pmos_gate  6.55

set y_in         4.0
set y_a          4.6
set y_out        5.2

set x_vdd_riser  2.0
set x_vss_drop   1.0

set cell_name    aldtick_squarer
set out_dir      [file normalize [file join [file dirname [info script]] .. build layout]]

# =============================================================================
# Helpers
# =============================================================================
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc stack {x y low high} {
    for {set level $low} {$level <= $high} {incr level} {
        set half [expr {$level == $low || $level == $high ? 0.15 : 0.19}]
        rect m$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# The kit's guard ring diffusion is 0.3 um wide, and Magic grows the thick
# oxide around it to 0.84 um, under TGO.f. Widen the diffusion to 0.4 um
# (and the n-well with it, for NW.e1).
proc widen_ring {type x1 y1 x2 y2} {
    foreach y [list $y1 $y2] {
        rect $type [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y - 0.15}]
        rect $type [expr {$x1 - 0.2}] [expr {$y + 0.15}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
    }
    foreach x [list $x1 $x2] {
        rect $type [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x - 0.15}] [expr {$y2 + 0.2}]
        rect $type [expr {$x + 0.15}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

# Kit generator output: strips sit l + 0.38 apart, and a one-sided gate
# contact shifts the channel by 0.095 um away from it.
proc pitch {l} {
    return [expr {$l + 0.38}]
}

proc half_width {l} {
    return [expr {[pitch $l] / 2.0 + 0.15}]
}

proc gate_y {w side} {
    if {$side eq "bottom"} {
        return [expr {-$w / 2.0 - 0.125}]
    }
    return [expr {$w / 2.0 + 0.125}]
}

proc strip_span {w side} {
    if {$side eq "bottom"} {
        return [list [expr {-$w / 2.0 + 0.165}] [expr {$w / 2.0 + 0.025}]]
    }
    return [list [expr {-$w / 2.0 - 0.025}] [expr {$w / 2.0 - 0.165}]]
}

proc device {name type w l side} {
    if {$side eq "bottom"} {
        set contacts {topc 0 botc 1}
    } else {
        set contacts {topc 1 botc 0}
    }
    load $name
    set params [dict merge [sg13g2::${type}_defaults] \
        {doports 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1} $contacts \
        [list w $w l $l nf 1]]
    sg13g2::${type}_draw $params
}

# Gate pad with a via to metal 2, the pad grown away from the strips
proc gate_via {x pad side} {
    set reach [expr {$side eq "bottom" ? -0.325 : 0.325}]
    set via_y [expr {$pad + ($side eq "bottom" ? -0.175 : 0.175)}]
    rect m1 [expr {$x - 0.15}] $pad [expr {$x + 0.15}] [expr {$pad + $reach}]
    stack $x $via_y 1 2
    return $via_y
}

# =============================================================================
# Device cells
# =============================================================================
device ${cell_name}_starve_p sg13_hv_pmos $starve_p_w $starve_p_l bottom
device ${cell_name}_input_p  sg13_hv_pmos $input_p_w  $input_p_l  bottom
device ${cell_name}_output_p sg13_hv_pmos $output_p_w $output_p_l bottom
device ${cell_name}_input_n  sg13_hv_nmos $input_n_w  $input_n_l  top
device ${cell_name}_output_n sg13_hv_nmos $output_n_w $output_n_l top
device ${cell_name}_starve_n sg13_hv_nmos $starve_n_w $starve_n_l bottom

load $cell_name

# =============================================================================
# Placement
# =============================================================================
set x_starve_n   [half_width $starve_n_l]
set row_right    [expr {2 * $x_starve_n}]
set x_output     [expr {$row_right - max([half_width $output_n_l], [half_width $output_p_l])}]
set x_input      [expr {$x_output - $column_pitch}]
set x_starve_p   [half_width $starve_p_l]

set y_starve_p   [expr {$y_pmos_gate - [gate_y $starve_p_w bottom]}]
set y_input_p    [expr {$y_pmos_gate - [gate_y $input_p_w bottom]}]
set y_output_p   [expr {$y_pmos_gate - [gate_y $output_p_w bottom]}]

place ${cell_name}_starve_n $x_starve_n $y_starve_n
place ${cell_name}_input_n  $x_input    $y_nmos
place ${cell_name}_output_n $x_output   $y_nmos
place ${cell_name}_starve_p $x_starve_p $y_starve_p
place ${cell_name}_input_p  $x_input    $y_input_p
place ${cell_name}_output_p $x_output   $y_output_p

# Strip centres, left and right of each device
foreach {key x l} [list starve_n $x_starve_n $starve_n_l starve_p $x_starve_p $starve_p_l \
        input_n $x_input $input_n_l input_p $x_input $input_p_l \
        output_n $x_output $output_n_l output_p $x_output $output_p_l] {
    set left($key)  [expr {$x - [pitch $l] / 2.0}]
    set right($key) [expr {$x + [pitch $l] / 2.0}]
}

set ring_left    [expr {-$ring_margin}]
set ring_right   [expr {$row_right + $ring_margin}]

# =============================================================================
# Tie rings
# =============================================================================
box values [snap $ring_left]um [snap $tie_bottom]um [snap $ring_right]um [snap $tie_top]um
sg13g2::hvsubconn_guard_draw
widen_ring hvpsd $ring_left $tie_bottom $ring_right $tie_top
hwire m1 $tie_top    $ring_left $ring_right
hwire m1 $tie_bottom $ring_left $ring_right
vwire m1 $ring_left  $tie_bottom $tie_top
vwire m1 $ring_right $tie_bottom $tie_top

box values [snap $ring_left]um [snap $well_bottom]um [snap $ring_right]um [snap $well_top]um
sg13g2::hvnwell_draw
widen_ring hvnsd $ring_left $well_bottom $ring_right $well_top
rect nwell [expr {$ring_left - 0.82}] [expr {$well_bottom - 0.82}] \
    [expr {$ring_right + 0.82}] [expr {$well_top + 0.82}]
hwire m1 $well_top    $ring_left $ring_right
hwire m1 $well_bottom $ring_left $ring_right
vwire m1 $ring_left  $well_bottom $well_top
vwire m1 $ring_right $well_bottom $well_top

# =============================================================================
# Pull-down leg: n1 between the input NMOS and the long starver
# =============================================================================
# Starver source to the ring side
set starve_n_span [strip_span $starve_n_w bottom]
set starve_n_mid  [expr {$y_starve_n + ([lindex $starve_n_span 0] + [lindex $starve_n_span 1]) / 2.0}]
hwire m1 $starve_n_mid $ring_left $left(starve_n)

# n1 link under the output NMOS
set input_n_span  [strip_span $input_n_w top]
rect m1 [expr {$left(input_n) - 0.13}] [expr {$y_n1 - 0.15}] \
    [expr {$left(input_n) + 0.13}] [expr {$y_nmos + [lindex $input_n_span 0]}]
rect m1 [expr {$right(starve_n) - 0.13}] [expr {$y_starve_n + [lindex $starve_n_span 1]}] \
    [expr {$right(starve_n) + 0.13}] [expr {$y_n1 + 0.15}]
hwire m1 $y_n1 $left(input_n) $right(starve_n)

# Starver gate up to the n-well ring
set pad [expr {$y_starve_n + [gate_y $starve_n_w bottom]}]
set via_y [gate_via $x_vdd_riser $pad bottom]
vwire m2 $x_vdd_riser $via_y $well_bottom
stack $x_vdd_riser $well_bottom 1 2

# Output NMOS source to the ring side
set y_nmos_via [expr {$y_nmos + ([lindex $input_n_span 0] + [lindex $input_n_span 1]) / 2.0}]
hwire m1 $y_nmos_via $right(output_n) $ring_right

# =============================================================================
# Pull-up leg: p1 between the starver and the input PMOS
# =============================================================================
set pmos_span [strip_span $starve_p_w bottom]
set y_p1 [expr {$y_starve_p + ([lindex $pmos_span 0] + [lindex $pmos_span 1]) / 2.0}]
hwire m1 $y_p1 $right(starve_p) $left(input_p)

# Starver source to the ring side
hwire m1 $y_p1 $ring_left $left(starve_p)

# Starver gate down to the substrate ring
set via_y [gate_via $x_vss_drop $y_pmos_gate bottom]
vwire m2 $x_vss_drop $via_y $tie_top
stack $x_vss_drop $tie_top 1 2

# Output PMOS source to the ring side
set output_p_span [strip_span $output_p_w bottom]
set y_output_vdd  [expr {$y_output_p + [lindex $output_p_span 1] - 0.3}]
hwire m1 $y_output_vdd $right(output_p) $ring_right

# =============================================================================
# Signal nets
# =============================================================================
# in: both input gates
set x_in [expr {$x_input - 0.25}]
set low  [gate_via $x_in [expr {$y_nmos + [gate_y $input_n_w top]}] top]
set high [gate_via $x_in $y_pmos_gate bottom]
vwire m2 $x_in $low $high
stack $x_in $y_in 2 3

# a: input drains, output gates
set x_a_drain [expr {($right(input_n) + $right(input_p)) / 2.0}]
stack $x_a_drain $y_p1 1 2
stack $x_a_drain $y_nmos_via 1 2
vwire m2 $x_a_drain $y_nmos_via $y_p1
stack $x_a_drain $y_a 2 3

set x_a_gate [expr {$x_output + 0.185}]
set low  [gate_via $x_a_gate [expr {$y_nmos + [gate_y $output_n_w top]}] top]
set high [gate_via $x_a_gate $y_pmos_gate bottom]
vwire m2 $x_a_gate $low $high
stack $x_a_gate $y_a 2 3
hwire m3 $y_a $x_a_drain $x_a_gate

# out: output drains
set x_out [expr {($left(output_n) + $left(output_p)) / 2.0}]
stack $x_out $y_p1 1 2
stack $x_out $y_nmos_via 1 2
vwire m2 $x_out $y_nmos_via $y_p1
stack $x_out $y_out 2 3

# =============================================================================
# Ports
# =============================================================================
set edge_left  [expr {$ring_left - 0.82}]
set edge_right [expr {$ring_right + 0.82}]

pin in   m3 $edge_left [expr {$y_in - 0.15}] [expr {$x_in + 0.15}] [expr {$y_in + 0.15}]
pin out  m3 [expr {$x_out - 0.15}] [expr {$y_out - 0.15}] $edge_right [expr {$y_out + 0.15}]
pin vdd  m1 $ring_left [expr {$well_top - 0.15}] $ring_right [expr {$well_top + 0.15}]
pin vss  m1 $ring_left [expr {$tie_bottom - 0.15}] $ring_right [expr {$tie_bottom + 0.15}]

# =============================================================================
# Output
# =============================================================================
units microns
select top cell
set bounds [select bbox]
puts [format "%s: %.2f x %.2f um" $cell_name [expr {[lindex $bounds 2] - [lindex $bounds 0]}] \
    [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]
select clear

file mkdir $out_dir
gds write [file join $out_dir $cell_name.gds]
quit -noprompt
