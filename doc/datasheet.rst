======================================
Aldtick 16 MHz on-chip clock datasheet
======================================

1. Description
==============

Aldtick is a 16.0 MHz clock source for IHP SG13G2. It runs the housekeeping
logic and the power sequencer of an SoC before the crystal is trusted and
while the crystal is gated off, and it calibrates itself against the 32 MHz
crystal reference at every power-up.

The oscillator is a ring of five inverter stages on the 3.3 V-domain supply
(2.4 V to 3.6 V, -40 C to 85 C). The pull-down of each stage is an sg13_hv
NMOS current source and the pull-up a strong PMOS, so the period is set by
the stage current and the gate load and moves little with the supply. A
self-biased beta-multiplier reference, cascoded so that its current follows
a supply step, feeds a 5-bit trim DAC and a complementary bank, which set
the stage current in the ratio (85 + code) / (116 - code), about 1.6 % of
frequency per code. An edge cell makes a square clock from two sharp edges
of the ring half a period apart, an enable cell starts and stops it only on
whole phases, and a level shifter and an sg13g2_buf_1 hand it to 1.2 V
sg13g2_stdcell logic. The calibration logic (aldtick_cal, SystemVerilog)
runs a successive-approximation search that counts clk_osc over 128
reference cycles per bit (64 counts at 16.0 MHz) and flags lock.

Every figure in this datasheet names its source: the model, the schematic,
or the extracted layout. The clock's figures come from whole-circuit runs in
ngspice with the ring and the squarer extracted from their layouts
(capacitance only), and the bias, trim DAC, mirror and level shifter as
schematics with estimated wire loads; signoff labels these "met on the
schematic". The trim DAC and the mirror are also signed off extracted in
their own configurations (section 8).

2. Block diagram
================

The blocks and their signals are shown in the following diagram.

::

              vdd (2.4 V to 3.6 V)                                                 vdd_logic (1.2 V)
    en -------------------------------------------------------------------+
                                                                    +-----v------+  mask, n2_n
          en_core, kick                                             | enable     |<-----------+
     +-----------+ nbias +-----------+ itrim +---------+  vbn  +------+  | shift and  |            |
     | bias      |------>| trim DAC  |------>| mirror  |------>| ring |  | stop latch |            |
     | beta-     |       | 85 + code |       | bank    |       | five |  +--+---------+            |
     | multipl., |       +-----^-----+       | 116 -   |       |stages|     | enhv, enb (holds)     |
     | cascode,  |             |             | code    |       +--+---+     v                       |
     | start kick|             |             +----^----+          | n1..n5 +-----------------+      |
     +-----------+             |                  |                +------>| edges: replica, |------+
                               |                  |                        | readers, NORs   |
                               | code[4:0] (1.2 V levels)                  +--------+--------+
                               |                                                    | clk
                               |                                   +----------------v--+   +--------+
                               |                                   | level shifter     |-->| buf_1  |--> clk_out
                               |                                   +-------------------+   +--------+
                        +------+----------------------------------------------------------------------+
     clk_ref 32 MHz --->| aldtick_cal: search, counts clk_osc over 128 clk_ref cycles, reference watchdog|
     rst_n, en,     --->| sg13g2_stdcell on vdd_logic                        -> locked, err, railed    |
     cal_start          +-----------------------------------------------------------------------------+

3. Pins
=======

The analog top level ``aldtick`` (``spice/aldtick.spice``) has the
following pins.

==========  =========  ==========  ====================================================
pin         direction  domain      function
==========  =========  ==========  ====================================================
vdd         supply     3.3 V       2.4 V to 3.6 V, feeds the bias, trim and ring
vdd_logic   supply     1.2 V       feeds the level shifter and the code inputs' level
vss         ground
en          input      1.2 V       high runs the clock, low powers it down
code4..0    input      1.2 V       trim code from aldtick_cal, code4 is the MSB
clk_out     output     1.2 V       clock to the logic, also clk_osc of aldtick_cal
==========  =========  ==========  ====================================================

The calibration logic ``aldtick_cal`` (``rtl/aldtick_cal.sv``) has the
following pins.

==========  =========  =========  =====================================================
pin         direction  clock      function
==========  =========  =========  =====================================================
clk_ref     input                 32 MHz crystal reference
rst_n       input      async      low resets the logic, release is synchronised
en          input      async      clock enable, the same signal as the analog en
cal_start   input      async      a rising edge requests a search, also a retry
clk_osc     input                 the ring's clock (clk_out)
code[4:0]   output     clk_ref    trim code, 18 in reset and while idle before a lock
locked      output     mixed      search ended with a code
err         output     mixed      search failed, or the reference is missing
railed      output     mixed      search ended at code 0 or 31 (with locked)
==========  =========  =========  =====================================================

locked, err and railed combine flops of the search on clk_ref with those
of the reference watchdog on clk_osc, so they are asynchronous to both
clocks. The sequencer takes them through its own synchroniser.

4. Electrical characteristics
=============================

The corners are typical (tt, 3.0 V, 27 C), slow and cold (ss_cold: ss
devices, worst-case passives, 2.4 V, -40 C, vdd_logic 1.08 V) and fast and
hot (ff_hot: ff devices, best-case passives, 3.6 V, 85 C, vdd_logic
1.32 V). Every limit of the specification is listed in the following table
with its figure at each corner. All figures are from the clean-clone CI run
of commit 96aee5e (section 10). The frequency figures carry about 0.3 % of
numerical error from the calibrate deck's time step and tolerances.

==========================  ========================  =============  ========  ========  ========  ===============
parameter                   condition                 limit          tt        ss_cold   ff_hot    source
==========================  ========================  =============  ========  ========  ========  ===============
calibrated error, typical   3.0 V, 27 C, tt           within 3 %     0.42 %                        transistors (1)
calibrated error, corners   calibrated at the corner  within 4 %     0.42 %    0.29 %    0.15 %    transistors (1)
calibrated error, mismatch  8 samples at tt, worst    within 4 %     1.01 %                        transistors (1)
supply deviation, -40 C     2.4 V to 3.6 V, at the    within 5 %     1.33 %    1.15 %    2.86 %    transistors (1)
                            code picked at 3.0 V
supply deviation, 85 C      as above                  within 5 %     2.02 %    1.11 %    2.97 %    transistors (1)
temperature drift           -40 C to 85 C after a     at most 10 %   1.46 %                        transistors (1)
                            27 C trim
start-up time               1 us supply ramp to bias  at most 5 us   3.78 us   4.30 us   3.22 us   transistors (1)
                            and full swing
lock time                   from en                   at most 30 us  25.18 us  25.96 us  24.83 us  transistors (1)
supply current              vdd after lock            at most        69.5 uA                       transistors (1)
                                                      100 uA
model agreement             frequency against code,   at most 3 %    0.69 %    0.42 %    0.41 %    model against
                            11 codes                                                               transistors (1)
trim step                   largest of 31 steps       at most 2 %    1.66 %    1.72 %    1.56 %    transistors (1)
                                                                                                   at the carries,
                                                                                                   model elsewhere
logic bench failures        every case                0              0                             RTL in Icarus
reset test unknown outputs  clk_ref held at 0         0              0                             RTL in Icarus
routing violations          DRC and routing           0              0                             OpenROAD flow
setup slack                 slow and fast, 5 %        at least 0 ns  17.97 ns                      OpenROAD flow
                            derate
hold slack                  slow and fast, 5 %        at least 0 ns  0.10 ns                       OpenROAD flow
                            derate
==========================  ========================  =============  ========  ========  ========  ===============

(1) Whole clock with the ring and squarer extracted and the other cells
schematic. Rows with a figure at tt only are specified at tt.

The specification's two stretch goals gate nothing. Their figures are given
in the following table.

==========================  ========================  =============  ========  ========  ========  ===============
parameter                   condition                 goal           tt        ss_cold   ff_hot    source
==========================  ========================  =============  ========  ========  ========  ===============
supply deviation            worse temperature end     within 2.5 %   2.02 %    1.15 %    2.97 %    transistors (1)
cycle jitter, rms           estimated from .noise at  under 30 ps    36.9 ps   34.4 ps   39.9 ps   estimate from
                            the code picked                                                        .noise (model)
==========================  ========================  =============  ========  ========  ========  ===============

The supply goal is missed at ff_hot and the jitter goal at every corner.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the jitter is an estimate from ``.noise`` at held operating
points of the whole clock (design notes, section 21).

5. Clock output
===============

The trim range at each corner is given in the following table, from the
whole clock on transistors at fixed codes in the model bench (CI run of
section 10). Each code step is about 1.4 % to 1.7 %.

=============  ==========  ==========  =============================
corner         f(0)        f(31)       f(18), reset code before lock
=============  ==========  ==========  =============================
tt             12.12 MHz   19.67 MHz   16.09 MHz
ss_cold        10.26 MHz   16.75 MHz   13.68 MHz
ff_hot         15.27 MHz   23.69 MHz   19.76 MHz
=============  ==========  ==========  =============================

clk_out is not a 50 % clock. A node of the ring rises fast through the
strong PMOS and falls slowly through the current source, and the squarer
and level shifter keep that asymmetry. The share of the period for which
clk_out is high is given in the following table, from the same model bench
runs.

=============  ===============  =====================  ====================================
corner         at code 18       over the codes run     low phase at 16.0 MHz
=============  ===============  =====================  ====================================
tt             72.3 %           70.9 % to 73.5 %       17.3 ns (code 17, 72.3 % high)
ss_cold        66.1 %           65.5 % to 67.0 %       21.5 ns (code 28, 65.6 % high)
ff_hot         79.6 %           77.4 % to 82.4 %       11.4 ns (code 3, 81.8 % high)
=============  ===============  =====================  ====================================

The low phase is taken at the code that calibration picks at each corner,
with the high share interpolated between the codes run. The first circuit
gave 63 % at tt, code 18, and the revised stage gives 72 %; the change was
not traced to one device. The calibration logic uses only the rising edge
of clk_osc. A design that clocks on both edges of clk_out
must time its half-cycle paths against the low phase, which is about
11.4 ns at ff_hot.

The frequency against code, the frequency against supply at the calibrated
code and the frequency against temperature are plotted in
``plot_code.png``, ``plot_supply.png`` and ``plot_temperature.png``.

.. image:: plot_code.png
.. image:: plot_supply.png
.. image:: plot_temperature.png

6. Calibration
==============

A search runs when cal_start rises with en high. en and cal_start may rise
in either order, and a cal_start edge seen while en is low is kept until en
rises. The search then proceeds as follows:

1. The logic waits for 32 clk_osc edges, at most 224 reference cycles
   (7 us), so that the first count sees a settled ring.
2. For each bit from code4 down to code0, the bit is set, the chain settles
   for 8 reference cycles, clk_osc edges are counted over 128 reference
   cycles (4.0 us), and the count is handed back to the clk_ref side
   through a toggle synchroniser. A count above 64 clears the bit.
3. locked rises with the final code. railed rises with it when the code is
   0 or 31, because the ring could then be outside 16.0 MHz.

One bit takes about 146 reference cycles, so a search takes about 23 us
after the warm-up. The lock time from en is 24.8 us to 26.0 us over the
three corners (section 4). The calibration of the tt run is shown in the
following plot (the code during the search, and locked).

.. image:: plot_calibration.png

err rises, without locked, in the following cases:

* the ring gives fewer than 32 edges in a window or saturates the 8-bit
  counter (a dead or runaway ring);
* the ring gives fewer than 32 edges within the 224 reference cycles of
  warm-up, or the count is not handed back within 32 reference cycles;
* the reference is missing. A watchdog on clk_osc, armed from cal_start
  until the search runs and while it runs, raises err after 16 clk_osc
  cycles without a reference beat (one toggle every 8 reference cycles).
  With no reference at power-up, err rises about 4.3 us after en at tt
  (logic bench, ``ref_absent``), and at most about 7.2 us after en at the
  slowest ring.

err and locked hold until the next cal_start edge, or until en or rst_n
falls. A cal_start edge is also the retry after an err. The reference may
be gated off once locked or err is set; a later cal_start with the
reference still off ends with err. The calibrated error over the supply,
temperature and process grid, from the model with the search's own count
rule at 16 window phases, is at most 1.49 % (``doc/model_records.rst``,
generated by ``make model-records``).

7. Power-down and start-up
==========================

With en low every node of the chain and ring is held, no branch carries
current, and the ring rests in one state, so that it restarts the same way
every time. code keeps its value while en is low. The power-down and
start-up figures are given in the following table, from the whole clock on
transistors in the same CI run.

=========================  ========================  =============  ========  ========  ========
parameter                  condition                 limit          tt        ss_cold   ff_hot
=========================  ========================  =============  ========  ========  ========
clk_out edges after en     rising edges              at most 5      3         4         4
vdd current, en low        3 us to 8 us after en     at most 1 uA   0.4 nA    0.3 nA    5.9 nA
                           falls
restart                    en rising to bias and     at most 5 us   2.96 us   3.36 us   2.67 us
                           ring settled
start-up                   1 us supply ramp          at most 5 us   3.78 us   4.30 us   3.22 us
bias resistor voltage      end of start-up           at least       59.4 mV   47.0 mV   70.7 mV
                                                     40 mV
=========================  ========================  =============  ========  ========  ========

The start-up bench judges the bias branch current, not only the ring, so a
bias that stays at zero current fails it; the planted fault that gates the
start-up injection with enb is caught there.

8. Layout
=========

The ring with its squarer, the trim DAC and the mirror are drawn by Magic
Tcl scripts (``layout/``). Each is signed off in its own configuration with
zero DRC errors in the kit's deck, an LVS match and its block row on the
extracted netlist. The areas are reported only and are given in the
following table.

=====================  =====================  ================
cell                   size                   area
=====================  =====================  ================
aldtick_ring           177.8 um x 26.4 um     4694 um^2
aldtick_squarer        11.8 um x 12.2 um      144 um^2
aldtick_trim_dac       32.9 um x 128.5 um     4228 um^2
aldtick_mirror         48.4 um x 149.5 um     7236 um^2
aldtick_cal (routed)   177.0 um x 177.0 um    31343 um^2 (die)
=====================  =====================  ================

The bias and the level shifter are not drawn, and no top level is drawn;
their wires are estimated in ``spice/aldtick.spice``.

.. image:: layout_aldtick_ring.png
.. image:: layout_aldtick_trim_dac.png
.. image:: layout_aldtick_mirror.png

9. Integration notes
====================

* Connect clk_out to clk_osc of aldtick_cal and code[4:0] to code4..code0.
  en of the analog top and of aldtick_cal are the same signal.
* clk_ref must run without gaps during a search. A pause shorter than about
  1 us in a count window is not detected and can give a wrong code without
  err; longer pauses end with err.
* The sequencer runs on clk_osc. After err it retries with a new cal_start
  edge; it cannot rely on dropping en, which stops its own clock.
* Before the first lock the clock runs at the reset code 18, at about
  13.7 MHz to 19.8 MHz over the corners. Sequencer timeouts that run before
  the lock must allow for that range.
* In the SoC's timing, clk_osc is a clock of at most 50 MHz (20 ns), which
  covers the start-up overshoot at code 31. The count hand-back from the
  clk_osc to the clk_ref domain is a max-delay path of one reference
  period without a hold check (``flow/constraint.sdc``).
* The code and enable inputs of the analog top are 1.2 V levels; the bias
  makes its own vdd-level enables.
* clk_out is high for 66 % to 82 % of the period, depending on the corner
  and code (section 5).

10. Sign-off and runs
=====================

Aldtick is signed off by the command ``signoff``: ``signoff run`` on
``signoff/aldtick.toml`` (the clock, kind models) and on one configuration
per drawn block. Only a run whose last line is ``SIGNOFF PASS`` is signed
off. The figures of this datasheet come from ``.ci/run`` on a clean clone of
commit 96aee5e (README, section 4.1), unless a table names another run. The
plots are made by ``make plots`` (``doc/plots.py``) from the bench folders of
that run and from the model; they are generated files.

11. Open items
==============

* The stretch goals are missed. The supply deviation reaches 2.86 % and
  2.97 % at ff_hot (goal 2.5 %), and the jitter estimate is 34.4 ps to
  39.9 ps (goal 30 ps). Both gate nothing.
* A reference pause shorter than about 1 us inside a count window is not
  detected (design review, L1).
* The trim DAC and the mirror are schematic in the clock's runs; their
  extracted ratios are signed off in their own configurations.
* The bias and the level shifter are not drawn, and there is no drawn top
  level.
