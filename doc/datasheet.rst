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
ngspice with the ring and the edges cell extracted from their layouts
(capacitance only), and the bias, trim DAC, mirror, enable cell and level
shifter as schematics with estimated wire loads; signoff labels these "met
on the schematic". The trim DAC and the mirror are also signed off extracted in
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
with its figure at each corner. All figures are from the clean-clone CI
run of commit 74f053e (section 10). Every frequency bench runs at a 0.25 ns step, at which a
fixed-code frequency carries about 0.1 % of numerical error.

==========================  ========================  =============  ========  ========  ========  ===============
parameter                   condition                 limit          tt        ss_cold   ff_hot    source
==========================  ========================  =============  ========  ========  ========  ===============
calibrated error, typical   3.0 V, 27 C, tt           within 3 %     0.13 %                        transistors (1)
calibrated error, corners   calibrated at the corner  within 4 %     0.13 %    0.98 %    1.04 %    transistors (1)
calibrated error, mismatch  8 samples at tt, worst    within 4 %     1.01 %                        transistors (1)
supply deviation, -40 C     2.4 V to 3.6 V, at the    within 5 %     0.74 %    0.38 %    2.00 %    transistors (1)
                            code picked at 3.0 V
supply deviation, 85 C      as above                  within 5 %     1.57 %    0.35 %    2.45 %    transistors (1)
temperature drift           -40 C to 85 C after a     at most 10 %   1.36 %                        transistors (1)
                            27 C trim
start-up time               1 us supply ramp to bias  at most 5 us   2.72 us   3.25 us   2.38 us   transistors (1)
                            and full swing
lock time                   from en                   at most 30 us  26.21 us  27.11 us  25.55 us  transistors (1)
supply current              vdd after lock            at most        84.4 uA                       transistors (1)
                                                      100 uA
model agreement             frequency against code,   at most 3 %    0.67 %    0.35 %    0.40 %    model against
                            11 codes                                                               transistors (1)
trim step                   largest of 31 steps       at most 2 %    1.65 %    1.71 %    1.54 %    transistors (1)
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

(1) Whole clock with the ring and the edges cell extracted and the other
cells schematic. Rows with a figure at tt only are specified at tt.

The specification's two stretch goals gate nothing. Their figures are given
in the following table.

==========================  ========================  =============  ========  ========  ========  ===============
parameter                   condition                 goal           tt        ss_cold   ff_hot    source
==========================  ========================  =============  ========  ========  ========  ===============
supply deviation            worse temperature end     within 2.5 %   1.57 %    0.38 %    2.45 %    transistors (1)
cycle jitter, rms           estimated from .noise at  under 30 ps    35.2 ps   32.7 ps   38.0 ps   estimate from
                            the code picked                                                        .noise (model)
==========================  ========================  =============  ========  ========  ========  ===============

The supply goal is met at every corner and the jitter goal missed at every corner.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the jitter is an estimate from ``.noise`` at held operating
points of the whole clock (design notes, section 21).

The clock's own figures in time, from the same run, are given in the
following table.

==========================  ========================  =============  ========  ========  ========
parameter                   condition                 limit          tt        ss_cold   ff_hot
==========================  ========================  =============  ========  ========  ========
supply step                 3.3 V to 2.4 V and back   within 5 %     2.00 %    2.22 %    2.22 %
                            in 1 us ramps, worst      (aim 2.5 %)
                            period against the
                            settled one at its vdd
shortest period after       1 us supply ramp, over    at least 0.9   0.995     0.998     0.991
power-up                    the reset code's period
shortest period after       en rising, held code      at least 0.9   0.992     0.996     0.983
enable
shortest high or low time   en falling at five        at least 0.9   0.997     0.997     0.993
after en falls              phases, over normal
duty cycle, -40 C           calibrated code, 3.0 V    45 % to 55 %   50.1 %    51.2 %    49.7 %
duty cycle, 85 C            as above                  45 % to 55 %   51.0 %    52.1 %    50.5 %
clk_out beyond its rails    over the supply sweep     at most 0.1 V  19 mV     48 mV     13 mV
==========================  ========================  =============  ========  ========  ========

5. Clock output
===============

The trim range at each corner is given in the following table, from the
whole clock on transistors at fixed codes in the model bench (run of
section 10). Each code step is about 1.4 % to 1.7 %.

=============  ==========  ==========  =============================
corner         f(0)        f(31)       f(18), reset code before lock
=============  ==========  ==========  =============================
tt             12.10 MHz   19.54 MHz   16.02 MHz
ss_cold        10.35 MHz   16.83 MHz   13.80 MHz
ff_hot         15.15 MHz   23.42 MHz   19.56 MHz
=============  ==========  ==========  =============================

clk_out is a square clock. The edge cell takes its rising edge from n1
rising and its falling edge from a replica stage that trips half a period
later, both sharp edges of the ring, and stays within a few tens of
millivolts of its rails through the standard-cell buffer. Its high share at
the code that calibration picks, over the codes of the model bench and the
supply sweep, is given in the following table.

=============  =====================  =====================  ==========================
corner         calibrated code,       over the model         over the supply sweep
               3.0 V, -40 C / 85 C    bench's 11 codes       (2.4 V to 3.6 V)
=============  =====================  =====================  ==========================
tt             50.1 % / 51.0 %        49.9 % to 51.5 %       50.0 % to 52.5 %
ss_cold        51.2 % / 52.1 %        51.0 % to 53.0 %       50.6 % to 53.5 %
ff_hot         49.7 % / 50.5 %        50.5 % to 51.4 %       49.7 % to 51.2 %
=============  =====================  =====================  ==========================

The calibration logic uses only the rising edge of clk_osc; a design that
clocks on both edges of clk_out may take the low phase as half the period
within the spread of this table.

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
after the warm-up. The lock time from en is 25.6 us to 27.1 us over the
three corners (section 4). The calibration of a tt run is shown in the
following plot (the code during the search, and locked); it was drawn on the
state of commit 95ac40b, before the clock path of this release.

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
generated by ``make model-records`` from the fit of commit 475362b, before
the clock path of this release; it was not run again for it).

7. Power-down and start-up
==========================

With en low every node of the chain and ring is held, no branch carries
current, and the ring rests in one state, so that it restarts the same way
every time. code keeps its value while en is low. The enable cell stops the
clock only inside a window just after clk_out falls, so the last high and
low phases are whole and clk_out rests low. The power-down and start-up
figures are given in the following table, from the whole clock on
transistors in the same run.

=========================  ========================  =============  ========  ========  ========
parameter                  condition                 limit          tt        ss_cold   ff_hot
=========================  ========================  =============  ========  ========  ========
clk_out edges after en     rising edges, en falling  at most 5      0         0         0
                           once at 4.5 us
vdd current, en low        2 us to 4.9 us after en   at most 1 uA   0.7 nA    0.6 nA    2.9 nA
                           falls
restart                    en rising to bias and     at most 5 us   1.78 us   2.24 us   1.45 us
                           ring settled
start-up                   1 us supply ramp          at most 5 us   2.72 us   3.25 us   2.38 us
bias resistor voltage      end of start-up           at least       58.9 mV   47.0 mV   69.8 mV
                                                     40 mV
clk_out before the ring    1 us supply ramp          at most 0.1 V  2.51 uV   2.34 uV   7.53 uV
runs
clk_out while disabled     en falling at five        at most 0.1 V  0.07 uV   0.00 uV   4.63 uV
                           phases
=========================  ========================  =============  ========  ========  ========

The power-down bench holds en high from 1 us to 4.5 us, low to 9.5 us and
high again to 14 us, with the code held. At other times of en one rising
edge of clk_out can follow en's fall (section 9). The start-up bench judges
the bias branch current, not only the ring, so a bias that stays at zero
current fails it; the planted fault that gates the start-up injection with
enb is caught there.

8. Layout
=========

The ring, the edges cell, the trim DAC and the mirror are drawn by Magic
Tcl scripts (``layout/``). Each is signed off in its configuration with
zero DRC errors in the kit's deck, an LVS match and its block row on the
extracted netlist. The sizes are the bounding boxes that the layout scripts
print; the areas are reported only and are given in the following table.

=====================  =====================  ================
cell                   size                   area
=====================  =====================  ================
aldtick_ring           177.8 um x 26.4 um     4686 um^2
aldtick_edges          35.9 um x 19.7 um      706 um^2
aldtick_trim_dac       32.9 um x 128.5 um     4234 um^2
aldtick_mirror         48.4 um x 149.5 um     7233 um^2
aldtick_cal (routed)   177.0 um x 177.0 um    31343 um^2 (die)
=====================  =====================  ================

The bias, the enable cell and the level shifter are not drawn, and no top
level is drawn; their wires are estimated in ``spice/aldtick.spice``.

.. image:: layout_aldtick_ring.png
.. image:: layout_aldtick_edges.png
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
* At power-up and at each enable, clk_out stays low (within 7.5 uV of
  vss) until the bias is up and the ring runs, then starts with whole
  periods: no period is shorter than 0.983 of the settled period of
  the code applied (section 4). The ring swings fully 2.38 us to 3.25 us
  after the start of a 1 us supply ramp (start-up row), and the bias and
  ring are settled 1.45 us to 2.24 us after en rises again (restart row).
* Before the first lock the clock runs at the reset code 18, at 13.8 MHz
  to 19.6 MHz over the corners. During the search each trial code holds
  for about 146 reference cycles (4.6 us), and the trial codes move clk_out
  by up
  to about 20 % from 16.0 MHz, within the code range of section 5. There is
  no ready output: locked says when the code is final. Sequencer timeouts
  that run before the lock must allow for that range.
* At disable, the enable cell stops the clock just after clk_out falls:
  the last high and low phases are whole (at least 0.993 of their normal
  length at every corner and phase of en), and clk_out rests low. When en
  falls after the stop window and before the next rising edge, that
  period still runs whole, so one rising edge of clk_out can follow en's
  fall.
* During a supply step of 0.9 V in 1 us (3.3 V to 2.4 V and back) every
  period stays within 2.22 % of the settled period at the same supply
  (section 4). A faster step moves the ring's own trip point while the
  nodes slew: a fall of 0.9 V in 100 ns moved single periods by about 9 %
  at tt in a design run (design notes, section 25).
* In the SoC's timing, clk_osc is a clock of at most 50 MHz (20 ns), which
  covers f(31) at ff_hot with margin. The count hand-back from the clk_osc
  to the clk_ref domain is a max-delay path of one reference period without
  a hold check (``flow/constraint.sdc``).
* The code and enable inputs of the analog top are 1.2 V levels; the enable
  cell makes the vdd-level enables.
* clk_out is high for 49.7 % to 52.1 % of the period over the corners and
  temperature ends at the calibrated code (section 5).

10. Sign-off and runs
=====================

Aldtick is signed off by the command ``signoff``: ``signoff run`` on
``signoff/aldtick.toml`` (the clock, kind models) and on one configuration
per drawn block. Only a run whose last line is ``SIGNOFF PASS`` is signed
off. The figures of this datasheet come from ``signoff run
signoff/aldtick.toml`` in the clean-clone CI run of commit 74f053e
(README, section 4.1), unless a table names another run. The plots are made by ``make plots``
(``doc/plots.py``) from the bench folders of a signoff run of the clock and
from the model; they are generated files, and were last drawn on the state
of commit 95ac40b, before the clock path of this release.

11. Open items
==============

* The jitter stretch goal is missed: the estimate is 32.7 ps to 38.0 ps
  (goal 30 ps). It gates nothing.
* The model records, the model's parameters (which also give the logic
  bench its ring table) and the plots are from the fit and runs before the
  clock path of this release (commits 475362b and 95ac40b).
* The 0.25 ns step leaves about 0.1 % of numerical error in a fixed-code
  frequency, and 0.13 points in the supply step's worst period and 0.30 %
  in the shortest pulse after a disable at tt (design notes, section 24);
  the project's bound for both is 0.1 %.
* A reference pause shorter than about 1 us inside a count window is not
  detected (design review, L1).
* The trim DAC and the mirror are schematic in the clock's runs; their
  extracted ratios are signed off in their own configurations.
* The bias, the enable cell and the level shifter are not drawn, and there
  is no drawn top level.
