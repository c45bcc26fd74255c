# =============================================================================
# aldtick_edges.tcl
# Replica half stage, ring readers and clock gates
# =============================================================================

# =============================================================================
# Sizes from build/xschem/aldtick_edges.spice
# =============================================================================
set input_p_w    0.5
set input_p_l    0.4
set input_n_w    0.3
set input_n_l    0.45
set limit_w      0.3
set limit_l      10.0
set second_p_w   1.0
set gate_p_w     2.0
set gate_n_w     0.5
set source_l     4.0
set first_w      8.0
set first_nf     2
set second_w     8.0
set second_nf    2
set load_w       1.0
set load_l       0.5

# =============================================================================
# Floorplan
# =============================================================================
# Columns from the left, each a PMOS above an NMOS on one gate line:
#   0 dummy on n4     1 reader n3   2 reader n2   3 reader n1   4 reader r2
#   5 replica on n5   6 second      7 hold r1     8 hold r2
#   9 to 12 the mask and clock NOR gates
set column_base  1.0
set column_pitch 2.0

# Limiter rows from the top, by reader column
set limit_rows   {1 2 3 4}
set limit_pitch  1.2
set x_limit      4.6

set y_nmos_gate  0.0
set y_rail       -1.3
set y_row_top    -2.1
set y_source     -4.4
set y_load       -3.425
set y_riser      -2.7
set y_first_join -5.8
set y_second_run -3.6
set y_load_link  -2.1
set y_vbn        -6.7

# Channel tracks on metal 3, from the bottom up. At a 0.6 um pitch the
# neighbours coupled 2.3 fF between r1 and r2. r1 now runs beside the well
# tie and r2_n, which falls soon after r1 does.
set track_base   1.9
set track_pitch  1.0
set track_order  {n2_n 0 n3_n 1 clk 1 n1_n 2 r2 3 r2_n 4 mask 4 r1 5}
set y_pmos_gate  [expr {$track_base + 5 * $track_pitch + 0.8}]

set tie_bottom   -7.8
set tie_top      1.33
set well_bottom  [expr {$y_pmos_gate - 0.75}]
set well_top     [expr {$y_pmos_gate + 3.15}]
# The left side keeps the ring's thick oxide 0.9 um from the limiters'. Nearer,
# a 0.01 um step between the generator's and Magic's oxide broke TGO.e.
set ring_left    -2.4
set ring_right   31.535

set x_first      14.965
set x_second     26.235
set x_load       20.6
set x_enhv       16.0

set cell_name    aldtick_edges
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

# Cuts from metal 'low' up to metal 'high'. Pads on the levels in between
# carry nothing else, so they are drawn 0.38 um square for the 0.144 um2
# minimum metal area.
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

# Kit generator output, read off sg13g2::mos_device: strips sit l + 0.38 apart,
# and a one-sided gate contact shifts the channel by 0.095 um away from it.
proc pitch {l} {
    return [expr {$l + 0.38}]
}

proc strip_x {l nf index} {
    return [expr {($index - $nf / 2.0) * [pitch $l]}]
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

proc device {name type w l nf side} {
    if {$side eq "bottom"} {
        set contacts {topc 0 botc 1}
    } else {
        set contacts {topc 1 botc 0}
    }
    load $name
    set params [dict merge [sg13g2::${type}_defaults] \
        {doports 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1} $contacts \
        [list w $w l $l nf $nf]]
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
device ${cell_name}_input_p  sg13_hv_pmos $input_p_w  $input_p_l 1 bottom
device ${cell_name}_second_p sg13_hv_pmos $second_p_w $input_p_l 1 bottom
device ${cell_name}_gate_p   sg13_hv_pmos $gate_p_w   $input_p_l 1 bottom
device ${cell_name}_input_n  sg13_hv_nmos $input_n_w  $input_n_l 1 top
device ${cell_name}_gate_n   sg13_hv_nmos $gate_n_w   $input_n_l 1 top
device ${cell_name}_limit    sg13_hv_nmos $limit_w    $limit_l   1 bottom
device ${cell_name}_first    sg13_hv_nmos [expr {$first_w / $first_nf}] $source_l $first_nf bottom
device ${cell_name}_second   sg13_hv_nmos [expr {$second_w / $second_nf}] $source_l $second_nf bottom
device ${cell_name}_load     sg13_hv_nmos $load_w     $load_l    1 top

load $cell_name

# =============================================================================
# Column geometry
# =============================================================================
set p_strip      [expr {[pitch $input_p_l] / 2.0}]
set n_strip      [expr {[pitch $input_n_l] / 2.0}]
set gate_offset  -0.2
set drain_offset 0.4

set y_pmos_drain [expr {$y_pmos_gate + 0.5}]
set y_nmos_via   [expr {$y_nmos_gate - 0.55}]
set y_pmos_strip [expr {$y_pmos_gate + 0.29}]
set y_nmos_strip [expr {$y_nmos_gate - 0.29}]
set edge_left    [expr {$ring_left - 0.82}]
set edge_right   [expr {$ring_right + 0.82}]
set edge_top     [expr {$well_top + 0.82}]

proc column_x {index} {
    global column_base column_pitch
    return [expr {$column_base + $index * $column_pitch}]
}

proc track_y {net} {
    global track_base track_pitch track_order
    return [expr {$track_base + [dict get $track_order $net] * $track_pitch}]
}

proc pmos {index cell w} {
    global y_pmos_gate
    place $cell [column_x $index] [expr {$y_pmos_gate - [gate_y $w bottom]}]
}

proc nmos {index cell w} {
    global y_nmos_gate
    place $cell [column_x $index] [expr {$y_nmos_gate - [gate_y $w top]}]
}

# PMOS strip up to the n-well ring, NMOS strip down to the vss rail
proc to_vdd {x} {
    global y_pmos_strip well_top
    rect m1 [expr {$x - 0.13}] $y_pmos_strip [expr {$x + 0.13}] $well_top
}

proc to_vss {x} {
    global y_nmos_strip y_rail
    rect m1 [expr {$x - 0.13}] $y_nmos_strip [expr {$x + 0.13}] $y_rail
}

# Both gates of a column on one metal-2 line; returns the PMOS end
proc gate_line {index} {
    global y_nmos_gate y_pmos_gate gate_offset
    set x [expr {[column_x $index] + $gate_offset}]
    set low  [gate_via $x $y_nmos_gate top]
    set high [gate_via $x $y_pmos_gate bottom]
    vwire m2 $x $low $high
    return [list $x $high]
}

# Ring node input: a metal-4 line between the two gates, reached from metal 5
# above. An m2 gate line beside the reader's drain line put 0.9 fF from n1
# onto n1_n, and a stub out to the edge added 0.3 fF for nothing.
proc ring_input {name index} {
    global y_nmos_gate y_pmos_gate gate_offset
    set x [expr {[column_x $index] + $gate_offset}]
    rect m1 [expr {$x - 0.15}] $y_nmos_gate [expr {$x + 0.15}] [expr {$y_nmos_gate + 0.325}]
    rect m1 [expr {$x - 0.15}] [expr {$y_pmos_gate - 0.325}] [expr {$x + 0.15}] $y_pmos_gate
    set low  [expr {$y_nmos_gate + 0.175}]
    set high [expr {$y_pmos_gate - 0.175}]
    stack $x $low 1 4
    stack $x $high 1 4
    pin $name m4 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
}

# Replica nodes into a column on metal 4 as well, off the drain line beside it
proc gate_line_high {index net} {
    global y_nmos_gate y_pmos_gate gate_offset
    set x [expr {[column_x $index] + $gate_offset}]
    rect m1 [expr {$x - 0.15}] $y_nmos_gate [expr {$x + 0.15}] [expr {$y_nmos_gate + 0.325}]
    rect m1 [expr {$x - 0.15}] [expr {$y_pmos_gate - 0.325}] [expr {$x + 0.15}] $y_pmos_gate
    set low  [expr {$y_nmos_gate + 0.175}]
    set high [expr {$y_pmos_gate - 0.175}]
    stack $x $low 1 4
    stack $x $high 1 4
    vwire m4 $x $low $high
    stack $x [track_y $net] 3 4
}

# Drain lines on the right strips
proc pmos_drain {index y_end} {
    global y_pmos_drain drain_offset
    set x [expr {[column_x $index] + $drain_offset}]
    stack $x $y_pmos_drain 1 2
    vwire m2 $x $y_pmos_drain $y_end
    return $x
}

proc nmos_drain {index y_end} {
    global y_nmos_via drain_offset
    set x [expr {[column_x $index] + $drain_offset}]
    stack $x $y_nmos_via 1 2
    vwire m2 $x $y_nmos_via $y_end
    return $x
}

proc drop {x track} {
    stack $x [track_y $track] 2 3
}

# =============================================================================
# Devices
# =============================================================================
for {set index 0} {$index <= 8} {incr index} {
    if {$index == 6} {
        pmos $index ${cell_name}_second_p $second_p_w
    } else {
        pmos $index ${cell_name}_input_p $input_p_w
    }
}
for {set index 9} {$index <= 12} {incr index} {
    pmos $index ${cell_name}_gate_p $gate_p_w
    nmos $index ${cell_name}_gate_n $gate_n_w
}
for {set index 0} {$index <= 5} {incr index} {
    nmos $index ${cell_name}_input_n $input_n_w
}
nmos 6 ${cell_name}_gate_n $gate_n_w

place ${cell_name}_first  $x_first  $y_source
place ${cell_name}_second $x_second $y_source
place ${cell_name}_load   $x_load   [expr {$y_load}]

# =============================================================================
# Tie rings and the vss rail
# =============================================================================
box values [snap $ring_left]um [snap $tie_bottom]um [snap $ring_right]um [snap $tie_top]um
sg13g2::hvsubconn_guard_draw
widen_ring hvpsd $ring_left $tie_bottom $ring_right $tie_top
hwire m1 $tie_top    $ring_left $ring_right
hwire m1 $tie_bottom $ring_left $ring_right
vwire m1 $ring_left  $tie_bottom $tie_top
vwire m1 $ring_right $tie_bottom $tie_top
hwire m1 $y_rail     $ring_left $ring_right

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
# Supply strips
# =============================================================================
# Dummy on n4: every strip to its own rail
foreach side {-1 1} {
    to_vdd [expr {[column_x 0] + $side * $p_strip}]
    to_vss [expr {[column_x 0] + $side * $n_strip}]
}
foreach index {1 2 3 4 5 6 7 8 9 11} {
    to_vdd [expr {[column_x $index] - $p_strip}]
}
foreach index {5 6} {
    to_vss [expr {[column_x $index] + $n_strip}]
}
foreach index {9 10 11 12} {
    to_vss [expr {[column_x $index] - $n_strip}]
}

# =============================================================================
# Ring inputs: five alike columns, one m4 stub each
# =============================================================================
ring_input n4 0
ring_input n3 1
ring_input n2 2
ring_input n1 3
ring_input n5 5

# =============================================================================
# Readers: input source down to its limiter row
# =============================================================================
set limit_left   [expr {$x_limit + [strip_x $limit_l 1 0]}]
set limit_right  [expr {$x_limit + [strip_x $limit_l 1 1]}]
set x_spine      [expr {$x_limit - [pitch $limit_l] / 2.0 - 0.66}]
set limit_gate   [gate_y $limit_w bottom]

foreach index $limit_rows row {0 1 2 3} {
    set y_row [expr {$y_row_top - $row * $limit_pitch}]
    set y_via [expr {$y_row + 0.18}]
    place ${cell_name}_limit $x_limit $y_row

    # Output on one line from the PMOS drain to the input drain
    set x_out [pmos_drain $index $y_nmos_via]
    stack $x_out $y_nmos_via 1 2

    # Input source to the limiter's left strip
    set x_in [expr {[column_x $index] - $n_strip}]
    stack $x_in $y_nmos_via 1 2
    vwire m2 $x_in $y_nmos_via $y_via
    hwire m2 $y_via $x_in $limit_left
    stack $limit_left $y_via 1 2

    # Right strip to the vss spine, gate out to the vdd spine
    stack $limit_right $y_via 1 2
    rect m1 [expr {$x_spine - 0.15}] [expr {$y_row + $limit_gate - 0.08}] \
        $limit_left [expr {$y_row + $limit_gate + 0.08}]
    set y_last_gate [expr {$y_row + $limit_gate}]
    set y_last_via  $y_via
}
vwire m2 $limit_right $y_last_via $y_rail
stack $limit_right $y_rail 1 2

set y_spine_top [expr {$y_row_top - 0.1}]
vwire m1 $x_spine $y_last_gate $y_spine_top
stack $x_spine $y_spine_top 1 2
vwire m2 $x_spine $y_spine_top $well_bottom
stack $x_spine $well_bottom 1 2

drop [expr {[column_x 1] + $drain_offset}] n3_n
drop [expr {[column_x 2] + $drain_offset}] n2_n
drop [expr {[column_x 3] + $drain_offset}] n1_n
drop [expr {[column_x 4] + $drain_offset}] r2_n

gate_line_high 4 r2

# =============================================================================
# Replica half stage
# =============================================================================
set first_left   [expr {$x_first + [strip_x $source_l $first_nf 0]}]
set first_mid    [expr {$x_first + [strip_x $source_l $first_nf 1]}]
set first_right  [expr {$x_first + [strip_x $source_l $first_nf 2]}]
set second_left  [expr {$x_second + [strip_x $source_l $second_nf 0]}]
set second_right [expr {$x_second + [strip_x $source_l $second_nf 2]}]
set source_gate  [expr {$y_source + [gate_y [expr {$first_w / $first_nf}] bottom]}]

# m1: input drain down to the outer strips of the first source
set x_switch [expr {[column_x 5] - $n_strip}]
stack $x_switch $y_nmos_via 1 2
vwire m2 $x_switch $y_nmos_via $y_first_join
stack $first_left  $y_first_join 1 2
stack $first_right $y_first_join 1 2
hwire m2 $y_first_join $first_left $first_right

# m2: second switch drain across to the outer strips of the second source
set x_switch [expr {[column_x 6] - $n_strip}]
stack $x_switch $y_nmos_via 1 2
vwire m2 $x_switch $y_nmos_via $y_second_run
stack $x_switch $y_second_run 2 3
hwire m3 $y_second_run $x_switch $second_right
stack $second_left  $y_second_run 1 3
stack $second_right $y_second_run 1 3

# r1: both pull-up drains, the first source's middle strip, the load gate
# and the second stage's gate line
set x_r1_pullup [pmos_drain 5 [track_y r1]]
drop $x_r1_pullup r1
set x_r1_hold [pmos_drain 7 [track_y r1]]
stack $first_mid $y_riser 1 2
vwire m2 $first_mid $y_riser [track_y r1]
drop $first_mid r1
rect m2 $first_mid [expr {[track_y r1] - 0.15}] $x_r1_hold [expr {[track_y r1] + 0.15}]
set load_gate [expr {$y_load + [gate_y $load_w top]}]
set y_load_via [gate_via $x_load $load_gate top]
vwire m2 $x_load $y_load_via $y_load_link
stack $x_load $y_load_link 2 3
stack $first_mid $y_load_link 2 3
hwire m3 $y_load_link $first_mid $x_load
gate_line_high 6 r1
hwire m3 [track_y r1] $x_r1_pullup $x_r1_hold

# Load plates to the bottom ring
set load_span [strip_span $load_w top]
foreach side {-1 1} {
    set x [expr {$x_load + $side * [pitch $load_l] / 2.0}]
    rect m1 [expr {$x - 0.13}] [expr {$y_load + [lindex $load_span 0]}] \
        [expr {$x + 0.13}] $tie_bottom
}

# r2: both pull-up drains, the second source's middle strip and the reader
# gate. The riser runs right of the NOR columns' metal-2 lines.
set x_r2_pullup [pmos_drain 6 [track_y r2]]
drop $x_r2_pullup r2
set x_r2_hold [pmos_drain 8 [track_y r2]]
drop $x_r2_hold r2
stack $x_second $y_riser 1 2
vwire m2 $x_second $y_riser [track_y r2]
drop $x_second r2
hwire m3 [track_y r2] [expr {[column_x 4] + $gate_offset}] $x_second

# vbn: both source gates
foreach x [list $x_first $x_second] {
    gate_via $x $source_gate bottom
}
hwire m2 $y_vbn $edge_left $x_second

# enhv: hold gates joined on their pads
set x7 [column_x 7]
set x8 [column_x 8]
rect m1 $x7 [expr {$y_pmos_gate - 0.08}] $x8 [expr {$y_pmos_gate + 0.08}]
stack $x_enhv $y_pmos_gate 1 4
pin enhv m4 [expr {$x_enhv - 0.15}] $y_pmos_gate [expr {$x_enhv + 0.15}] $edge_top

# =============================================================================
# Mask and clock NOR gates
# =============================================================================
set y_series [expr {$y_pmos_gate + 1.2}]
hwire m1 $y_series [expr {[column_x 9] + $p_strip}] [expr {[column_x 10] - $p_strip}]
hwire m1 $y_series [expr {[column_x 11] + $p_strip}] [expr {[column_x 12] - $p_strip}]

# r2_n and n3_n into the mask gate, n1_n into the clock gate
lassign [gate_line 9] x_gate y_gate
drop $x_gate r2_n
hwire m3 [track_y r2_n] [expr {[column_x 4] + $drain_offset}] $x_gate
lassign [gate_line 10] x_gate y_gate
drop $x_gate n3_n
hwire m3 [track_y n3_n] [expr {[column_x 1] + $drain_offset}] $x_gate
lassign [gate_line 11] x_gate y_gate
drop $x_gate n1_n
hwire m3 [track_y n1_n] [expr {[column_x 3] + $drain_offset}] $x_gate

# mask: both NMOS drains, the series PMOS drain and the clock gate
set x_mask [nmos_drain 9 [track_y mask]]
drop $x_mask mask
set x [pmos_drain 10 $y_nmos_via]
stack $x $y_nmos_via 1 2
drop $x mask
lassign [gate_line 12] x_gate y_gate
drop $x_gate mask
hwire m3 [track_y mask] $x_mask $edge_right

# clk: both NMOS drains and the series PMOS drain
set x_clk [nmos_drain 11 [track_y clk]]
drop $x_clk clk
set x [pmos_drain 12 $y_nmos_via]
stack $x $y_nmos_via 1 2
drop $x clk
hwire m3 [track_y clk] $x_clk $edge_right

# n2_n straight out
hwire m3 [track_y n2_n] [expr {[column_x 2] + $drain_offset}] $edge_right

# =============================================================================
# Ports
# =============================================================================
foreach net {clk n2_n mask} {
    pin $net m3 $ring_right [expr {[track_y $net] - 0.15}] $edge_right [expr {[track_y $net] + 0.15}]
}
pin vbn  m2 $edge_left [expr {$y_vbn - 0.15}] $ring_left [expr {$y_vbn + 0.15}]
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
