# =============================================================================
# aldtick_mirror.tcl
# Trim mirror bank, PMOS copies and code inverters
# =============================================================================

# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------
set bank_w          0.3
set bank_l          10.0
set bank_series     3
set bank_dummies    2
set switch_w        1.0
set switch_l        0.45

set copy_w          24.0
set copy_fingers    6
set copy_l          9.0
set copy2_l         10.0
set hold_p_w        0.5
set hold_p_l        0.4
set hold_n_w        0.5
set hold_n_l        0.45
set inv_p_w         1.0
set inv_p_l         0.4
set inv_n_w         0.5
set inv_n_l         0.45

# leg   units  drain  switch gate
set legs {
    base   85    vx     en
    bit0    1    vx     code0_n
    bit1    2    vx     code1_n
    bit2    4    vx     code2_n
    bit3    8    vx     code3_n
    bit4   16    vx     code4_n
    mout   34    pout   en
}
set controls {en code0_n code1_n code2_n code3_n code4_n}

# Owner of each drain column of a PMOS copy, west to east: d diode, o output
set copy_order {d o o d d o}

# -----------------------------------------------------------------------------
# Pitches
# -----------------------------------------------------------------------------
set strip_pitch     0.6
set dummy_gap       1.5
set gate_reach      0.5
set track_pitch     0.6
set track_offset    0.8
set track_width     0.28
set row_pitch       2.2
set ring_clearance  0.6
set copy_track      1.2
set copy_spacing    5.6
set well_margin     3.0
set inverter_pitch  3.0
set output_pitch    0.55

set cell            aldtick_mirror
set gds_path        build/layout/$cell.gds

set rules           $sg13g2::ruleset
set contact_size    [dict get $rules contact_size]
set diff_surround   [dict get $rules diff_surround]
set gate_to_diff    [dict get $rules gate_to_diffcont]
set gate_to_poly    [dict get $rules gate_to_polycont]
set poly_surround   [dict get $rules poly_surround]

drc off
undo disable

# =============================================================================
# Helpers
# =============================================================================
proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {half {}}} {
    if {$half eq ""} {set half [expr {$::track_width / 2.0}]}
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {half {}}} {
    if {$half eq ""} {set half [expr {$::track_width / 2.0}]}
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Cut stack from metal "from" up to metal "to"; the kit's via procedures read
# the box in internal units.
proc stack {x y from to {direction horz}} {
    for {set level [expr {$from + 1}]} {$level < $to} {incr level} {
        rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] \
               [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    set saved [units]
    units internal
    for {set level $from} {$level < $to} {incr level} {
        switch $level {
            1 {sg13g2::via1_draw $direction}
            2 {sg13g2::via2_draw}
            3 {sg13g2::via3_draw}
        }
    }
    units {*}$saved
}

# Each device is generated at the origin of its own subcell and placed by
# its diffusion centre, which a one-sided gate contact shifts off the origin.
proc device {name kind params} {
    load $name
    box values 0 0 0 0
    sg13g2::sg13_hv_${kind}_draw [dict merge [sg13g2::sg13_hv_${kind}_defaults] \
        {guard 0 doports 0 viagate 0 viasrc 0 viadrn 0 topc 0 botc 0} $params]
    box values -1000um -1000um 1000um 1000um
    select area hv[string index $kind 0]diff
    set bbox [select bbox]
    select clear
    return [list [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}] \
                 [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}] \
                 [expr {[lindex $bbox 2] - [lindex $bbox 0]}]]
}

proc place {name offset x y {orientation 0}} {
    box values 0 0 0 0
    getcell $name $orientation child [um [lindex $offset 0]] [um [lindex $offset 1]] \
        parent [um $x] [um $y]
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] \
               [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    port make
}

# Poly landing and contact bar past one edge of a column of strips
proc gate_contact {gates edge direction left right reach} {
    global contact_size poly_surround
    set centre [expr {$edge + $direction * $reach}]
    set half   [expr {$contact_size / 2.0}]
    foreach {x1 x2} $gates {
        rect poly $x1 $edge $x2 [expr {$centre + $direction * ($half + $poly_surround)}]
        rect pc [expr {$x1 + $poly_surround}] [expr {$centre - $half}] \
                [expr {$x2 - $poly_surround}] [expr {$centre + $half}]
    }
    rect m1 $left [expr {$centre - $half}] $right [expr {$centre + $half}]
    return $centre
}

# Mirror-symmetric order: half of every leg on each side of the middle,
# spread evenly, with the odd units in the middle.
proc centroid_order {legs} {
    set keys   {}
    set middle {}
    foreach {leg units drain control} $legs {
        set half [expr {$units / 2}]
        for {set k 0} {$k < $half} {incr k} {
            lappend keys [list [expr {($k + 0.5) / $half}] $leg]
        }
        if {$units % 2} {lappend middle $leg}
    }
    set side {}
    foreach key [lsort -real -index 0 $keys] {lappend side [lindex $key 1]}
    return [concat [lreverse $side] $middle $side]
}

# =============================================================================
# Devices
# =============================================================================
set unit_offset [device ${cell}_unit nmos [list w $bank_w l $bank_l nf $bank_series]]
set unit_length [lindex $unit_offset 2]

set copy_nf      [expr {2 * $copy_fingers + 2}]
set copy_finger  [expr {$copy_w / $copy_fingers}]
set copy_offset  [device ${cell}_copy pmos [list w $copy_finger l $copy_l nf $copy_nf]]
set copy2_offset [device ${cell}_copy2 pmos [list w $copy_finger l $copy2_l nf $copy_nf]]
set hold_offset  [device ${cell}_hold pmos [list w $hold_p_w l $hold_p_l nf 2 \
    topc 1 conn_gates 1]]
set clamp_offset [device ${cell}_clamp nmos [list w $hold_n_w l $hold_n_l nf 1 topc 1]]
set inv_n_offset [device ${cell}_inv_n nmos [list w $inv_n_w l $inv_n_l nf 1 botc 1]]
set inv_p_offset [device ${cell}_inv_p pmos [list w $inv_p_w l $inv_p_l nf 1]]

set leg_index 0
foreach {leg units drain control} $legs {
    set index($leg)    $leg_index
    set drain_of($leg) $drain
    set gate_of($leg)  $control
    incr leg_index
}

# Bank columns and the switch pieces that fit east of the control lines
set column_pitch [expr {$bank_l + 2 * $gate_to_diff}]
set column_count [expr {$bank_series + 1}]
for {set k 0} {$k < $column_count} {incr k} {
    set column($k) [expr {($k - $bank_series / 2.0) * $column_pitch}]
}
set source_column $column($bank_series)
set unit_half     [expr {$unit_length / 2.0}]
set ring_x        [expr {$unit_half + $ring_clearance}]
set switch_east   [expr {$unit_half - 0.3}]
set control_west  [expr {$column(0) + $track_offset}]
set control_east  [expr {$control_west + ([llength $controls] - 1) * $track_pitch}]

set finger_pitch  [expr {$switch_l + 2 * $gate_to_diff}]
set end_width     [expr {$contact_size + 2 * $diff_surround}]
set max_fingers   [expr {int(($switch_east - $control_east - 1.0 - $end_width) / $finger_pitch)}]

set pieces {}
foreach {leg units drain control} $legs {
    set count [expr {($units + $max_fingers - 1) / $max_fingers}]
    for {set p 0} {$p < $count} {incr p} {
        set fingers [expr {($units * ($p + 1)) / $count - ($units * $p) / $count}]
        lappend pieces [list $leg $fingers]
    }
}
set pieces [lreverse $pieces]

foreach piece $pieces {
    set fingers [lindex $piece 1]
    if {![info exists switch_offset($fingers)]} {
        set switch_offset($fingers) [device ${cell}_switch$fingers nmos \
            [list w $switch_w l $switch_l nf $fingers topc 1 conn_gates 1 viadrn 100]]
    }
}

# =============================================================================
# Floor plan
# =============================================================================
set order      [centroid_order $legs]
set unit_count [llength $order]

# Switch rows, hop to metal 3 and the bank, bottom up
set ring_bottom 0.0
set row_first   1.6
set row_count   [llength $pieces]
set row_top     [expr {$row_first + ($row_count - 1) * $row_pitch}]
set hop_y       [expr {$row_top + 2.0}]
set bottom_tie  [expr {$hop_y + 0.6}]
set strip_reach [expr {$bank_w / 2.0 + $gate_to_poly}]

set bottom_dummies {}
for {set d 0} {$d < $bank_dummies} {incr d} {
    lappend bottom_dummies [expr {$bottom_tie + $strip_reach + $d * $strip_pitch}]
}
set first_y [expr {[lindex $bottom_dummies end] + $dummy_gap}]
for {set i 0} {$i < $unit_count} {incr i} {
    set strip_y($i) [expr {$first_y + $i * $strip_pitch}]
}
set last_y $strip_y([expr {$unit_count - 1}])
set top_dummies {}
for {set d 0} {$d < $bank_dummies} {incr d} {
    lappend top_dummies [expr {$last_y + $dummy_gap + $d * $strip_pitch}]
}
set top_tie  [expr {[lindex $top_dummies end] + $strip_reach}]
set ring_top [expr {$top_tie + 0.6}]

set gates {}
for {set k 0} {$k < $bank_series} {incr k} {
    lappend gates [expr {$column($k) + $gate_to_diff}] \
                  [expr {$column([expr {$k + 1}]) - $gate_to_diff}]
}
set bar_left  [expr {$column(0) + $gate_to_diff + $poly_surround - 0.05}]
set bar_right [expr {$source_column - $gate_to_diff - $poly_surround + 0.05}]

# Drain lines east of the drain column, leg lines west of their column
set track_x(vx)   [expr {$column(0) + $track_offset}]
set track_x(pout) [expr {$column(0) + $track_offset + $track_pitch}]
foreach {leg units drain control} $legs {
    for {set k 1} {$k < $column_count} {incr k} {
        set track_x($leg,$k) [expr {$column($k) - $track_offset - $index($leg) * $track_pitch}]
    }
}
foreach name $controls {
    set track_x($name) [expr {$control_west + [lsearch $controls $name] * $track_pitch}]
}

# Clamp and routes over the bank ring
set clamp_y [expr {$ring_top + 1.2}]
set vx_y    [expr {$clamp_y + 1.3}]

# PMOS copies east of the bank, bottoms level; the first copy ends just
# above the vx route and the hold pair sits over it.
set copy_pitch  [expr {$copy_l + 2 * $gate_to_diff}]
set copy2_pitch [expr {$copy2_l + 2 * $gate_to_diff}]
set copy_height  [expr {$copy_nf * $copy_pitch + $end_width}]
set copy2_height [expr {$copy_nf * $copy2_pitch + $end_width}]
set copy_top    [expr {$vx_y + 0.5}]
set copy_base   [expr {$copy_top - $copy_height}]
set copy_y      [expr {$copy_base + $copy_height / 2.0}]
set copy2_y     [expr {$copy_base + $copy2_height / 2.0}]
set hold_y      [expr {$copy_top + 1.2}]

set well_west   [expr {$ring_x + 2.7}]
set copy_x      [expr {$well_west + $well_margin}]
set copy2_x     [expr {$copy_x + $copy_spacing}]
set well_east   [expr {$copy2_x + $well_margin}]
set well_bottom [expr {$copy_base - 1.0}]
set well_top    [expr {max($copy_base + $copy2_height + 1.0, $hold_y + 1.6)}]

# Code inverters under the bank ring
set inv_n_y     -1.6
set inv_gate_y  [expr {$inv_n_y - $inv_n_w / 2.0 - $gate_to_poly}]
set inv_p_y     [expr {$inv_n_y - 1.1 - 4 * $output_pitch - $inv_p_w / 2.0 - 0.5}]
set logic_tap_y [expr {$inv_p_y - $inv_p_w / 2.0 - 1.0}]
set inv_west    [expr {$control_east + 3.3}]
set bottom_edge [expr {$logic_tap_y - 1.6}]

# =============================================================================
# Top cell
# =============================================================================
load ${cell}_placed

# -----------------------------------------------------------------------------
# Bank strips
# -----------------------------------------------------------------------------
foreach y [concat $bottom_dummies $top_dummies] {
    place ${cell}_unit $unit_offset 0 $y
}

set half_contact [expr {$contact_size / 2.0}]
for {set i 0} {$i < $unit_count} {incr i} {
    set leg [lindex $order $i]
    set y   $strip_y($i)
    place ${cell}_unit $unit_offset 0 $y
    lappend unit_y($leg) $y

    for {set k 0} {$k < $column_count} {incr k} {
        if {$k == 0} {
            set x $track_x($drain_of($leg))
        } else {
            set x $track_x($leg,$k)
        }
        rect m1 $column($k) [expr {$y - $half_contact}] $x [expr {$y + $half_contact}]
        stack $x $y 1 2
    }
}

# Common gate, tied to vx at both ends
set gate_low  [gate_contact $gates [expr {$first_y - $bank_w / 2.0}] -1 \
    $bar_left $bar_right $gate_reach]
set gate_high [gate_contact $gates [expr {$last_y + $bank_w / 2.0}] 1 \
    $bar_left $bar_right $gate_reach]
stack $track_x(vx) $gate_low 1 2
stack $track_x(vx) $gate_high 1 2

# Dummy gates and diffusion to the ring
set dummy_low  [lindex $bottom_dummies 0]
set dummy_high [lindex $top_dummies end]
gate_contact $gates [expr {$dummy_low - $bank_w / 2.0}] -1 -$ring_x $ring_x $gate_to_poly
gate_contact $gates [expr {$dummy_high + $bank_w / 2.0}] 1 -$ring_x $ring_x $gate_to_poly
for {set k 0} {$k < $column_count} {incr k} {
    set x $column($k)
    rect m1 [expr {$x - 0.13}] $bottom_tie [expr {$x + 0.13}] [lindex $bottom_dummies end]
    rect m1 [expr {$x - 0.13}] [lindex $top_dummies 0] [expr {$x + 0.13}] $top_tie
}

# -----------------------------------------------------------------------------
# Bank lines
# -----------------------------------------------------------------------------
set pout_low $last_y
foreach {leg units drain control} $legs {
    if {$drain eq "pout"} {
        set pout_low [expr {min($pout_low, [tcl::mathfunc::min {*}$unit_y($leg)])}]
    }
}
vwire m2 $track_x(vx) [expr {$gate_low - 0.3}] [expr {$vx_y + 0.2}]
vwire m2 $track_x(pout) [expr {$pout_low - 0.4}] [expr {$hold_y + 0.2}]

foreach {leg units drain control} $legs {
    set low  [expr {[tcl::mathfunc::min {*}$unit_y($leg)] - 0.4}]
    set high [expr {[tcl::mathfunc::max {*}$unit_y($leg)] + 0.4}]
    for {set k 1} {$k < $bank_series} {incr k} {
        vwire m2 $track_x($leg,$k) $low $high
    }

    # Source line drops to metal 3 under the bank
    set x $track_x($leg,$bank_series)
    vwire m2 $x [expr {$hop_y - 0.2}] $high
    stack $x $hop_y 2 3
}

# -----------------------------------------------------------------------------
# Switch rows
# -----------------------------------------------------------------------------
set row 0
foreach piece $pieces {
    lassign $piece leg fingers
    set offset $switch_offset($fingers)
    set y      [expr {$row_first + $row * $row_pitch}]
    set width  [lindex $offset 2]
    set xc     [expr {$switch_east - $width / 2.0}]
    place ${cell}_switch$fingers $offset $xc $y

    set west     [expr {$xc - $width / 2.0 + $end_width / 2.0}]
    set source_x $track_x($leg,$bank_series)
    set bus_low  $source_x
    set bus_high $source_x
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$west + $k * $finger_pitch}]
        if {$k % 2 == 0} {
            rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 1.4}]
            set bus_low  [expr {min($bus_low, $x - 0.1)}]
            set bus_high [expr {max($bus_high, $x + 0.1)}]
        } else {
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.95}] [expr {$x + 0.13}] $y
        }
    }

    # Drain bus to the leg's source line, sources to a rail on the ring
    rect m2 [expr {$bus_low - 0.14}] [expr {$y + 1.1}] [expr {$bus_high + 0.14}] [expr {$y + 1.4}]
    stack $source_x [expr {$y + 1.25}] 2 3
    lappend row_y($leg) $y
    rect m1 -$ring_x [expr {$y - 0.95}] $ring_x [expr {$y - 0.65}]

    # Gate bar to its control line
    set gate_y    [expr {$y + $switch_w / 2.0 + $gate_to_poly}]
    set control_x $track_x($gate_of($leg))
    rect m1 [expr {$control_x - 0.15}] [expr {$gate_y - $half_contact}] \
            [expr {$west + 0.1}] [expr {$gate_y + $half_contact}]
    stack $control_x $gate_y 1 3
    rect m2 [expr {$control_x - 0.3}] [expr {$gate_y - 0.145}] \
            [expr {$control_x + 0.3}] [expr {$gate_y + 0.145}]
    lappend control_y($gate_of($leg)) $gate_y
    incr row
}

foreach {leg units drain control} $legs {
    set low [expr {[tcl::mathfunc::min {*}$row_y($leg)] + 1.05}]
    vwire m3 $track_x($leg,$bank_series) $low [expr {$hop_y + 0.2}]
}

# -----------------------------------------------------------------------------
# Bank ring
# -----------------------------------------------------------------------------
box values [um -$ring_x] [um $ring_bottom] [um $ring_x] [um $ring_top]
sg13g2::hvsubconn_guard_draw

# -----------------------------------------------------------------------------
# Code inverters
# -----------------------------------------------------------------------------
set n_column [expr {$inv_n_l / 2.0 + $gate_to_diff}]
set p_column [expr {$inv_p_l / 2.0 + $gate_to_diff}]
for {set bit 0} {$bit < 5} {incr bit} {
    set x [expr {$inv_west + $bit * $inverter_pitch}]
    set output_y [expr {$inv_n_y - 1.1 - $bit * $output_pitch}]
    set input_x($bit) $x
    place ${cell}_inv_n $inv_n_offset $x $inv_n_y
    place ${cell}_inv_p $inv_p_offset $x $inv_p_y

    # Sources to vss above and vdd_logic below
    rect m1 [expr {$x - $n_column - 0.13}] $inv_n_y [expr {$x - $n_column + 0.13}] $ring_bottom
    rect m1 [expr {$x - $p_column - 0.13}] $logic_tap_y [expr {$x - $p_column + 0.13}] $inv_p_y

    # Drains joined on metal 1, kept clear of the gate contact
    rect m1 [expr {$x + 0.385}] $inv_p_y [expr {$x + 0.545}] $inv_n_y
    stack [expr {$x + 0.465}] $output_y 1 2 vert
    set line_x $track_x(code${bit}_n)
    hwire m2 $output_y $line_x [expr {$x + 0.6}]
    stack $line_x $output_y 2 3
    lappend control_y(code${bit}_n) $output_y

    # One gate line through both devices
    rect poly [expr {$x - $inv_p_l / 2.0}] [expr {$inv_p_y + $inv_p_w / 2.0}] \
              [expr {$x + $inv_p_l / 2.0}] [expr {$inv_gate_y - 0.15}]
    rect m1 [expr {$x - 0.205}] [expr {$inv_gate_y - 0.2}] \
            [expr {$x + 0.205}] [expr {$inv_gate_y + 0.08}]
    stack $x $inv_gate_y 1 3
    vwire m3 $x $bottom_edge $inv_gate_y
}

# vdd_logic tap and well, apart from the vdd well
set tap_west [expr {$inv_west - 1.2}]
set tap_east [expr {$inv_west + 4 * $inverter_pitch + 1.2}]
rect hvnsc $tap_west [expr {$logic_tap_y - 0.08}] $tap_east [expr {$logic_tap_y + 0.08}]
rect hvnsd [expr {$tap_west - 0.07}] [expr {$logic_tap_y - 0.15}] \
           [expr {$tap_east + 0.07}] [expr {$logic_tap_y + 0.15}]
rect m1 [expr {$tap_west - 0.05}] [expr {$logic_tap_y - 0.13}] \
        [expr {$tap_east + 0.05}] [expr {$logic_tap_y + 0.13}]
rect nwell [expr {$tap_west - 0.9}] [expr {$logic_tap_y - 0.9}] \
           [expr {$tap_east + 0.9}] [expr {$inv_p_y + $inv_p_w / 2.0 + 0.8}]

# Control lines on metal 3
foreach name $controls {
    set high [expr {[tcl::mathfunc::max {*}$control_y($name)] + 0.2}]
    if {$name eq "en"} {
        set low $bottom_edge
    } else {
        set low [expr {[tcl::mathfunc::min {*}$control_y($name)] - 0.2}]
    }
    vwire m3 $track_x($name) $low $high
}

# -----------------------------------------------------------------------------
# Clamp MXH on vx
# -----------------------------------------------------------------------------
set clamp_column [expr {$hold_n_l / 2.0 + $gate_to_diff}]
set clamp_x [expr {$track_x(vx) + $clamp_column}]
place ${cell}_clamp $clamp_offset $clamp_x $clamp_y
stack $track_x(vx) $clamp_y 1 2 vert
rect m1 [expr {$clamp_x + $clamp_column - 0.13}] $ring_top \
        [expr {$clamp_x + $clamp_column + 0.13}] $clamp_y
set clamp_gate_y [expr {$clamp_y + $hold_n_w / 2.0 + $gate_to_poly}]
set enb_x [expr {-$ring_x - 0.6}]
rect m1 $enb_x [expr {$clamp_gate_y - $half_contact}] \
        $clamp_x [expr {$clamp_gate_y + $half_contact}]

# -----------------------------------------------------------------------------
# PMOS copies
# -----------------------------------------------------------------------------
# Columns run west to east as diode drain, vdd and output drain lines on
# metal 2; gates join on a metal 1 bar on the west side.
proc copy_column {name offset x y pitch} {
    global copy_nf copy_finger copy_order copy_track gate_to_diff gate_to_poly \
           contact_size poly_surround
    place $name $offset $x $y 90

    for {set j 0} {$j <= $copy_nf} {incr j} {
        set row_y($j) [expr {$y + ($j - $copy_nf / 2.0) * $pitch}]
    }
    set edge [expr {$x - $copy_finger / 2.0}]
    set pad  [expr {$contact_size / 2.0 + $poly_surround}]
    set bar  [expr {$edge - $gate_to_poly}]

    # Gate landings on the west edge
    for {set g 0} {$g < $copy_nf} {incr g} {
        set y1 [expr {$row_y($g) + $gate_to_diff}]
        set y2 [expr {$row_y([expr {$g + 1}]) - $gate_to_diff}]
        rect poly [expr {$bar - $pad}] $y1 $edge $y2
        rect pc [expr {$bar - $contact_size / 2.0}] [expr {$y1 + $poly_surround}] \
                [expr {$bar + $contact_size / 2.0}] [expr {$y2 - $poly_surround}]
        set gate_mid($g) [expr {($y1 + $y2) / 2.0}]
        set gate_span($g) [list [expr {$y1 + $poly_surround}] [expr {$y2 - $poly_surround}]]
    }
    set last [expr {$copy_nf - 1}]
    rect m1 [expr {$bar - 0.08}] [lindex $gate_span(1) 0] \
            [expr {$bar + 0.08}] [lindex $gate_span([expr {$last - 1}]) 1]

    # End dummies: gate shorted to the outer vdd row
    foreach g [list 0 $last] j [list 0 $copy_nf] {
        rect m1 [expr {$bar - 0.08}] [lindex $gate_span($g) 0] \
                [expr {$bar + 0.08}] [lindex $gate_span($g) 1]
        rect m1 [expr {$bar - 0.08}] [expr {$row_y($j) - 0.08}] \
                [expr {$edge + 0.1}] [expr {$row_y($j) + 0.08}]
        rect m1 [expr {$bar - 0.08}] [expr {min($row_y($j), [lindex $gate_span($g) 0])}] \
                [expr {$bar + 0.08}] [expr {max($row_y($j), [lindex $gate_span($g) 1])}]
    }

    # Diode gate to its drain line
    set west_x [expr {$x - $copy_track}]
    set east_x [expr {$x + $copy_track}]
    foreach g [list 1 [expr {$last - 1}]] {
        stack $bar $gate_mid($g) 1 2 vert
        hwire m2 $gate_mid($g) [expr {$bar - 0.1}] $west_x
    }

    # Rows to their lines
    set drain 0
    for {set j 0} {$j <= $copy_nf} {incr j} {
        if {$j % 2 == 0 && $j > 0 && $j < $copy_nf} {
            if {[lindex $copy_order $drain] eq "d"} {
                stack $west_x $row_y($j) 1 2
            } else {
                stack $east_x $row_y($j) 1 2
            }
            incr drain
        } else {
            stack $x $row_y($j) 1 2
        }
    }
    return $row_y(0)
}

set copy_low  [copy_column ${cell}_copy $copy_offset $copy_x $copy_y $copy_pitch]
set copy2_low [copy_column ${cell}_copy2 $copy2_offset $copy2_x $copy2_y $copy2_pitch]

# Lines over the copies
set line_low  [expr {$copy_low + $copy_pitch - 0.3}]
set line2_low [expr {$copy2_low + $copy2_pitch - 0.3}]
vwire m2 [expr {$copy_x - $copy_track}]  $line_low  [expr {$well_top + 1.0}]
vwire m2 $copy_x                         [expr {$well_bottom - 0.2}] [expr {$well_top + 0.2}]
vwire m2 [expr {$copy_x + $copy_track}]  $line_low  [expr {$vx_y + 0.2}]
vwire m2 [expr {$copy2_x - $copy_track}] $line2_low [expr {$hold_y + 0.2}]
vwire m2 $copy2_x                        [expr {$well_bottom - 0.2}] [expr {$well_top + 0.2}]
vwire m2 [expr {$copy2_x + $copy_track}] $line2_low [expr {$well_top + 1.0}]
foreach x [list $copy_x $copy2_x] {
    stack $x $well_bottom 1 2
    stack $x $well_top 1 2
}

# Hold pair MPH / MPH2: shared vdd source on the first copy's vdd line
set hold_column [expr {$hold_p_l + 2 * $gate_to_diff}]
place ${cell}_hold $hold_offset $copy_x $hold_y
stack $copy_x $hold_y 1 2
stack [expr {$copy_x - $hold_column}] $hold_y 1 2
hwire m2 $hold_y [expr {$copy_x - $copy_track - 0.14}] [expr {$copy_x - $hold_column + 0.1}] 0.145
stack [expr {$copy_x + $hold_column}] $hold_y 1 3
set enhv_y [expr {$hold_y + $hold_p_w / 2.0 + $gate_to_poly}]

# vdd well and its tie ring
box values [um $well_west] [um $well_bottom] [um $well_east] [um $well_top]
sg13g2::hvnwell_draw

# The kit's 0.3 um tie diffusion leaves a thick-oxide band under TGO.f, so
# the ring is widened to 0.4 um without repainting its contacts, and the
# well grown to keep NW.e1.
foreach y [list $well_bottom $well_top] {
    foreach side {-1 1} {
        rect hvnsd [expr {$well_west - 0.2}] [expr {$y + $side * 0.15}] \
                   [expr {$well_east + 0.2}] [expr {$y + $side * 0.2}]
    }
}
foreach x [list $well_west $well_east] {
    foreach side {-1 1} {
        rect hvnsd [expr {$x + $side * 0.15}] [expr {$well_bottom - 0.2}] \
                   [expr {$x + $side * 0.2}] [expr {$well_top + 0.2}]
    }
}
rect nwell [expr {$well_west - 0.85}] [expr {$well_bottom - 0.85}] \
           [expr {$well_east + 0.85}] [expr {$well_top + 0.85}]

# -----------------------------------------------------------------------------
# Routes from the bank to the copies
# -----------------------------------------------------------------------------
stack $track_x(vx) $vx_y 2 3
hwire m3 $vx_y [expr {$track_x(vx) - 0.14}] [expr {$copy_x + $copy_track + 0.14}]
stack [expr {$copy_x + $copy_track}] $vx_y 2 3

stack $track_x(pout) $hold_y 2 3
hwire m3 $hold_y [expr {$track_x(pout) - 0.14}] [expr {$copy2_x - $copy_track + 0.14}]
stack [expr {$copy2_x - $copy_track}] $hold_y 2 3

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
pin vss       m1 [expr {0.5 - $ring_x}] [expr {$row_first - 0.8}]
pin vdd       m1 [expr {($well_west + $well_east) / 2.0}] $well_top
pin vdd_logic m1 [expr {$tap_west + 0.3}] $logic_tap_y
pin en        m3 $track_x(en) [expr {$bottom_edge + 0.2}]
for {set bit 0} {$bit < 5} {incr bit} {
    pin code$bit m3 $input_x($bit) [expr {$bottom_edge + 0.2}]
}
pin enb       m1 [expr {$enb_x + 0.2}] $clamp_gate_y
pin enhv      m1 $copy_x $enhv_y
pin itrim     m2 [expr {$copy_x - $copy_track}] [expr {$well_top + 0.8}]
pin vbn       m2 [expr {$copy2_x + $copy_track}] [expr {$well_top + 0.8}]

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
# Flatten before writing: kept in subcells, the devices get a thick-oxide
# marker of their own that does not merge with the rings painted on top.
flatten $cell
load $cell
select top cell
set size [select bbox]
puts [format "%s: %.2f x %.2f um" $cell [expr {[lindex $size 2] - [lindex $size 0]}] \
    [expr {[lindex $size 3] - [lindex $size 1]}]]
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
