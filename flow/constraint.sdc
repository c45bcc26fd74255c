# =============================================================================
# constraint.sdc
# Clocks, crossings and port budgets of aldtick_cal
# =============================================================================

# clk_osc is timed at the fastest period the ring can reach. The start-up
# overshoot gives 32.1 ns at the reset code (tt), and code 31 runs 1.22 times
# faster than code 18, so 26.4 ns. 20 ns leaves room for mismatch and the
# fast crossings.
set osc_period  20.0
set ref_period  31.25
set port_budget [expr {0.3 * $ref_period}]

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name clk_osc -period $osc_period [get_ports clk_osc]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Clock crossings
# -----------------------------------------------------------------------------
set inputs  [get_ports {rst_n en cal_start}]
set outputs [get_ports {code[*] locked err railed}]

# held_count reaches the search logic without a synchroniser. It is loaded
# on the clk_osc edge that flips handback_toggle and is read only once the
# toggle has passed toggle_sync, two clk_ref edges later, so one clk_ref
# period is a safe bound.
set held_count [get_cells {held_count*}]

set_max_delay -ignore_clock_latency $ref_period -from $held_count -to [get_clocks clk_ref]
set_false_path -hold -from $held_count -to [get_clocks clk_ref]

# Every other path between the clocks ends at the first stage of a two-flop
# synchroniser. It is held to the shorter period, without clock latency, and
# has no hold check.
set crossing_bound [expr {min($osc_period, $ref_period)}]

set_max_delay -ignore_clock_latency $crossing_bound -from [get_clocks clk_ref] -to [get_clocks clk_osc]
set_max_delay -ignore_clock_latency $crossing_bound -from [get_clocks clk_osc] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_osc]
set_false_path -hold -from [get_clocks clk_osc] -to [get_clocks clk_ref]

# The ports are timed against clk_ref but are asynchronous to clk_osc. The
# watchdog takes rst_n, en and cal_start into clk_osc synchronisers, and its
# ref_lost flag reaches err, locked and railed. These paths get the port
# budget on top of the crossing bound.
set_max_delay -ignore_clock_latency [expr {$port_budget + $crossing_bound}] -from $inputs -to [get_clocks clk_osc]
set_max_delay -ignore_clock_latency [expr {$port_budget + $crossing_bound}] -from [get_clocks clk_osc] -to $outputs
set_false_path -hold -from $inputs -to [get_clocks clk_osc]
set_false_path -hold -from [get_clocks clk_osc] -to $outputs

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# rst_n, en and cal_start are synchronised inside. code goes to the trim
# DAC, and the flags to the sequencer on clk_ref.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_ref]

set_input_delay  {*}$outside -max $port_budget $inputs
set_input_delay  {*}$outside -min 0.0          $inputs
set_output_delay {*}$outside -max $port_budget $outputs
set_output_delay {*}$outside -min 0.0          $outputs
