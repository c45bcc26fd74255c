# =============================================================================
# aldtick_trim_dac.tcl
# Trim DAC unit array, leg switches and guard ring
# =============================================================================

# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------
set unit_w          0.3
set unit_l          10.0
set unit_series     3
set switch_w        1.0
set switch_l        0.45
set dummies_per_end 2

# leg   units  drain  switch gate
set legs {
    diode  48  nbias  en
    base   85  itrim  en
    bit0    1  itrim  code0
    bit1    2  itrim  code1
    bit2    4  itrim  code2
    bit3    8  itrim  code3
    bit4   16  itrim  code4
}
set controls {en code0 code1 code2 code3 code4}

# -----------------------------------------------------------------------------
# Pitches
# -----------------------------------------------------------------------------
set strip_pitch     0.6
set dummy_gap       1.1
set track_pitch     0.6
set track_offset    0.8
set track_width     0.28
set row_pitch       2.2
set ring_clearance  0.6
set edge_overhang   1.0

set cell            aldtick_trim_dac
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

proc via_at {kind x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] \
               [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    # The kit's via procedures read the box in internal units.
    set saved [units]
    units internal
    switch $kind {
        1 {sg13g2::via1_draw horz}
        2 {sg13g2::via2_draw}
    }
    units {*}$saved
}

# Magic's generators always draw at the origin, so every device goes into a
# subcell, which is then placed by the centre of its diffusion.
proc device_cell {name params} {
    load $name
    box values 0 0 0 0
    sg13g2::sg13_hv_nmos_draw [dict merge [sg13g2::sg13_hv_nmos_defaults] \
        {guard 0 doports 0 viagate 0} $params]
    box values -1000um -1000um 1000um 1000um
    select area hvndiff
    set bbox [select bbox]
    select clear
    return [list [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}] \
                 [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}] \
                 [expr {[lindex $bbox 2] - [lindex $bbox 0]}]]
}

proc place {name offset x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [um [expr {$x - [lindex $offset 0]}]] \
        [um [expr {$y - [lindex $offset 1]}]]
}

# Poly landing and contact bar past the end of a strip column
proc gate_contact {gates edge direction left right} {
    global gate_to_poly contact_size poly_surround
    set centre [expr {$edge + $direction * $gate_to_poly}]
    set half   [expr {$contact_size / 2.0}]
    foreach {x1 x2} $gates {
        rect poly $x1 $edge $x2 [expr {$centre + $direction * ($half + $poly_surround)}]
        rect pc [expr {$x1 + $poly_surround}] [expr {$centre - $half}] \
                [expr {$x2 - $poly_surround}] [expr {$centre + $half}]
    }
    rect m1 $left [expr {$centre - $half}] $right [expr {$centre + $half}]
    return $centre
}

# Common-centroid order: each half holds half of every leg, spread evenly,
# and the odd units of odd legs sit at the middle.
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
    set half_order {}
    foreach key [lsort -real -index 0 $keys] {lappend half_order [lindex $key 1]}
    return [concat [lreverse $half_order] $middle $half_order]
}

# =============================================================================
# Devices
# =============================================================================
set unit_offset [device_cell ${cell}_unit [list w $unit_w l $unit_l nf $unit_series \
    topc 0 botc 0 viasrc 0 viadrn 0]]
set unit_length [lindex $unit_offset 2]

set leg_index 0
foreach {leg units drain control} $legs {
    set index($leg)   $leg_index
    set drain_of($leg) $drain
    set gate_of($leg) $control
    incr leg_index
}

# Switch pieces, as wide as the space east of the control lines allows
set contact_pitch [expr {$unit_l + 2 * $gate_to_diff}]
set column_count  [expr {$unit_series + 1}]
for {set k 0} {$k < $column_count} {incr k} {
    set column($k) [expr {($k - $unit_series / 2.0) * $contact_pitch}]
}
set source_column $column($unit_series)
set unit_half     [expr {$unit_length / 2.0}]
set ring_x        [expr {$unit_half + $ring_clearance}]
set switch_east   [expr {$unit_half - 0.3}]
set control_west  [expr {-$source_column + $track_offset}]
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
        set switch_offset($fingers) [device_cell ${cell}_switch$fingers \
            [list w $switch_w l $switch_l nf $fingers topc 1 botc 0 conn_gates 1 \
                 viasrc 0 viadrn 100]]
    }
}

# =============================================================================
# Floor plan
# =============================================================================
set order      [centroid_order $legs]
set unit_count [llength $order]

set ring_bottom 0.0
set row_first   1.6
set row_count   [llength $pieces]
set row_top     [expr {$row_first + ($row_count - 1) * $row_pitch}]
set hop_y       [expr {$row_top + 2.0}]
set bottom_tie  [expr {$hop_y + 0.6}]
set strip_reach [expr {$unit_w / 2.0 + $gate_to_poly}]

set dummy_y {}
for {set d 0} {$d < $dummies_per_end} {incr d} {
    lappend dummy_y [expr {$bottom_tie + $strip_reach + $d * $strip_pitch}]
}
set first_y [expr {[lindex $dummy_y end] + $dummy_gap}]
for {set i 0} {$i < $unit_count} {incr i} {
    set strip_y($i) [expr {$first_y + $i * $strip_pitch}]
}
set last_y  $strip_y([expr {$unit_count - 1}])
set top_dummies {}
for {set d 0} {$d < $dummies_per_end} {incr d} {
    lappend top_dummies [expr {$last_y + $dummy_gap + $d * $strip_pitch}]
}
set top_tie  [expr {[lindex $top_dummies end] + $strip_reach}]
set ring_top [expr {$top_tie + 0.6}]

set gates {}
for {set k 0} {$k < $unit_series} {incr k} {
    lappend gates [expr {$column($k) + $gate_to_diff}] \
                  [expr {$column([expr {$k + 1}]) - $gate_to_diff}]
}
set bar_left  [expr {$column(0) + $gate_to_diff + $poly_surround - 0.05}]
set bar_right [expr {$source_column - $gate_to_diff - $poly_surround + 0.05}]

# Track x: drain nets east of the drain column, leg nets west of their column
set track_x(nbias) [expr {$column(0) + $track_offset}]
set track_x(itrim) [expr {$column(0) + $track_offset + $track_pitch}]
foreach {leg units drain control} $legs {
    for {set k 1} {$k < $column_count} {incr k} {
        set track_x($leg,$k) [expr {$column($k) - $track_offset - $index($leg) * $track_pitch}]
    }
}
foreach name $controls {
    set track_x($name) [expr {$control_west + [lsearch $controls $name] * $track_pitch}]
}

# =============================================================================
# Top cell
# =============================================================================
load ${cell}_placed

# -----------------------------------------------------------------------------
# Unit array
# -----------------------------------------------------------------------------
foreach y [concat $dummy_y $top_dummies] {
    place ${cell}_unit $unit_offset 0 $y
}

set half_w [expr {$contact_size / 2.0}]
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
        rect m1 $column($k) [expr {$y - $half_w}] $x [expr {$y + $half_w}]
        via_at 1 $x $y
    }
}

# Array gate contacts to nbias
set bottom_edge [expr {$first_y - $unit_w / 2.0}]
set top_edge    [expr {$last_y + $unit_w / 2.0}]
set nbias_low   [gate_contact $gates $bottom_edge -1 $bar_left $bar_right]
set nbias_high  [gate_contact $gates $top_edge 1 $bar_left $bar_right]
via_at 1 $track_x(nbias) $nbias_low
via_at 1 $track_x(nbias) $nbias_high

# Dummy gates and diffusion to vss
set dummy_low  [lindex $dummy_y 0]
set dummy_high [lindex $top_dummies end]
gate_contact $gates [expr {$dummy_low - $unit_w / 2.0}] -1 -$ring_x $ring_x
gate_contact $gates [expr {$dummy_high + $unit_w / 2.0}] 1 -$ring_x $ring_x
for {set k 0} {$k < $column_count} {incr k} {
    set x $column($k)
    rect m1 [expr {$x - 0.13}] $bottom_tie [expr {$x + 0.13}] [lindex $dummy_y end]
    rect m1 [expr {$x - 0.13}] [lindex $top_dummies 0] [expr {$x + 0.13}] $top_tie
}

# -----------------------------------------------------------------------------
# Leg tracks
# -----------------------------------------------------------------------------
set half_t [expr {$track_width / 2.0}]
set top_end [expr {$ring_top + $edge_overhang}]

rect m2 [expr {$track_x(nbias) - $half_t}] [expr {$nbias_low - 0.3}] \
        [expr {$track_x(nbias) + $half_t}] $top_end
set itrim_low $last_y
foreach {leg units drain control} $legs {
    if {$drain eq "itrim"} {
        set itrim_low [expr {min($itrim_low, [tcl::mathfunc::min {*}$unit_y($leg)])}]
    }
}
rect m2 [expr {$track_x(itrim) - $half_t}] [expr {$itrim_low - 0.4}] \
        [expr {$track_x(itrim) + $half_t}] $top_end

foreach {leg units drain control} $legs {
    set low  [expr {[tcl::mathfunc::min {*}$unit_y($leg)] - 0.4}]
    set high [expr {[tcl::mathfunc::max {*}$unit_y($leg)] + 0.4}]
    for {set k 1} {$k < $unit_series} {incr k} {
        set x $track_x($leg,$k)
        rect m2 [expr {$x - $half_t}] $low [expr {$x + $half_t}] $high
    }

    # Source track drops to metal 3 under the array
    set x $track_x($leg,$unit_series)
    rect m2 [expr {$x - $half_t}] [expr {$hop_y - 0.2}] [expr {$x + $half_t}] $high
    via_at 2 $x $hop_y
}

# -----------------------------------------------------------------------------
# Switch rows
# -----------------------------------------------------------------------------
set bottom_end [expr {$ring_bottom - $edge_overhang}]
set row 0
foreach piece $pieces {
    lassign $piece leg fingers
    set offset $switch_offset($fingers)
    set yc     [expr {$row_first + $row * $row_pitch}]
    set width  [lindex $offset 2]
    set xc     [expr {$switch_east - $width / 2.0}]
    place ${cell}_switch$fingers $offset $xc $yc

    set west   [expr {$xc - $width / 2.0 + $end_width / 2.0}]
    set source_x $track_x($leg,$unit_series)
    set bus_low  $source_x
    set bus_high $source_x
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$west + $k * $finger_pitch}]
        if {$k % 2 == 0} {
            rect m2 [expr {$x - 0.1}] $yc [expr {$x + 0.1}] [expr {$yc + 1.4}]
            set bus_low  [expr {min($bus_low, $x - 0.1)}]
            set bus_high [expr {max($bus_high, $x + 0.1)}]
        } else {
            rect m1 [expr {$x - 0.13}] [expr {$yc - 0.95}] [expr {$x + 0.13}] $yc
        }
    }

    # Drain bus to the leg's source line, source bus to the ring
    rect m2 [expr {$bus_low - 0.14}] [expr {$yc + 1.1}] [expr {$bus_high + 0.14}] [expr {$yc + 1.4}]
    via_at 2 $source_x [expr {$yc + 1.25}]
    lappend row_y($leg) $yc
    rect m1 -$ring_x [expr {$yc - 0.95}] $ring_x [expr {$yc - 0.65}]

    # Gate bar to the control line
    set gate_y [expr {$yc + $switch_w / 2.0 + $gate_to_poly}]
    set control_x $track_x($gate_of($leg))
    rect m1 [expr {$control_x - 0.15}] [expr {$gate_y - $half_w}] \
            [expr {$west + 0.1}] [expr {$gate_y + $half_w}]
    via_at 1 $control_x $gate_y
    via_at 2 $control_x $gate_y
    rect m2 [expr {$control_x - 0.3}] [expr {$gate_y - 0.145}] \
            [expr {$control_x + 0.3}] [expr {$gate_y + 0.145}]
    lappend control_y($gate_of($leg)) $gate_y
    incr row
}

# Source lines and control lines on metal 3
foreach {leg units drain control} $legs {
    set x $track_x($leg,$unit_series)
    set low [expr {[tcl::mathfunc::min {*}$row_y($leg)] + 1.05}]
    rect m3 [expr {$x - $half_t}] $low [expr {$x + $half_t}] [expr {$hop_y + 0.2}]
}
foreach name $controls {
    set x $track_x($name)
    set high [expr {[tcl::mathfunc::max {*}$control_y($name)] + 0.2}]
    rect m3 [expr {$x - $half_t}] $bottom_end [expr {$x + $half_t}] $high
}

# -----------------------------------------------------------------------------
# Guard ring
# -----------------------------------------------------------------------------
box values [um -$ring_x] [um $ring_bottom] [um $ring_x] [um $ring_top]
sg13g2::hvsubconn_guard_draw

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
proc port_label {name layer x y} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] \
               [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    port make
}

port_label vss   m1 [expr {0.5 - $ring_x}] [expr {$row_first - 0.8}]
port_label nbias m2 $track_x(nbias) [expr {$top_end - 0.2}]
port_label itrim m2 $track_x(itrim) [expr {$top_end - 0.2}]
foreach name $controls {
    port_label $name m3 $track_x($name) [expr {$bottom_end + 0.2}]
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
# Written flat: Magic's hierarchical output of the thick-oxide layer disagrees
# between the device cells and the ring painted over them.
flatten $cell
load $cell
select top cell
set size [select bbox]
puts [format "%s: %.2f x %.2f um" $cell [expr {[lindex $size 2] - [lindex $size 0]}] \
    [expr {[lindex $size 3] - [lindex $size 1]}]]
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
