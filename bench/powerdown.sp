Aldtick powerdown bench
* =============================================================================
* powerdown.sp
* Disable, idle and restart of the running clock
* =============================================================================

.include ../spice/aldtick.spice

.param vdd=3.0 vdd_logic=1.2
.option method=gear

* -----------------------------------------------------------------------------
* Supplies: 1 us ramp on vdd; en high from 1 us to 4.5 us and again from 9.5 us
* -----------------------------------------------------------------------------
vsupply  vdd_source 0 pwl(0 0 1u {vdd})
rsupply  vdd_source vdd 2
vlogic   logic_source 0 {vdd_logic}
rlogic   logic_source vdd_logic 1

xdut vdd vdd_logic 0 en code4 code3 code2 code1 code0 clk_out aldtick
xclock clk clk_out vdd_logic 0 sg13g2_buf_1

venable  en_source 0 pwl(0 0 1u 0 1.0003u {vdd_logic} 4.5u {vdd_logic} 4.5003u 0 9.5u 0 9.5003u {vdd_logic})
renable  en_source en 1k

* -----------------------------------------------------------------------------
* Reset code from the logic, held in reset
* -----------------------------------------------------------------------------
vzero zero 0 0
.model to_logic adc_bridge in_low=0.5 in_high=0.5 rise_delay=50p fall_delay=50p
.model to_analog dac_bridge out_low=0 out_high={vdd_logic} out_undef=0 input_load=1f t_rise=100p t_fall=100p
* The logic's output delay is longer than the largest time step (0.25 ns), so
* an output always lands inside the step that made it: with 100 ps, d_cosim
* cut such a step short, a retry that failed to converge fell behind the
* logic's time, and Icarus reported a "time reversal" error, which voids the run.
.model cal_logic d_cosim simulation="ivlng" delay=300p sim_args=["$ROOT/build/rtl/aldtick_cal.vvp"]

ain   [zero zero zero zero zero] [ref_d rst_d en_d start_d osc_d] to_logic
acal  [ref_d rst_d en_d start_d osc_d] [code4_d code3_d code2_d code1_d code0_d locked_d err_d railed_d] cal_logic
aout  [code4_d code3_d code2_d code1_d code0_d] [cal_code4 cal_code3 cal_code2 cal_code1 cal_code0] to_analog
rcode4 cal_code4 code4 1k
rcode3 cal_code3 code3 1k
rcode2 cal_code2 code2 1k
rcode1 cal_code1 code1 1k
rcode0 cal_code0 code0 1k

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* The step is held to 0.25 ns, as in the fixed-code benches: at 1 ns the
* clock path's fast gates stopped some runs, and the restart's periods are
* judged against each other.
.control
save xdut.xbias.vres clk vdd i(vsupply)
tran 1n 14u 0 0.25n
wrdata powerdown.data xdut.xbias.vres clk vdd i(vsupply)
.endc

.end
