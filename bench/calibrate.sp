Aldtick calibrate bench
* =============================================================================
* calibrate.sp
* Whole clock calibrated by the logic through d_cosim
* =============================================================================

.include ../spice/aldtick.spice

.param vdd=3.0 vdd_logic=1.2
.option method=gear

* -----------------------------------------------------------------------------
* Supplies: 1 us ramp on vdd, vdd_logic already up
* -----------------------------------------------------------------------------
vsupply  vdd_source 0 pwl(0 0 1u {vdd})
rsupply  vdd_source vdd 2
vlogic   logic_source 0 {vdd_logic}
rlogic   logic_source vdd_logic 1

* -----------------------------------------------------------------------------
* Clock under test
* -----------------------------------------------------------------------------
xdut vdd vdd_logic 0 en code4 code3 code2 code1 code0 clk_out aldtick

* Standard-cell load on clk_out
xclock  clk_osc clk_out vdd_logic 0 sg13g2_buf_1

* -----------------------------------------------------------------------------
* Enable and reset, through source resistors
* -----------------------------------------------------------------------------
vreset   rst_n        0 pwl(0 0 200n 0 200.3n {vdd_logic})
venable  en_source    0 pwl(0 0 1u 0 1.0003u {vdd_logic})
renable  en_source    en 1k

* -----------------------------------------------------------------------------
* Calibration logic in Icarus
* -----------------------------------------------------------------------------
* The 32 MHz reference reaches nothing but the logic, whose input is digital,
* so it enters the bridge through its source resistor without a buffer. It is
* a sine, as from a clipped-sine crystal oscillator: a pulse's breakpoints
* every 15.6 ns pulled the simulated ring to exactly 16 MHz.
vref      ref_source 0 sin({vdd_logic/2} {vdd_logic/2} 32meg 20n)
rref      ref_source clk_ref 50
cl_ref    clk_ref 0 5f

* The bridge thresholds are equal on purpose: a gap between them reads as X,
* which Icarus counts as an extra clock edge.
.model to_logic adc_bridge in_low=0.5 in_high=0.5 rise_delay=50p fall_delay=50p
.model to_analog dac_bridge out_low=0 out_high={vdd_logic} out_undef=0 input_load=1f t_rise=100p t_fall=100p
* The logic's output delay is longer than the largest time step (0.25 ns), so
* an output always lands inside the step that made it: with 100 ps, d_cosim
* cut such a step short, a retry that failed to converge fell behind the
* logic's time, and Icarus reported a "time reversal" error, which voids the run.
.model cal_logic d_cosim simulation="ivlng" delay=300p sim_args=["$ROOT/build/rtl/aldtick_cal.vvp"]

ain   [clk_ref rst_n en en clk_osc] [ref_d rst_d en_d start_d osc_d] to_logic
acal  [ref_d rst_d en_d start_d osc_d] [code4_d code3_d code2_d code1_d code0_d locked_d err_d railed_d] cal_logic
aout  [code4_d code3_d code2_d code1_d code0_d locked_d err_d railed_d]
+     [cal_code4 cal_code3 cal_code2 cal_code1 cal_code0 locked err railed] to_analog
rcode4 cal_code4 code4 1k
rcode3 cal_code3 code3 1k
rcode2 cal_code2 code2 1k
rcode1 cal_code1 code1 1k
rcode0 cal_code0 code0 1k
cl_locked locked 0 5f
cl_err    err    0 5f
cl_railed railed 0 5f

* -----------------------------------------------------------------------------
* Run and figures
* -----------------------------------------------------------------------------
.control
save clk_osc locked err railed code4 code3 code2 code1 code0 vdd i(vsupply)

* Run until lock, then on until the clock has settled at its final code and
* for 20 cycles more. The last trial can be rejected, so the code may change at
* lock itself. The time step is held to 0.25 ns, because the ring reads fast
* at a coarser step (0.85 % at 1 ns), and tran's first value of 1 ns only sets
* the grid of the saved waveform.
stop when v(locked) > 0.5
tran 1n 36u 0 0.25n
let stop_time = time[length(time) - 1] + 4.5u
delete all
stop when time > $&stop_time
resume

meas tran t_lock when v(locked)=0.5 rise=1
let lock_us = (t_lock - 1u) / 1u
let settled = t_lock + 3u
meas tran t_first when v(clk_osc)=0.5 rise=1 td=$&settled
meas tran t_last when v(clk_osc)=0.5 rise=21 td=$&settled
let freq_mhz = 20 / (t_last - t_first) / 1e6
let freq_error_pct = abs(freq_mhz / 16 - 1) * 100
meas tran supply_mean avg i(vsupply) from=$&t_first to=$&t_last
let idd_ua = -supply_mean * 1e6

meas tran bit4 find v(code4) at=$&t_last
meas tran bit3 find v(code3) at=$&t_last
meas tran bit2 find v(code2) at=$&t_last
meas tran bit1 find v(code1) at=$&t_last
meas tran bit0 find v(code0) at=$&t_last
meas tran railed_level find v(railed) at=$&t_last
meas tran err_level find v(err) at=$&t_last
let final_code = 16*(bit4 gt 0.5) + 8*(bit3 gt 0.5) + 4*(bit2 gt 0.5) + 2*(bit1 gt 0.5) + (bit0 gt 0.5)
let railed_flag = railed_level gt 0.5
let err_flag = err_level gt 0.5

print freq_mhz freq_error_pct lock_us idd_ua final_code railed_flag err_flag

* Search waveform for the datasheet, on the 1 ns grid of the run
linearize vdd code4 code3 code2 code1 code0 locked
set wr_singlescale
wrdata calibrate.data vdd code4 code3 code2 code1 code0 locked
.endc

.end
