# =============================================================================
# aldtick_ring.tcl
# Five-stage starved ring with its vbn diode
# =============================================================================

# =============================================================================
# Sizes from build/xschem/aldtick_ring.spice
# =============================================================================
set pullup_w     4.0
set pullup_l     0.4
set source_w     12.0
set source_l     4.0
set source_nf    3
set switch_w     2.0
set switch_l     0.45
set load_w       2.65
set load_l       2.6
set diode_w      36.0
set diode_l      6.5
set diode_nf     9
set hold_p_w     0.5
set hold_p_l     0.4
set hold_n_w     0.5
set hold_n_l     0.45

# Diode fingers per half: top row A, middle row B, bottom row C
set diode_left   {4 5 4}
set diode_right  {5 4 5}

# Stage order along the row, so that no ring connection spans more than two columns
set stage_order  {1 5 2 4 3}

# Ring tracks from the bottom up, keeping the longest overlaps apart
set track_order  {4 2 1 3 5}

# =============================================================================
# Floorplan
# =============================================================================
set device_gap   1.06
set row_pitch    5.4
set track_pitch  2.0
set track_base   9.4

set tie_top      8.4
set tie_bottom   -8.6
set well_bottom  10.8
set well_top     16.6

set y_switch     4.0
set y_load       4.3
set y_hold_n     4.2
set y_pullup     13.6
set y_pullup_out 13.8
set y_hold_p     14.0

set y_drain      1.2
set y_source     -1.0
set y_vbn        -2.23
set y_mvbn1      -3.1
set y_mvbn2      -3.9
set y_enb        3.62
set y_enhv       14.58

set cell_name    aldtick_ring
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

# Even strips are drains, odd ones sources; each set is joined on metal 2
proc strap_strips {x l nf y_drain y_source} {
    set drains  {}
    set sources {}
    for {set i 0} {$i <= $nf} {incr i} {
        set strip [expr {$x + [strip_x $l $nf $i]}]
        if {$i % 2 == 0} {
            lappend drains $strip
            stack $strip $y_drain 1 2
        } else {
            lappend sources $strip
            stack $strip $y_source 1 2
        }
    }
    hwire m2 $y_drain  [lindex $drains 0]  [lindex $drains end]
    hwire m2 $y_source [lindex $sources 0] [lindex $sources end]
}

proc half_width {l nf} {
    return [expr {$nf / 2.0 * [pitch $l] + 0.15}]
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

# =============================================================================
# Device cells
# =============================================================================
set finger_w     [expr {$source_w / $source_nf}]
set diode_fw     [expr {$diode_w / $diode_nf}]

device ${cell_name}_source  sg13_hv_nmos $finger_w $source_l $source_nf bottom
device ${cell_name}_switch  sg13_hv_nmos $switch_w $switch_l 1 top
device ${cell_name}_load    sg13_hv_nmos $load_w $load_l 1 top
device ${cell_name}_pullup  sg13_hv_pmos $pullup_w $pullup_l 1 bottom
device ${cell_name}_hold_n  sg13_hv_nmos $hold_n_w $hold_n_l 1 bottom
device ${cell_name}_hold_p  sg13_hv_pmos $hold_p_w $hold_p_l 1 top
device ${cell_name}_clamp   sg13_hv_nmos $hold_n_w $hold_n_l 1 top
device ${cell_name}_dummy1  sg13_hv_nmos $diode_fw $diode_l 1 bottom
device ${cell_name}_dummy2  sg13_hv_nmos $diode_fw $diode_l 2 bottom
foreach nf [lsort -unique [concat $diode_left $diode_right]] {
    device ${cell_name}_diode$nf sg13_hv_nmos $diode_fw $diode_l $nf bottom
}

load $cell_name

# =============================================================================
# Stage column geometry, x from the column's left edge
# =============================================================================
set source_half  [half_width $source_l $source_nf]
set column       [expr {2 * $source_half + $device_gap}]
set center       [expr {$column / 2.0}]

set switch_half  [half_width $switch_l 1]
set load_half    [half_width $load_l 1]
set hold_half    [half_width $hold_n_l 1]
set pullup_half  [half_width $pullup_l 1]

set x_switch     [expr {$center + [strip_x $source_l $source_nf 1] + [pitch $switch_l] / 2.0}]
set x_in         $x_switch
set x_load       [expr {$x_switch + $switch_half + 0.5 + $load_half}]
set x_out        [expr {$x_in + 1.65}]
set x_hold_n     [expr {$x_load + $load_half + 0.5 + $hold_half}]
set x_pullup     [expr {$x_out + [pitch $pullup_l] / 2.0}]
set x_hold_p     [expr {$x_pullup + $pullup_half + 0.6 + [half_width $hold_p_l 1]}]

set stage_count  [llength $stage_order]
set row_x0       0.0
set row_x1       [expr {$stage_count * $column}]

# =============================================================================
# Stage columns
# =============================================================================
set source_span  [strip_span $finger_w bottom]
set switch_span  [strip_span $switch_w top]

for {set position 0} {$position < $stage_count} {incr position} {
    set stage [lindex $stage_order $position]
    set left  [expr {$row_x0 + $position * $column}]
    set mid   [expr {$left + $center}]

    # Current source: drains to the output, sources to the switch
    place ${cell_name}_source $mid 0
    strap_strips $mid $source_l $source_nf $y_drain $y_source
    stack $mid $y_vbn 1 4

    # Switch, its drain on the first source strip
    set switch_x [expr {$left + $x_switch}]
    place ${cell_name}_switch $switch_x $y_switch
    set strip_left  [expr {$switch_x - [pitch $switch_l] / 2.0}]
    set strip_right [expr {$switch_x + [pitch $switch_l] / 2.0}]
    rect m1 [expr {$strip_left - 0.13}] [lindex $source_span 1] \
        [expr {$strip_left + 0.13}] [expr {$y_switch + [lindex $switch_span 0]}]

    # Gate load
    set load_x [expr {$left + $x_load}]
    place ${cell_name}_load $load_x $y_load
    set load_strip_right [expr {$load_x + [pitch $load_l] / 2.0}]

    # Switch source and load plates to vss
    hwire m1 3.25 [expr {$strip_right - 0.13}] [expr {$load_strip_right + 0.13}] 0.3
    stack $load_strip_right 5.25 1 2
    vwire m2 $load_strip_right 5.25 $tie_top
    stack $load_strip_right $tie_top 1 2

    # Input: switch gate up to the pull-up gate
    set in_x [expr {$left + $x_in}]
    set switch_gate [expr {$y_switch + [gate_y $switch_w top]}]
    rect m1 [expr {$in_x - 0.15}] $switch_gate [expr {$in_x + 0.15}] [expr {$switch_gate + 0.325}]
    stack $in_x [expr {$switch_gate + 0.175}] 1 3
    set pullup_gate [expr {$y_pullup + [gate_y $pullup_w bottom]}]
    set jog_y [expr {$pullup_gate - 0.155}]
    set top_track [expr {$track_base + ($stage_count - 1) * $track_pitch}]
    vwire m3 $in_x [expr {$switch_gate + 0.175}] $top_track 0.3
    stack $in_x $jog_y 2 3

    # Output: source drains, load gate, pull-up drain
    set out_x [expr {$left + $x_out}]
    set load_gate [expr {$y_load + [gate_y $load_w top]}]
    stack $out_x $y_drain 2 3
    stack $out_x [expr {$load_gate + 0.075}] 1 3
    vwire m3 $out_x $y_drain [expr {max($y_pullup_out, $top_track)}] 0.3
    stack $out_x $y_pullup_out 1 3

    # Pull-up
    set pullup_x [expr {$left + $x_pullup}]
    place ${cell_name}_pullup $pullup_x $y_pullup
    rect m1 [expr {$pullup_x - 0.15}] [expr {$jog_y - 0.15}] \
        [expr {$pullup_x + 0.15}] [expr {$pullup_gate + 0.08}]
    stack $pullup_x $jog_y 1 2
    hwire m2 $jog_y $in_x $pullup_x
    set pullup_source [expr {$pullup_x + [pitch $pullup_l] / 2.0}]
    set pullup_span [strip_span $pullup_w bottom]
    rect m1 [expr {$pullup_source - 0.13}] [expr {$y_pullup + [lindex $pullup_span 1]}] \
        [expr {$pullup_source + 0.13}] $well_top

    # Power-down devices on n1, n2 and n4
    if {$stage == 2 || $stage == 4} {
        set hold_x [expr {$left + $x_hold_n}]
        place ${cell_name}_hold_n $hold_x $y_hold_n
        set hold_drain  [expr {$hold_x - [pitch $hold_n_l] / 2.0}]
        set hold_source [expr {$hold_x + [pitch $hold_n_l] / 2.0}]
        set hold_span [strip_span $hold_n_w bottom]
        set strip_top [expr {$y_hold_n + [lindex $hold_span 1]}]
        rect m1 [expr {$hold_drain - 0.13}] $strip_top [expr {$hold_drain + 0.13}] 4.85
        stack $hold_drain 4.7 1 2
        hwire m2 4.7 $out_x $hold_drain
        stack $out_x 4.7 2 3
        rect m1 [expr {$hold_source - 0.13}] $strip_top [expr {$hold_source + 0.13}] 5.4
        stack $hold_source 5.25 1 2
        vwire m2 $hold_source 5.25 $tie_top
        stack $hold_source $tie_top 1 2
        set hold_gate [expr {$y_hold_n + [gate_y $hold_n_w bottom]}]
        rect m1 [expr {$hold_x - 0.15}] [expr {$y_enb - 0.15}] [expr {$hold_x + 0.15}] $hold_gate
        stack $hold_x $y_enb 1 4
    }
    if {$stage == 1} {
        set hold_x [expr {$left + $x_hold_p}]
        place ${cell_name}_hold_p $hold_x $y_hold_p
        set hold_drain  [expr {$hold_x - [pitch $hold_p_l] / 2.0}]
        set hold_source [expr {$hold_x + [pitch $hold_p_l] / 2.0}]
        set hold_span [strip_span $hold_p_w top]
        stack $hold_drain 13.9 1 2
        rect m2 [expr {$out_x - 0.15}] 13.65 [expr {$hold_drain + 0.15}] 14.05
        # Source steps clear of the gate contact before rising to the well tie
        set riser [expr {$hold_source + 0.36}]
        rect m1 [expr {$hold_source - 0.13}] [expr {$y_hold_p + [lindex $hold_span 0]}] \
            [expr {$riser + 0.15}] [expr {$y_hold_p + [lindex $hold_span 1]}]
        rect m1 [expr {$riser - 0.15}] [expr {$y_hold_p + [lindex $hold_span 0]}] \
            [expr {$riser + 0.15}] $well_top
        set hold_gate [expr {$y_hold_p + [gate_y $hold_p_w top]}]
        rect m1 [expr {$hold_x - 0.15}] $hold_gate [expr {$hold_x + 0.15}] [expr {$y_enhv + 0.15}]
        stack $hold_x $y_enhv 1 4
    }
}

# Source gates joined along the row
hwire m1 [gate_y $finger_w bottom] [expr {$row_x0 + $center}] \
    [expr {$row_x1 - $center}] 0.16

# =============================================================================
# Ring tracks: every connection padded to the longest one
# =============================================================================
set spans {}
for {set stage 1} {$stage <= $stage_count} {incr stage} {
    set next [expr {$stage % $stage_count + 1}]
    set from [lsearch $stage_order $stage]
    set to   [lsearch $stage_order $next]
    set start [expr {$row_x0 + $from * $column + $x_out}]
    set end   [expr {$row_x0 + $to * $column + $x_in}]
    lappend spans [list $stage $start $end]
}
set longest 0.0
foreach span $spans {
    set longest [expr {max($longest, abs([lindex $span 2] - [lindex $span 1]))}]
}
foreach span $spans {
    lassign $span stage start end
    set low  [expr {min($start, $end)}]
    set high [expr {max($start, $end)}]
    set extra [expr {$longest - ($high - $low)}]
    if {$high + $extra <= $row_x1} {
        set high [expr {$high + $extra}]
    } else {
        set low [expr {$low - $extra}]
    }
    set y [expr {$track_base + [lsearch $track_order $stage] * $track_pitch}]
    hwire m4 $y $low $high
    stack $start $y 3 4
    stack $end $y 3 4
    box values [snap $low]um [snap [expr {$y - 0.15}]]um [snap $high]um [snap [expr {$y + 0.15}]]um
    label n$stage c m4
    select area label
    port make
    select clear
}

# =============================================================================
# Diode halves with end dummies
# =============================================================================
set diode_pitch [pitch $diode_l]
set diode_gate  [gate_y $diode_fw bottom]

# Dummies: gate, drain and source shorted by a metal-1 bar under the strips
proc dummy {cell x y nf l w} {
    place $cell $x $y
    set first [expr {$x + [strip_x $l $nf 0] - 0.13}]
    set last  [expr {$x + [strip_x $l $nf $nf] + 0.13}]
    set gate  [expr {$y + [gate_y $w bottom]}]
    set span  [strip_span $w bottom]
    set top [expr {$y + [lindex $span 0] + 0.3}]
    rect m1 $first [expr {$gate - 0.08}] $last $top
    return [list $first $last [expr {($gate - 0.08 + $top) / 2.0}]]
}

foreach side {left right} {
    if {$side eq "left"} {
        set fingers $diode_left
        set inner [expr {$row_x0 + $center - $source_half - $device_gap}]
        set dir -1
    } else {
        set fingers $diode_right
        set inner [expr {$row_x1 - $center + $source_half + $device_gap}]
        set dir 1
    }
    set slots [expr {[tcl::mathfunc::max {*}$fingers] + 2}]
    set dummy_half [half_width $diode_l 1]
    set inner_dummy_x [expr {$inner + $dir * $dummy_half}]
    set main_edge [expr {$inner + $dir * (2 * $dummy_half + $device_gap)}]

    foreach nf $fingers row {0 1 2} {
        set y [expr {(1 - $row) * $row_pitch}]

        set bar [dummy ${cell_name}_dummy1 $inner_dummy_x $y 1 $diode_l $diode_fw]
        set inner_bar($side,$row) $bar

        set main_half [half_width $diode_l $nf]
        set main_x [expr {$main_edge + $dir * $main_half}]
        place ${cell_name}_diode$nf $main_x $y

        set outer_nf [expr {$slots - 1 - $nf}]
        set outer_half [half_width $diode_l $outer_nf]
        set outer_x [expr {$main_edge + $dir * (2 * $main_half + $device_gap + $outer_half)}]
        set bar [dummy ${cell_name}_dummy$outer_nf $outer_x $y $outer_nf $diode_l $diode_fw]
        set outer_edge($side) [expr {$outer_x + $dir * $outer_half}]
        set outer_bar($side,$row) $bar

        # Drain and source straps
        strap_strips $main_x $diode_l $nf [expr {$y + $y_drain}] [expr {$y + $y_source}]

        # Inner end of the strips, common to every row of this half
        if {$side eq "left"} {
            set edge_strip [expr {$main_x + [strip_x $diode_l $nf $nf]}]
        } else {
            set edge_strip [expr {$main_x + [strip_x $diode_l $nf 0]}]
        }
        set spine_base($side) [expr {$edge_strip + $dir * 1.5 * $diode_pitch}]
    }
}

# Spines between rows of each half, buses across the row
foreach side {left right} {
    set x_vbn   [expr {$spine_base($side) - 0.9}]
    set x_mvbn1 $spine_base($side)
    set x_mvbn2 [expr {$spine_base($side) + 0.9}]
    set x_vss   [expr {$spine_base($side) + ($side eq "left" ? -1 : 1) * $diode_pitch}]

    set y_a [expr {$row_pitch}]
    set y_c [expr {-$row_pitch}]

    vwire m3 $x_vbn [expr {$y_a + $y_drain}] [expr {$y_c + $y_vbn}]
    stack $x_vbn [expr {$y_a + $y_drain}] 2 3
    foreach y [list $y_a 0 $y_c] {
        set gate_pad [expr {$y + $y_vbn}]
        rect m1 [expr {$x_vbn - 0.15}] [expr {$gate_pad - 0.15}] \
            [expr {$x_vbn + 0.15}] [expr {$y + $diode_gate}]
        stack $x_vbn $gate_pad 1 3
    }
    stack $x_vbn $y_vbn 3 4

    vwire m3 $x_mvbn1 [expr {$y_a + $y_source}] $y_mvbn1
    stack $x_mvbn1 [expr {$y_a + $y_source}] 2 3
    stack $x_mvbn1 $y_drain 2 3
    stack $x_mvbn1 $y_mvbn1 3 4

    vwire m3 $x_mvbn2 $y_source [expr {$y_c + $y_drain}]
    stack $x_mvbn2 $y_source 2 3
    stack $x_mvbn2 [expr {$y_c + $y_drain}] 2 3
    stack $x_mvbn2 $y_mvbn2 3 4

    vwire m2 $x_vss [expr {$y_c + $y_source}] $tie_bottom
    stack $x_vss $tie_bottom 1 2
}

set x_left  $outer_edge(left)
set x_right $outer_edge(right)
hwire m4 $y_vbn   $x_left $x_right
hwire m4 $y_mvbn1 [expr {$spine_base(left)}] [expr {$spine_base(right)}]
hwire m4 $y_mvbn2 [expr {$spine_base(left) + 0.9}] [expr {$spine_base(right) + 0.9}]

# Dummies to vss: inner ones through a metal-2 riser, outer ones to the tie ring
foreach side {left right} {
    set first [lindex $inner_bar($side,0) 0]
    set last  [lindex $inner_bar($side,0) 1]
    set x [expr {($first + $last) / 2.0}]
    vwire m2 $x $tie_bottom $tie_top
    stack $x $tie_bottom 1 2
    stack $x $tie_top 1 2
    foreach row {0 1 2} {
        stack $x [lindex $inner_bar($side,$row) 2] 1 2
    }
}

# =============================================================================
# Tie rings
# =============================================================================
set ring_left  [expr {$x_left - 0.75}]
set ring_right [expr {$x_right + 0.75}]
box values [snap $ring_left]um [snap $tie_bottom]um [snap $ring_right]um [snap $tie_top]um
sg13g2::hvsubconn_guard_draw
widen_ring hvpsd $ring_left $tie_bottom $ring_right $tie_top
hwire m1 $tie_top    $ring_left $ring_right
hwire m1 $tie_bottom $ring_left $ring_right
vwire m1 $ring_left  $tie_bottom $tie_top
vwire m1 $ring_right $tie_bottom $tie_top
foreach side {left right} edge [list $ring_left $ring_right] {
    foreach row {0 1 2} {
        lassign $outer_bar($side,$row) first last y
        if {$side eq "left"} {
            rect m1 $edge [expr {$y - 0.15}] $last [expr {$y + 0.15}]
        } else {
            rect m1 $first [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
        }
    }
}

set well_left  [expr {$row_x0 + 0.3}]
set well_right [expr {$row_x1 - 0.3}]
box values [snap $well_left]um [snap $well_bottom]um [snap $well_right]um [snap $well_top]um
sg13g2::hvnwell_draw
widen_ring hvnsd $well_left $well_bottom $well_right $well_top
rect nwell [expr {$well_left - 0.82}] [expr {$well_bottom - 0.82}] \
    [expr {$well_right + 0.82}] [expr {$well_top + 0.82}]
hwire m1 $well_top    $well_left $well_right
hwire m1 $well_bottom $well_left $well_right
vwire m1 $well_left  $well_bottom $well_top
vwire m1 $well_right $well_bottom $well_top

# =============================================================================
# Clamp on vbn and the enable lines
# =============================================================================
set clamp_x [expr {$row_x0 + 2.0}]
set clamp_y -4.5
place ${cell_name}_clamp $clamp_x $clamp_y
set clamp_drain  [expr {$clamp_x - [pitch $hold_n_l] / 2.0}]
set clamp_source [expr {$clamp_x + [pitch $hold_n_l] / 2.0}]
set clamp_span [strip_span $hold_n_w top]
stack $clamp_drain [expr {$clamp_y - 0.1}] 1 2
vwire m2 $clamp_drain [expr {$clamp_y - 0.1}] $y_vbn
rect m1 [expr {$clamp_drain - 0.15}] [expr {$y_vbn - 0.15}] \
    [expr {$clamp_drain + 0.15}] [gate_y $finger_w bottom]
stack $clamp_drain $y_vbn 1 2
rect m1 [expr {$clamp_source - 0.13}] $tie_bottom \
    [expr {$clamp_source + 0.13}] [expr {$clamp_y + [lindex $clamp_span 0]}]
set clamp_gate [expr {$clamp_y + [gate_y $hold_n_w top]}]
set clamp_via_x [expr {$clamp_x + 0.8}]
rect m1 [expr {$clamp_x - 0.15}] [expr {$clamp_gate - 0.08}] \
    [expr {$clamp_via_x + 0.15}] [expr {$clamp_gate + 0.33}]
stack $clamp_via_x [expr {$clamp_gate + 0.18}] 1 3
vwire m3 $clamp_via_x [expr {$clamp_gate + 0.18}] $y_enb
stack $clamp_via_x $y_enb 3 4

# =============================================================================
# Ports
# =============================================================================
pin enb  m4 $x_left [expr {$y_enb - 0.15}] $x_right [expr {$y_enb + 0.15}]
pin enhv m4 $x_left [expr {$y_enhv - 0.15}] [expr {$row_x0 + $x_hold_p + 0.15}] [expr {$y_enhv + 0.15}]
pin vbn  m4 $x_left [expr {$y_vbn - 0.15}] $x_right [expr {$y_vbn + 0.15}]
pin vdd  m1 $well_left [expr {$well_top - 0.15}] $well_right [expr {$well_top + 0.15}]
pin vss  m1 $ring_left [expr {$tie_top - 0.15}] $ring_right [expr {$tie_top + 0.15}]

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
