=====================================
Aldtick revised stage, chain and trim
=====================================

1. Design
=========

The first circuit met every calibrate, start-up and drift row at the three
locked corners, but its supply deviation reached 7.77 % at ff, its trim range
was about two codes short of the spread, its frequency sigma before trim was
4 % to 7 % and one calibrate run took 17 to 29 CPU minutes. This revision
changes the ring stage, the bias chain and the trim ratio together, because
each of them sets a share of the spread, the mismatch and the supply slope.
The plan was reviewed before it was built (``doc/design_review.rst``,
section 3), and the sizes below are those of the built cells. The measured
figures are in ``doc/design_notes.rst``, sections 7 to 14.

The block diagram, the ports of the top level and the calibration sequence
are unchanged. The cells change as follows.

=====================  ===================================================  ==========================================
cell                   ports                                                change
=====================  ===================================================  ==========================================
aldtick_bias           vdd vss en nbias enhv enb                            nbias is now the output current; the
                                                                            diode moved into the DAC; enhv and enb
                                                                            (vdd levels) leave the cell for power-down
aldtick_trim_dac       vss en nbias code4..code0 itrim                      holds the nbias diode, legs merged per bit
aldtick_mirror         vdd vdd_logic vss en enhv enb itrim code4..code0     output is a current into the ring's diode
                       vbn
aldtick_ring           vdd vss enhv enb vbn n1..n5                          holds the vbn diode, switch below the
                                                                            source, MOS-gate load, power-down devices
=====================  ===================================================  ==========================================

2. Ring stage
=============

The stage stays a direct cascade of five starved inverters. Three changes
were made.

* The pull-up is a strong PMOS (4 um / 0.4 um in place of 1 um / 0.4 um). The
  rise of a node is then short, and the node that follows starts to fall as
  soon as the PMOS that it drives is off.
* The NMOS switch (2 um / 0.45 um) sits between the current source and vss,
  and the source (12 um / 4 um, three fingers) drains the node directly. With
  the switch on top, the source's channel charge was taken from the node at
  every fall, which depends on vdd and grows with the source's gate area.
* The load is the gate of a thick-oxide NMOS (2.65 um x 2.6 um, about 35 fF,
  sized after extraction) in place of a 40.6 fF cap_cmim. Its process spread is about 4 % against
  10 % for cap_cmim, and it is smallest at the slow corner, where it offsets
  part of the deeper trip point. Over the fall (vdd down to about 0.75 V
  below it) it stays in inversion and changes by less than 5 %.

Sources longer than 4 um failed at low supply (design notes, section 7), so
L = 4 um is kept and the matching is taken from the vbn diode, which is long.

3. Supply compensation
======================

The compensation is a ring cell that is flat on its own and a chain whose
current hardly moves with vdd. From an ideal bias current the ring cell moves
by at most 1.2 % over 2.4 V to 3.6 V at every process corner and both
temperature ends, and the chain adds about 2 % from the output conductance of
its PMOS copies (design notes, section 7). No coefficient is tuned against a
particular process.

4. Chain
========

4.1 Structure
-------------

The chain keeps its order: bias, DAC, PMOS copy, complementary bank, output
leg, PMOS copy, vbn diode and the five sources. Every diode sits in the cell
of the devices that copy it, so that the layout can place it among them. The
unit legs of each code bit are one multi-finger device with one switch. The
kit's mismatch scales with the total gate area, so each bit keeps its sigma.
Devices longer than the model's 10 um are stacks of two or three devices in
series whose inner nodes are shared by all fingers of the leg.

4.2 Sizes and operating point
-----------------------------

The operating point at typical, 3.0 V and code 16 is shown in the following
table.

============================  ============================  ==========  =======  ==============
device                        size (W / L, fingers)         current     gm/Id    role
============================  ============================  ==========  =======  ==============
bias MN1 / MN2 (K = 8)        400u/4u x40, 3200u/4u x320    5 uA        21       core pair
bias MP1 / MP2 / MP3          12u/10u x3 each               5 uA        3.5      mirrors
bias resistor                 rppd 2u + rsil 1770u, 1u      5 uA                 96 % rsil
DAC unit                      0.3u/10u, three in series     100 nA      4        diode 48,
                                                                                 base 85
MPD / MPO                     24u/9u x6                     10.5 uA              PMOS copy
bank unit                     0.3u/10u, three in series     100 nA      4        base 85,
                                                                                 116 - code
output leg                    34 bank units                 3.4 uA
MPD2 / MPO2                   24u/10u x6                    3.4 uA
vbn diode                     36u/6.5u x9, three in         3.4 uA               ring cell
                              series
ring source                   12u/4u x3                     5 uA        8        five
============================  ============================  ==========  =======  ==============

The current from vdd is about 68 uA at tt after lock (limit 100 uA), against
37.6 uA in the first circuit. Most of the increase buys settling speed
(section 6).

4.3 Mismatch and carry steps
----------------------------

The budget by device group and the carry-step analysis are in the design
notes, sections 8 and 9. The predicted frequency sigma before trim is about
0.7 % at ss_cold and less elsewhere; rows of the project's own confirm it on
DC benches (``stage_sigma``, 30 seeds at each corner, and ``carry_step``,
8 seeds).

5. Trim span and spread
=======================

The trim current is the ratio (85 + code) / (116 - code). The nominal
frequency steps are 1.4 % to 1.8 % and the span f(31) / f(0) is 1.55 to 1.65.
The bias resistor (96 % rsil) dominates the spread; its temperature
coefficient nearly cancels that of the weak-inversion core, which keeps the
slow and cold and the fast and hot corners as close as the process allows.
The slowest f(31) must be at least 16.25 MHz and the fastest f(1) at most
16.0 MHz over the calibrate corners, the supply bench's six points and the
crossings, which the rows ``trim_reach_*`` and ``supply_trim_reach_*`` hold.

6. Settling and start-up
========================

A code change moves the gates of MPD / MPO, the bank, MPD2 / MPO2 and the
vbn diode with the five sources. The sum of their time constants is about
340 ns, which shifts the following 4 us count by about -0.3 % after the
8 reference cycles of settling, so the logic's settling time is kept. The
static nodes (bias, nbias) are larger and slower, and only matter at
start-up.

The bias starts at the end of the supply ramp. The injector is 0.3 um / 4 um
and the device that ends the injection is a copy of MN1, so the injection
stops once the core carries about a third of its final current. The search
waits for 32 clk_osc edges in place of 16 before its first window, and for
at most 224 reference cycles (7 us) in place of 160, so that the first count
sees a settled ring at every corner.

7. Power-down
=============

With en low every node of the chain and ring is held, and no branch carries
current. The bias gives vdd-level copies of en (enhv, high when enabled) and
of its complement (enb).

=========  ====================================  =============
node       held by                               level, en low
=========  ====================================  =============
pgate      MPoff (enhv low)                      vdd
ngate      MNpd1 (enb high)                      vss
nbias      MNpd2 (enb high)                      vss
itrim      MPH to vdd (enhv low)                 vdd
vx         MXH to vss (enb high)                 vss
pout       MPH2 to vdd (enhv low)                vdd
vbn        MVH to vss (enb high)                 vss
n1         MH1 to vdd (enhv low)                 vdd
n2, n4     MH2, MH4 to vss (enb high)            vss
n3, n5     their own pull-ups (inputs low)       vdd
=========  ====================================  =============

The ring then rests in a state whose only disagreement is at stage 1 (n5 and
n1 both high), so it restarts the same way every time. The deck
``powerdown`` counts the clk_out edges after en falls, takes the mean supply
current with en low from the transient, and times the restart.

8. Simulation time
==================

Fixed-code points of the supply, drift and reach benches start from the
operating point with the ring nodes set by .ic and measure ten periods at
0.5 ns. The calibrate deck feeds the 32 MHz reference through its source
resistor straight into the bridge and drives the code and enable lines
through 1 kohm, and every deck with XSPICE devices keeps trtol at 7. The
CPU time of each bench is listed in the README.

9. The clock in time
====================

The static rows hold at every corner, but the clock that the sequencer sees
in time does not: a supply fall of 0.9 V in 1 us stretches single periods by
up to 37 %, every enable gives up to 3 times the settled frequency for
1.5 us, a disable can cut a pulse to a fifth of its length, and clk_out is
high for 66 % to 82 % of the period. This section is the plan that fixes
them, as built after its review (``doc/design_review.rst``, section 6); it
replaces the enable and power-down scheme of section 7 and the bias's ports
in section 1. Its figures come from design runs at fixed codes (17 at tt, 28
at ss_cold, 3 at ff_hot) on the schematic bias, DAC and mirror and the
extracted ring, at a 0.25 ns step unless stated; the signed-off figures are
in the README.

9.1 Supply steps
----------------

Diagnosis runs that replaced one part at a time with an ideal element gave
the worst period error of a 3.3 V to 2.4 V to 3.3 V step with 1 us ramps at
tt in the following table.

==============================================  ================  ================
part replaced (diagnosis)                       fall, after       rise, after
==============================================  ================  ================
none                                            +23.3 / +36.6 %   -18.0 / -20.1 %
ideal current into nbias (no bias)              +1.6 / +1.0 %     -1.7 / -1.0 %
ideal copy in place of MP3 (core loop kept)     +9.3 / +17.0 %    -8.4 / -9.5 %
ideal copy in place of MPO or MPO2              +25 / +37 %       -19 / -20 %
vbn held by a source (ring alone)               +1.0 / +0.5 %     -0.9 / -0.2 %
==============================================  ================  ================

The whole error is the bias core. MN2's drain junction and gate-drain
overlap (3200 um of width) put about 0.9 pF from pgate to ground, so on a
fall MP1 carries MN2's current less C dV/dt, pgate lags vdd by 0.13 V, and
MP3's copy and, through MP2, the core's own current drop together. The
mirror's gate nodes add nothing measurable. The ring's own floor is the trip
point, which moves with vdd while the node slews at about 0.12 V/ns: 0.75 %
at 0.9 V/us and 7.5 % at 9 V/us.

The fix is a cascode on MN2 (MNc, 20 um / 1 um), whose gate comes from a
diode (MN1c, 10 um / 2 um) stacked on MN1 in MP2's branch, so it costs no
current. pgate then sees only MNc's drain and follows vdd through the PMOS
gates. The cascode also removes MN2's output conductance from the loop, so
the bias current is flat with vdd. With it, every period of the step stays
within 2.3 % of the settled period at the same vdd at the three corners
(2.23 % tt, 2.28 % ss_cold, 2.03 % ff_hot; aim 2.5 %, limit 5 %), and the
static supply deviation falls to 1.01 %, 0.55 % and 2.50 % (from 1.65 %,
1.19 % and 2.99 % on the same decks at 0.5 ns). MN2 carries 1.9 % less
current, because it no longer sees pgate's drain voltage.

Above 3.3 V the ring cell itself speeds up (from an ideal current: -0.47 %
to +0.35 % at tt, +0.77 % to +1.92 % at ff_hot between 3.3 V and 3.6 V), as
the node's rise and its fall to the trip point both shorten, and the chain
adds about 0.8 % in current. The supply sweep gains a point at 3.45 V.

9.2 Start
---------

The start-up injector pulls pgate 0.4 V to 0.56 V past its settled level,
MP3 then pours up to 3.9 times its final current into nbias for about
0.5 us, and the chain carries the overdrive down to vbn, which ends 8 % to
26 % high and discharges through its diode in about 1.5 us. The ring runs
1.3 to 3.1 times fast in that time, after power-up and after each enable.
The core's own current overshoots only 6 % to 36 %.

A small NMOS (MNkh, 0.5 um / 0.45 um) holds nbias at vss while the injector
runs (kick high), so the chain starts from a settled bias at its own pace,
and the injector is stronger (0.5 um / 1 um in place of 0.3 um / 4 um), so
that the core, and with it kick's fall, comes sooner. kick also keeps the
ring's and the mirror's holds engaged until the bias is up (section 9.4); a
capacitor from vdd (MCb, a 10 um by 10 um thick-oxide PMOS gate, through a
10 kohm rppd, Rcb) makes kick follow a fast supply ramp, and a
PMOS (MPkoff) raises it as soon as the bias is disabled. No period after
enable or power-up was then shorter than 0.99 of the settled period, and
the ring was settled 2.3 us to 3.4 us after the start of a 1 us ramp at the
corners and crossings. No hold on clk_out is needed, so there is no ready
output. A weaker injector alone also removed the overshoot but took 5.6 us
at tt.

9.3 Clock output
----------------

A node of the ring rises sharply and falls as a ramp, and the next stage
switches when it has fallen to the trip depth, so the rising edges of n1,
n3, n5, n2 and n4 are sharp and lie T/5 apart. A threshold on one falling
ramp cannot give half the period at every corner, because its crossing
moves with the trip depth and the rise share. The clock is instead made of
two sharp events half a period apart: n1 rising (time 0) and the rise of r2
(about 0.5 T). r1 is a stage that reads n5 (rising at 0.4 T) with 2/3 of the
stage current and a small gate load (1 um / 0.5 um), so it falls to the trip
depth in about half a stage's fall time, and r2, a stage at 2/3 of the
current with no gate load, rises when r1 trips it and falls soon after r1
rises again. The clock is

    clk = n1 AND NOT (r2 AND n3),

built in the vdd domain from small readers (a 0.5 um PMOS against a
current-limited NMOS, so their trip is a fixed step below vdd) and two NOR
gates. The term r2 AND n3 masks n1's slow fall (n3 is high from 0.2 T to
0.8 T) and r2's slow fall (r2 falls from about T, and n3 is low from 0.8 T to
1.2 T). Both timing edges pass one reader and one NOR gate, so their delays
cancel. A thick-oxide inverter pair on vdd_logic shifts clk down, as the
present level shifter does, and an sg13g2_buf_1 drives clk_out, so it stays
within 0.1 V of its rails. Every ring node carries the same input load:
readers on n1, n2 and n3, a dummy on n4 and r1 on n5.

The design runs of the prototype gave a duty of 50.4 % at tt, 52.5 % at
ss_cold, 50.4 % at ff_hot, 49.9 % at tt and -40 C and 50.8 % at tt and 85 C
(aim 48 % to 52 %, limit 45 % to 55 %), and clk_out within -0.034 V and
+0.023 V of its rails. Its tightest masking margin was r2 reading low only
2.4 ns before n3 reads high at ff_hot, and on the drawn cell a first start
with vbn still rising let a 0.8 ns glitch through the mask; r2's source was
then doubled and r1's gate load shrunk, which gave margins of 5.9, 5.9 and
4.0 ns and a duty of 50.8 %, 53.0 % and 50.7 % at tt, ss_cold and ff_hot on
the extracted cell. The path adds about 6 uA at tt. Flip-flops
of sg13g2_stdcell were tried first (two events, a toggle and a copy
flip-flop and an XOR); at the benches' step and tolerances they stopped with
'timestep too small' or toggled on the wrong edge, and only reltol 1e-4,
at 4.6 times the CPU time, ran them. The path therefore holds no state.

9.4 Stop
--------

The power-down starts only inside the window W = r2 AND n3 AND NOT n2
(0.5 T to 0.6 T, right after clk falls). A new cell, aldtick_enable, shifts
en up to vdd levels and holds en_core in a latch of two thick-oxide NAND
gates: en_core is set while en is high and reset only while en is low and W
is high. In the rest state W stays high, so a restart is immediate. enhv
(en_core AND NOT kick) and enb switch in about 0.3 ns and force the ring's
holds within about 10 ns, before n3 can fall below its reader's threshold.
en_core feeds the bias, DAC and mirror 'en' ports at vdd level. The bias
loses its own slow enable shift; its ports are vdd, vss, en, nbias and kick,
its injector switch takes en_core and a local inverter makes its enb. In the rest state n1, n3, n5 and r2 are high (r2 held by a
PMOS from enhv), so clk and clk_out rest low. The design runs at 15 corner
and phase pairs (en falling 0, 1/5, 2/5, 3/5 and 4/5 of a period after a
clk_out rising edge) gave every high and low time after en falls at least
0.996 of its normal value, and clk_out at 0 V while disabled.

9.5 Trim range
--------------

The new loads slow the ring and the cascode lowers the bias current by
1.9 %; on the drawn edges cell f(31) at ss_cold fell to 16.13 MHz, below the
16.25 MHz that the search needs. The bias resistor's rsil is shortened from
1770 um to 1600 um to centre the range again, which moves every code
together; f(31) at ss_cold and f(1) at ff_hot then sit about 3.7 % inside
their bars of 16.25 MHz and 16.0 MHz.

9.6 Benches, rows and measurement
---------------------------------

Every bench that measures a frequency runs at a time step of at most
0.25 ns, at which halving the step and tightening reltol tenfold moved each
figure at tt by less than 0.1 % (a fixed-code point by 0.097 %, the model's
ring decks by 0.087 %, the calibrate deck by 0.094 % with the same code).
The calibrate deck measures its 20 cycles 3 us after lock, when a last
rejected trial has settled. The carry row takes the step magnitude and
fails a falling step. The rows of the project's own that this work adds are
listed in the following table, each at tt, ss_cold and ff_hot.

==================  ===========================================  ==================  ===================
row                 figure                                       limit               bench
==================  ===========================================  ==================  ===================
supply_step         worst period against the settled period at   at most 5 %         supply_step
                    the same vdd, 3.3 V to 2.4 V and back in
                    1 us, 10 us between, 5 us after
start_overspeed     shortest period at power-up (en high during  at least 0.9        startup
                    a 1 us ramp), over the settled period
restart_overspeed   shortest period after en rises again, over   at least 0.9        powerdown
                    the settled period
start_quiet         clk_out at power-up before n1 first swings   at most 0.1 V       startup
stop_runt           shortest high or low time after en falls at  at least 0.9        sequence
                    five phases, over its normal value
stop_rest           clk_out while disabled, from vss             at most 0.1 V       sequence
duty_cycle          clk_out high share at the trimmed code,      45 % to 55 %        supply
                    3.0 V, -40 C and 85 C
clk_levels          clk_out beyond either rail                   at most 0.1 V       supply
==================  ===========================================  ==================  ===================

The supply_step bench trims at the corner, measures the settled period at
2.4, 2.7, 3.0 and 3.3 V, and runs the step from the operating point at 3.3 V.
The sequence bench runs five stops from the operating point at the reset
code. The startup and powerdown decks, which already run a power-up and a
restart at the reset code, give the start rows.

9.7 Layout and simulation time
------------------------------

The squarer's layout is replaced by one of aldtick_edges' vdd-domain part
(readers, dummy, replica stages and gates), drawn by a Magic Tcl script
with the ring's stage procedures, since the ring's own block bench loads its
nodes with it. The down-shift stays in aldtick_level_shifter, which gains
the standard-cell buffer. aldtick_enable and the bias are not drawn yet.

The new path adds 62 devices to about 190, and one fixed-code point took
26.8 CPU s in place of 16.7 s at tt and 2.08 times as long at ss_cold. Two
levers pay for it. The clock's benches simulate the ring from Magic's
extraction with its parallel fingers merged and its dummies left out
(``make extracted``: 76 devices become 27, and a fixed-code point took
12.6 s in place of 16.7 s with the frequency 0.012 % apart). A fixed-code
point stops once its two skipped and ten measured cycles have passed, in
place of a fixed 1.6 us. The CPU time of each bench is listed in the
README.
