======================
Aldtick design notes
======================

1. Ring stage topology
======================

Two stages were compared with the same pull-up, switch, 12 um / 2 um source
and 37.5 fF cap_cmim load, fed from an ideal 1 uA reference so that only the
stage differs. The direct stage is read by the next starved inverter. The
buffered stage is read by a current-limited inverter, followed by a plain
inverter. Both benches are in ``bench/design`` and run with
``make topology`` (typical process).

The level at which the reader of a starved node switches is shown in the
following table (``trip_point.sp``).

======  ==============  ================
vdd     direct stage    buffered reader
======  ==============  ================
2.4 V   1.453 V         1.080 V
3.0 V   2.049 V         1.315 V
3.6 V   2.647 V         1.559 V
======  ==============  ================

The direct stage switches about 0.95 V below vdd, because its PMOS is far
stronger than the starved pull-down. The falling node therefore only has to
discharge a nearly constant 0.95 V, and its fall delay hardly depends on the
supply. The buffered reader switches near 0.44 vdd, so its fall delay grows
with vdd.

The single-ring frequency against supply is shown in the following table
(``ring_supply.sp``, MHz).

=====  ========  ========  ========  ========  ========  ========
vdd    direct    direct    direct    buffered  buffered  buffered
       -40 C     27 C      85 C      -40 C     27 C      85 C
=====  ========  ========  ========  ========  ========  ========
2.4 V  20.349    20.269    20.241    19.847    19.656    19.425
2.7 V  19.752    19.592    19.500    18.022    17.962    17.835
3.0 V  19.460    19.205    19.037    16.467    16.482    16.421
3.3 V  19.215    18.899    18.679    15.171    15.220    15.196
3.6 V  19.048    18.691    18.448    14.096    14.152    14.146
=====  ========  ========  ========  ========  ========  ========

From a constant current the direct ring moves +5.5 % / -2.7 % about its 3.0 V
value at 27 C, and the buffered ring +19.3 % / -14.1 %. The direct cascade was
kept. It is also the smaller stage and draws no current in a reader.

2. Supply coefficient of the stage current
==========================================

The direct ring from a constant current runs faster at low supply, so a stage
current that rises slightly with vdd flattens it. The mirror chain gives such
a rise by itself, through the output conductance of its devices. Measured on
the whole trim chain with an ideal bias, the vbn current rose 6.7 % from
3.0 V to 3.6 V (a supply exponent of about 0.36) with 2 um PMOS mirrors.

The first chain used 1 um ring sources and 2 um PMOS mirrors. Its frequency
at code 15 moved -5.2 % / +7.9 % over 2.4 V to 3.6 V. A 2 MOhm rhigh branch
from vdd into the bank was meant to add the deliberate coefficient, but its
length was entered in metres, so it carried no current and the slope was the
chain's own. Lengthening the PMOS mirrors to 8 um changed it little
(-5.0 % / +7.6 %). The cause was the 1 um ring source, whose channel-length
modulation adds a coefficient as the middle node follows vdd. With 2 um ring
sources and a 1 um pull-up in place of 2 um the chain moved -0.3 % / +1.9 %
(typical, 27 C, exploration runs on a hand netlist of the chain with an
ideal bias). The branch was left out, since the chain already carries
slightly more coefficient than the ring needs. The figures at every corner and both temperature ends come from
the supply bench.

3. Trim ratio
=============

A linear DAC only reaches a span of about 1.5 in frequency with steps under
2 %. The trim current is instead the ratio (65 + code) / (96 - code): the DAC
adds code units to the PMOS mirror's input, and the mirror's NMOS bank loses
the same number of units, switched by the inverted code. Every step is then
about the same fraction. Measured at typical, 27 C and 3.0 V on the
exploration netlist, f(0) was 15.64 MHz and f(23) 23.54 MHz at the first ring
size, with steps of 1.8 % at 7/8, 15/16 and 23/24.

A first version built the code legs as single wide devices and the base as
narrow units. Its frequency fell from code 15 to code 16, because a wide
device and a group of narrow ones of the same total width do not carry the
same current. The legs are now repeated units and the base legs are
multi-finger devices of the same unit width, after which every step was
positive.

4. Bias temperature coefficient and trim span
=============================================

The bias current goes as n Vt ln(8) / R, with R a series rppd and rsil
resistor whose mix sets the temperature coefficient. The runs below were made
with ``signoff sim`` on the schematic netlists.

The first mix had about +1500 ppm/K. After a trim at 27 C the drift bench at
typical gave 15.137 MHz at -40 C, 15.814 MHz at 27 C and 16.471 MHz at 85 C, a
drift of 4.28 %. The calibrate bench then locked at code 14 (16.146 MHz) at
typical and at code 30 (15.992 MHz) at ss_cold, but railed at code 0 at
ff_hot with 17.681 MHz, an error of 10.5 %. The cause is the span. The fall
delay goes as R C over the bias current, so the bcs resistor and capacitor
corners and the hot bias current all push ff_hot fast, and a positive
temperature coefficient adds to the spread at both locked corners.

The mix was moved to about 0 ppm/K (rppd 36 um, rsil 4200 um). The drift
bench at typical then gave 16.752 MHz at -40 C, 15.982 MHz at 27 C and
15.702 MHz at 85 C, a drift of 4.82 %, so the ring alone runs faster when
cold and a mix near +750 ppm/K would centre the drift. The supply bench trims
at each corner and temperature end. It found code 11 and 15 at typical
(-40 C and 85 C), 25 and 28 at ss, and railed at code 0 at ff at both ends,
with 17.44 MHz (-40 C) and 16.24 MHz (85 C) at code 1. The spread from ff at
-40 C to ss at 85 C needs about 33 codes, more than the 31 that steps under 2 %
can give. The zero coefficient was kept because it narrows the spread at the
locked corners (ss at -40 C, ff at 85 C), and the ring load was raised from
37.5 fF to 40.6 fF to move typical towards the middle of the range.

The remaining spread comes from the resistor (rsil 6.02 to 7.98 ohm/sq), the
MIM capacitor (plus or minus 10 %) and the PMOS threshold, which sets the
0.95 V that a node must fall before the next stage switches. Closing the
corners needs a smaller spread, not a larger span, since the step limit fixes
the span at about 1.02 to the power 31.

5. Corner and mismatch results at the first full run
=====================================================

The full ``signoff run`` on commit 3963d62 met every calibrate row. The
calibrated codes were 18 at tt, 30 at ss_cold and 1 at ff_hot, so the range
fits the locked corners with one code to spare at each end. The eight
mismatch samples at tt locked at codes 13 to 22, a spread of about 9 % in
frequency from mismatch alone, which would rail the slow corner if it came on
top of it. Sample 5 locked 1.97 % low at code 15, so its step from 15 to 16
was at least that large. Both point at the trim DAC and bias units, whose
current density is low, and belong to the corner and mismatch work together
with the trim_step row.

The supply deviation missed its 5 % limit at ff: 7.77 % at -40 C with the
search railed at code 0, and 5.08 % at 85 C. At ff the frequency rises with
the supply (15.27 MHz at 2.4 V to 17.27 MHz at 3.6 V at -40 C), so the stage
current carries more supply coefficient than the faster ring needs there.

6. Simulation time
==================

The first calibrate deck stepped at 0.2 ns with reltol 1e-4 and ran to a fixed
32.5 us. One run at typical took about 32 CPU minutes, with 29,500 accepted
time points for the first 3 us. The deck now steps at 1 ns with the default
tolerance, uses gear integration, and stops 1.5 us after lock. On the first
3 us this cut the CPU time from 184 s to 85 s with the machine loaded.

7. Revised stage and supply compensation
========================================

The revised stage, chain and trim are described in ``doc/architecture.rst``;
this section and the following ones record how they were reached and what
failed on the way. The supply behaviour of the parts was measured with
``make supply-terms`` (typical resistors and capacitors at tt, wcs at ss,
bcs at ff) and is shown in the following table, relative to 3.0 V.

==========  ==================  ==================  ==================
point       ring cell from an   chain current into  whole clock,
            ideal 4.8 uA        the ring's diode    code 16
==========  ==================  ==================  ==================
tt, -40 C   +0.57 / -0.52 %     -2.17 / +1.97 %     -0.72 / +1.51 %
tt, 85 C    -0.48 / +0.13 %     -1.63 / +1.47 %     -0.51 / +2.36 %
ss, -40 C   -0.04 / -0.38 %     -2.20 / +1.97 %     -0.86 / +1.10 %
ss, 85 C    -1.01 / -0.04 %     -1.64 / +1.46 %     -0.83 / +1.64 %
ff, -40 C   +0.95 / +0.32 %     -2.16 / +1.97 %     -0.45 / +2.33 %
ff, 85 C    +0.39 / +1.21 %     -1.63 / +1.47 %     -0.33 / +2.77 %
==========  ==================  ==================  ==================

The figures are for 2.4 V and 3.6 V; the run was made with the ring's wire
estimate of 6 fF. The ring cell is flat on its own within 1.2 % at every
point, so the compensation does not depend on a coefficient that must follow
the pull-up. Three things make it flat. The pull-up PMOS is strong (4 um /
0.4 um), so a node rises fast and the next stage starts its fall as soon as
its pull-up is off; the fall to the trip point (0.74 V below vdd at tt, from
the stage bench) does not depend on vdd. The switch sits between the source
and vss, so the source's channel charge no longer flows out of the node when
the switch closes. The source's own output conductance (L = 4 um) adds the
small positive coefficient that the rest of the stage needs. What the chain
adds, about 2 % from 3.0 V to 3.6 V, comes from the output conductance of
its PMOS copies.

Candidates that were tried and dropped:

* The first circuit's coefficient from the chain's output conductance
  over-compensated wherever the PMOS was fast (7.77 % at ff, -40 C).
* A longer source (8 um) for matching. With the switch above it, its
  channel charge gave 20 % more frequency at 2.4 V at ss; with the switch
  below, its drain junction on the node gave 7 % to 9 % less. The source
  stays at 4 um.
* A weaker pull-up (1 um) makes the rise share, and with it the supply
  slope, depend on the PMOS corner: from an ideal current the ring moved
  +5.5 % / -2.8 % at tt.

8. Mismatch budget
==================

Each mirror relation adds gm/Id times its threshold difference, with the
kit's sigma of delvto of 7 mV um (sg13_hv_nmos) and 4.5 mV um (sg13_hv_pmos)
over the square root of the gate area. The stage current's sigma/mean from
groups of devices, the other devices' mismatch switched off with mm_ok = 0,
at code 16 and ss_cold (100 seeds, ring nodes held 0.3 V below vdd), is
shown in the following table. The resistors alone give 0.08 % and are in
each group.

==================================  ===========
group                               ss_cold
==================================  ===========
bias MN1 / MN2                      0.40 %
bias MP1 / MP2 / MP3                0.38 %
nbias diode / DAC units             0.21 %
both PMOS copies                    0.36 %
bank / output leg                   0.25 %
vbn diode / sources                 0.41 %
sources among themselves            0.43 %
==================================  ===========

The bias core pair was then doubled (MN1 400 um / 4 um), which takes its
share to about 0.28 %. The frequency follows the stage current with an
exponent of 0.78, measured on the ring from an ideal current between 2.4 uA
and 5.4 uA, so the predicted frequency sigma before trim is about 0.7 % at
ss_cold and less at the other corners.

Two shares cannot be bought with area alone. For a device of given length
and current, gm/Id times the threshold sigma goes as 1 / (L sqrt(I)), so the
ring sources (L = 4 um, held there by the supply behaviour of section 7) and
the vbn diode are set by their current. The bias PMOS are not stacked: a
stack halved their share but slowed the pgate node so much that the search
timed out before the ring started at ss_cold (section 13).

The row ``stage_sigma`` confirms the budget on the DC bench ``stage`` with
30 seeds at each corner. On the schematic run of commit 56b7a43 it gave
0.61 % at tt, 0.75 % at ss_cold and 0.51 % at ff_hot. The estimate from 30 seeds varies: on
the design before the doubled core pair, seeds 1 to 30 gave 1.46 % in stage
current where seeds 31 to 60 gave 0.99 % and all 100 seeds 1.11 %.

9. Carry steps
==============

At a major carry, 2^k - 1 units are swapped for 2^k in the DAC and in the
bank, so the step's sigma is sqrt(31) sigma_u / sqrt(2) of the step at 15/16.
The 0.3 um / 30 um unit at about 100 nA has a current sigma of about 0.9 %,
three sigma of the step is then about 0.2 % of frequency, and the nominal
steps are at most 1.77 % (ss_cold, code 0 to 1). The row ``carry_step``
(bench ``carry``, 8 seeds at tt) gave 1.44 % to 1.60 % on the schematic.

10. Trim span and spread
========================

The shares of the spread at code 16 and 3.0 V, relative to typical, were
measured on the revised chain with the resistor mix of the first circuit
(76 % rsil) and are shown in the following table.

==============================  ===========================
share                           frequency
==============================  ===========================
bias resistor, wcs / bcs        -10.5 % / +13.6 %
MOS, ss / ff, 27 C              -2.9 % / +3.6 %
temperature, -40 C / 85 C       -1.7 % / +2.8 %
==============================  ===========================

The MOS share is small because the gate load is thinnest at ss, where the
trip point is deepest. With that mix the bias current rose with
temperature, which made ss_cold slower and ff_hot faster, the two ends of
the range. The resistor was changed to 96 % rsil, whose coefficient nearly
cancels the thermal voltage of the weak-inversion core. The fastest f(0)
and slowest f(31) over the calibrate corners, the supply bench's six points
and the crossings then moved from 1.527 to 1.444 apart, and the drift at
typical fell to +2.0 % / +0.6 %.

On the schematic run of commit 56b7a43 the slowest f(31) was 16.88 MHz at
ss_cold (rows ``trim_reach_slow`` and ``supply_trim_reach_slow``; 3.8 %
above the 16.25 MHz that the search needs, against the 3 % aim) and the
fastest f(1) 15.54 MHz at ff_hot (``trim_reach_fast``; 2.9 % below
16.0 MHz, against the 3 % aim). No search railed.

11. Power-down
==============

With en low, the bias parks pgate at vdd and passes vdd-level enables to
the mirror and the ring, which hold every node (architecture, section 7).
On the schematic run of commit 56b7a43 clk_out gave 3 rising edges after en
fell at every corner, the mean current with en low was 0.4 nA at tt and
6 nA at ff_hot, and the bias and ring were settled again 2.6 us to 3.3 us
after en rose.

12. Start-up
============

The startup bench judges the bias branch (vres) in a band of 5 % on both
sides and the ring period in a band of 2 %, with the squarer's full swing.
The first circuit's bias overshot to three times its final current, and
its one-sided test passed at 1.14 us where the two-sided band gave 1.87 us.

The revised injector is 0.3 um / 4 um, and the device that ends the
injection is a copy of MN1, so the injection stops once the core carries
about a third of its final current. With en raised after the ramp, the
branch current peaked 17 % (ss_cold), 24 % (tt) and 28 % (ff_hot) above its
final value (exploration runs before the core pair was doubled). The search
waits for 32 clk_osc edges, about 2 us, and its first count window opens
after the ring period has settled. The startup row gave 3.29 us to 4.25 us
(ss_cold) against 5 us on the schematic run of commit 56b7a43.

13. Failures met during the revision
====================================

* Long bank and DAC units (0.5 um / 40 um) and large mirror diodes made the
  chain settle after a code change with a time constant sum of about 1 us,
  which shifted the next 4 us count by several percent. The trim path was
  resized for a time constant sum of about 340 ns (0.3 um / 30 um units at
  100 nA), which leaves a count error of about 0.3 % after the 8 settling
  cycles.
* The first large bias (PMOS 20 um / 40 um, core pair L = 20 um) settled in
  tens of microseconds, and operating points with .ic found different bias
  states. The bias core now runs at 5 uA with L of 4 um to 10 um.
* With the ring sources' current fixed, the start-up leaker (three 10 um
  PMOS in series) beat a device one finger of MN1 wide at -40 C and 3.6 V,
  so the injector stayed on and the clock ran 32 % fast at the top of the
  supply. The device that ends the injection is now a full copy of MN1.
* Stacked bias PMOS (two 10 um devices in series) slowed the pgate node to
  about 0.44 us; at ss_cold the ring started 2.6 us after en and the search
  ended with err at the end of its start-up wait. The PMOS are single
  devices again, the injector was strengthened, and the logic waits up to
  7 us (224 reference cycles) for the 32 edges.
* Devices beyond the model's range (L above 10 um, fingers above 10 um)
  were found by the plan's review and replaced by series stacks.
* The calibrate deck with a digital reference clock (d_osc) gave "time
  reversal" errors from the Icarus shim whenever the analog step was cut
  back after a code change. The reference is an analog pulse through 50 ohm
  into the bridge.
* A fixed-code point at ff failed when its node did not reach 20 % of vdd;
  the transition levels are taken from the node's own swing.
* The powerdown deck at ff_hot stopped with "timestep too small" during a
  squarer edge. The voltage and current tolerances were relaxed to 10 uV
  and 10 pA (``[spice]`` options), after which it ran through.

14. Simulation time
===================

ngspice reduces trtol from 7 to 1 for the whole circuit as soon as any
XSPICE device is present, which more than doubled the time points of the
decks with the logic or with bridges (startup: 21,155 rows against 9,354).
``set xtrtol=7`` keeps the analog default. The reference through a buffer
and a bridge cost half the calibrate run; it now enters the bridge through
its source resistor. Static code and enable lines are driven through 1 kohm
in place of standard cells. Merging each bit's unit legs into one
multi-finger device halved the device count.

One calibrate run at tt took about 280 CPU seconds on an idle machine for
29 us (60,146 time points, 4 Newton iterations each); 25 % more could be
saved with reltol 2e-3, but the final frequency then moved by 0.7 %, so the
default tolerance was kept.

``stop when v(locked) > 0.5`` prints "Too many iterations without
convergence" in some runs (4 of 11 on the schematic run of commit
56b7a43). It is printed when the stop condition interrupts the transient;
``resume`` continues from the last accepted point, and the lock time and
final code of those runs agree with the others.

15. Layout and extraction
=========================

The ring, its squarer, the trim DAC and the mirror are drawn by one Magic Tcl
script each (``layout/``, ``make layout``), with the kit's device generators.
Each drawn block is signed off on its own (``signoff/aldtick_ring.toml``,
``aldtick_trim_dac.toml``, ``aldtick_mirror.toml``): DRC, LVS, extraction
(capacitance only) and one block row simulated on the extracted netlist at
tt, ss_cold and ff_hot. The CI run on a clean clone of commit eab2acd
(README, section 4.1) gave the following figures.

================  ================  ==========  ============================  ===========================
block             size              wiring      block row                     tt / ss_cold / ff_hot
================  ================  ==========  ============================  ===========================
ring              177.8 x 26.4 um   258 fF      supply deviation, ideal bias  1.15 / 0.75 / 1.82 %
squarer           11.8 x 12.2 um    11 fF       (in the ring's bench)
trim DAC          32.9 x 128.5 um   775 fF      ratio error, codes 0/16/31    0.52 / 0.04 / 0.85 %
mirror            48.4 x 149.5 um   944 fF      ratio error, codes 0/16/31    0.99 / 0.31 / 1.56 %
================  ================  ==========  ============================  ===========================

The ring's five stages are identical. They sit in the order 1 5 2 4 3, so
that no ring connection spans more than two stage pitches, and the ring
tracks are stacked 4 2 1 3 5 at a 2 um pitch, so that the longest parallel
runs are not neighbours: each node carries 9.6 fF to 10.1 fF of wiring and
no two ring nodes couple by more than 1.2 fF. The hold devices on n1, n2 and
n4 are the one difference between stages. The vbn diode is split into two
halves on either side of the sources. The DAC and the bank place their units
in one common-centroid array with two dummies at each end; the inner nodes of
each stacked leg are joined per leg, as in the schematic. The mirror's PMOS
copies are one 14-finger column each, with a dummy at each end. The
project's LU.b and wide-metal script (``make layout-rules``) finds no
violation in any of the four cells.

The squarer is drawn because the ring's block bench loads n5 with its next
stage, and signoff fails a drawn block's row whose bench holds a cell with
no layout. The DAC's bench loads itrim with a copy of the mirror's diode
PMOS from vdd, so that itrim follows the corner's supply.

The clock's benches (``signoff/aldtick.toml``) take the extracted ring and
squarer. The DAC and the mirror stay schematic there: their extracted
netlists hold every unit as its own device (668 and 653 device lines
against 28 and 45), and ``signoff sim ... reach --corner tt`` with both
extracted had not finished after its 3-minute bound, where the schematic
run took 35 s. Their extracted wiring lies mainly on nbias and vx (about
420 fF each), which adds about 6 % to the gate load on those nodes and slows
only the settling after a code change. The nets between cells have no drawn
top level and carry estimates in ``spice/aldtick.spice``: 10 fF on nbias,
itrim, vbn, enhv and enb, 2 fF on n5 and on the squarer's output.

Extraction slowed the ring by about 9 % against the schematic without wire
estimates (``signoff sim ... reach --corner tt``: f(0) 13.620 MHz on the
schematic, 12.393 MHz with the ring extracted). The gate load was re-sized
to centre the trim range, with the ``reach`` bench (codes 0, 1 and 31 at
fixed code), run with ``signoff sim`` at each corner on the working states
that led to commit 45a2d6b; the "ring only" lines used a scratch
configuration in which only the ring was extracted:

=====================================  ==================  ==================  ===========
ring gate load, extracted parts        f(31), ss_cold      f(1), ff_hot        tt, f(0)
=====================================  ==================  ==================  ===========
2.6 x 2.6 um, ring only                17.107 MHz          15.865 MHz          12.393 MHz
2.7 x 2.7 um, ring only                16.468 MHz          15.185 MHz          11.874 MHz
2.7 x 2.6 um, ring only                16.797 MHz          15.520 MHz          12.131 MHz
2.7 x 2.6 um, ring, squarer, wires     16.595 MHz          15.337 MHz          11.991 MHz
2.65 x 2.6 um, ring, squarer, wires    16.745 MHz          15.501 MHz          12.117 MHz
=====================================  ==================  ==================  ===========

The last line is kept: f(31) at ss_cold is 3.0 % above the 16.25 MHz that
the search needs and f(1) at ff_hot is 3.1 % below 16.0 MHz, so both ends
meet the 3 % spare of the plan.

Failures met while drawing:

* The kit's guard-ring generator draws 0.3 um of tie diffusion, around which
  Magic grows the thick-oxide layer to 0.84 um where no device is near,
  against the 0.86 um of TGO.f. The tie diffusion is drawn 0.4 um wide and
  the n-well 0.05 um wider, which also keeps NW.e1.
* Magic exits with 0 when its script stops on a Tcl error, so a stale GDS
  could pass. ``make layout`` deletes the GDS first and fails when none is
  written.
* Small via landing pads broke the minimum metal area (M2.d, M3.d); the pads
  of via stacks are 0.38 um square.
* A source strip of the hold PMOS ran through its gate contact and shorted
  vdd to enhv, which LVS reported as two shorted ports.

16. Pull of the simulated ring by the reference
===============================================

Four of the eleven calibrate runs of ``signoff run`` on 45a2d6b ended at
16.0000 MHz, or within 0.006 %, where the code step is 1.8 %. The ring
point of the ff_hot run (code 3, extracted ring) was run on its own with
the calibrate deck's tolerances, 20 periods from 6.0 us and from 7.5 us:

=========================================================  ===================
reference in the deck (connected to nothing but a load)    frequency
=========================================================  ===================
none                                                       15.944 / 16.026 MHz
pulse, 0.3 ns edges                                        16.000 / 16.000 MHz
tanh-shaped edges, no breakpoints                          15.999 / 16.002 MHz
sine                                                       16.024 / 16.025 MHz
none, or sine, at 0.1 ns step and reltol 1e-4              15.975 / 15.974 MHz
=========================================================  ===================

The ring is not coupled to the reference, so the pull is numerical: the
pulse's breakpoints fix the time grid to the reference, and the truncation
error of each period locks the ring to half the reference frequency. Sharp
edges without breakpoints, which also gather time points, gave 15.999 MHz
and 16.002 MHz, so they appear to pull as well. The calibrate deck now
drives the reference as a sine through its 50 ohm source. With it, the
calibrate runs of 4ce99ad gave 15.93 MHz to 16.16 MHz at tt and its eight
samples (errors 0.01 % to 1.01 %, none at 16.000 MHz), 16.046 MHz at
ss_cold and 16.024 MHz at ff_hot (code 3, as the lone run with a sine). At the deck's
tolerances a frequency figure still carries about 0.3 % of numerical error
(16.024 MHz against 15.975 MHz above); tightening the tolerances for the
measurement window after lock had no effect, and the whole run at 0.1 ns and
reltol 1e-4 costs about ten times the CPU time.

17. Range crossings and mismatch cross-check
============================================

``make crossings`` (22 minutes of wall time, 36 CPU minutes, on the state of
commit 4ce99ad with the extracted ring and squarer) ran the startup,
powerdown, stage and reach benches at five crossings of the range, and the
reach bench with 8 mismatch samples at ss_cold and ff_hot. Its output is
kept in ``build/design/crossings.txt``; the figures are shown in the
following table.

=============  ==========  ===========  ==========  ===========  ==========  ===========
crossing       startup     powerdown    restart     f(0)         f(1)        f(31)
                           edges
=============  ==========  ===========  ==========  ===========  ==========  ===========
ff, 85 C,      4.17 us     3            2.25 us     14.786 MHz   15.019 MHz  23.124 MHz
2.4 V, bcs
tt, 27 C,      4.26 us     3            3.14 us     10.882 MHz   11.059 MHz  17.593 MHz
2.4 V, wcs
tt, 27 C,      3.37 us     3            2.53 us     14.036 MHz   14.255 MHz  22.301 MHz
3.6 V, bcs
ss, 85 C,      4.22 us     4            3.36 us     10.582 MHz   10.754 MHz  17.121 MHz
3.0 V, wcs
ff, -40 C,     3.15 us     4            2.30 us     14.352 MHz   14.582 MHz  23.322 MHz
3.0 V, bcs
=============  ==========  ===========  ==========  ===========  ==========  ===========

Every crossing starts within 5 us, stops within 5 edges and restarts within
5 us, and has f(31) at least 16.25 MHz and f(1) at most 16.0 MHz, so no
search rails there. The fastest f(1) of all points is 15.50 MHz (ff_hot)
and the slowest f(31) 16.75 MHz (ss_cold).

The 8 mismatch samples gave the following spread.

=========  ============================  ============================  ============================
corner     f(0)                          f(1)                          f(31)
=========  ============================  ============================  ============================
ss_cold    9.954 to 10.403 MHz, 1.6 %    10.123 to 10.578 MHz          16.324 to 16.951 MHz, 1.3 %
ff_hot     14.989 to 15.425 MHz, 1.1 %   15.215 to 15.655 MHz          23.301 to 23.936 MHz, 1.0 %
=========  ============================  ============================  ============================

The percentages are sigma over the nominal value. Every sample has f(31) of
at least 16.25 MHz and f(1) of at most 16.0 MHz, so each can calibrate, and
the bar of 15.36 MHz and 16.64 MHz holds with room. The transient spread is
larger than the DC row ``stage_sigma`` predicts (0.84 % at ss_cold and
0.60 % at ff_hot): 8 samples give a sigma only to about a quarter of its
value, but the difference at f(0) of ss_cold is larger than that, so a
share that the DC bench does not see (the pull-up PMOS, the gate loads, or
the squarer's threshold) is likely. It has not been traced yet.

18. Supply terms on the extracted ring
======================================

``make supply-terms`` now takes the ring and the squarer from ``signoff
extract`` and reads the chain's current at the mirror's output PMOS. On the
state after commit ca46223 (2 minutes of wall time, 7.4 CPU minutes) it gave
the following figures, relative to 3.0 V, to be read against the schematic
table of section 7.

==========  ==================  ==================  ==================  ===========
point       ring cell from an   chain current into  whole clock,        clock at
            ideal 4.8 uA        the ring's diode    code 16             3.0 V
==========  ==================  ==================  ==================  ===========
tt, -40 C   +0.65 / -0.90 %     -2.02 / +1.95 %     -0.28 / +1.42 %     15.567 MHz
tt, 85 C    -0.28 / -0.04 %     -1.49 / +1.45 %     -0.10 / +2.04 %     15.821 MHz
ss, -40 C   -0.18 / -0.87 %     -2.04 / +1.94 %     -0.65 / +1.07 %     13.347 MHz
ss, 85 C    -1.14 / -0.35 %     -1.50 / +1.44 %     -0.41 / +1.37 %     13.607 MHz
ff, -40 C   +1.25 / -0.05 %     -1.99 / +1.96 %     +0.03 / +2.04 %     18.465 MHz
ff, 85 C    +0.60 / +0.90 %     -1.48 / +1.45 %     -0.03 / +2.61 %     18.731 MHz
==========  ==================  ==================  ==================  ===========

The figures are for 2.4 V and 3.6 V. The extracted ring cell stays within
1.3 % of its 3.0 V value at every point, and the clock's largest move at
code 16 is +2.61 % at ff, 85 C. The supply bench, which trims at each point
first, gives 2.97 % there (README, section 2); the stretch row's 2.5 % is
missed by the rise from 3.0 V to 3.6 V at the fast corner. Of the +2.61 %,
the chain's current adds about 1.1 % (+1.45 % in current, at the exponent of
0.78) and the ring cell 0.9 %; the rest was not split further.

19. Reference watchdog (review finding R9)
==========================================

The search logic runs on clk_ref and its reset is released by clk_ref, so
with no reference it stays in reset: err never rises and nothing tells the
sequencer that calibration did not happen. The IP now reports a missing
reference as err. The ring runs whenever en is high, so the watchdog runs
on clk_osc:

* a 4-bit counter on clk_ref gives a beat that toggles every 8 reference
  cycles (250 ns);
* the watchdog is armed from a cal_start edge until the search is seen
  running, and while it runs; it is not armed after the search ends, so
  clk_ref may be gated off once locked or err is set;
* 16 clk_osc cycles without a change of the synchronised beat set
  ref_lost. While clk_ref runs, two seen beats are at most 250 ns and one
  clk_osc cycle apart, which stays under 16 cycles for any ring between
  about 4 MHz and 55 MHz;
* ref_lost shows as err at once and hides locked and railed; it holds
  until the next cal_start edge, or until en or rst_n falls. The search
  drops a request that was seen before or with the loss, so only a retry
  starts a search once the reference is back;
* a pending cal_start also hides the last lock, because with clk_ref gated
  the search side cannot clear it (review finding W4, section 5 of the
  review record).

The time from a missing reference to err is at most about 4.3 us from en
at the reset code (3 us of ring start-up in the bench, then 16 cycles of a
16 MHz ring and the synchronisers), and about 1.2 us from a reference that
stops in the middle of a search. The logic bench prints both times
(``ref_absent``, ``ref_stops_mid_search``); these are from its run in the
clean-clone CI run of commit 96aee5e.

A reference that pauses for less than about 1 us in a count window is not
seen: the window then lasts longer than 4 us and the count can clear a bit
that it should keep, and the search locks without err at a wrong code.
Pauses of 2 us and 8 us in five states of the search end with err (logic
bench, ``ref_pause_*``). The datasheet asks for a reference without gaps
during a search.

20. Frequency model and its bench
=================================

``aldtick/model.py`` gives the period as five stages of a current-limited
fall and a rise:

    T = 5 (Q(V) / I(code, V) + t_rise(V)),
    I = I_chain (B + code) / (M - code) (1 + k (V - 3 V)),
    Q(V) = Q0 (1 + a (V - 3 V) + b (V - 3 V)^2),
    t_rise(V) = t_r (V / 3 V)^(-e).

The bench ``model`` fits I_chain, k, B and M to a DC run of the bias, DAC,
mirror and the ring's diode at six codes and five supplies (the ring's
nodes held low, because the free ring's only DC point is metastable and
its operating point took minutes), and Q0, a, b, t_r and e to the ring
with its squarer and level shifter, fed by an ideal current into vbn at
the currents of codes 0, 16 and 31 and the same five supplies. The fitted
B and M come out at 85.7 and 116.5 against the drawn 85 and 116 units.

The whole clock is then simulated on transistors at the codes held out of
the fit (8, 23 and the reset code 18) and at the carry pairs 0/1, 7/8,
15/16, 23/24 and 30/31. On the state of commit 92b101b, whose fit still
used code 18, ``signoff sim signoff/aldtick.toml model`` gave the following
figures.

=========  ===============  =============  ========  =========  =============
corner     agreement (%)    largest step   f(0)      f(31)      f(18) (MHz)
                            (%)            (MHz)     (MHz)
=========  ===============  =============  ========  =========  =============
tt         0.68             1.66           12.12     19.67      16.09
ss_cold    0.42             1.72           10.26     16.75      13.68
ff_hot     0.41             1.56           15.27     23.69      19.76
=========  ===============  =============  ========  =========  =============

The fit codes are now 0, 4, 12, 20, 27 and 31, so that no held-out code is
in the fit; the datasheet quotes the CI run on that state.

The step row takes the transistor pairs at the carries and, at the other
26 steps, the ring equation fed by the DC chain current of each code, not
the smooth fitted ratio: a leg drawn one unit too large then shows at its
own code (review finding W8). With the planted 17-unit MSB leg, the fault
run of the clean-clone CI run of commit 96aee5e gave a 15/16 step of
2.35 %, 2.34 % and 2.14 % at tt, ss_cold and ff_hot, against 1.55 %, 1.58 %
and 1.41 % on the clean circuit, while the smooth fitted table's largest
step stayed at 1.71 %, 1.76 % and 1.61 %; ``trim_step`` fails at every
corner.

The records that are too long for CI (``make model-records``) fit the model
at tt, ss and ff at -40 C, 27 C and 85 C (3.0 V, 2.4 V to 3.6 V) and write
``aldtick/model_parameters.toml`` and ``doc/model_records.rst``: the 32-code
linearity, and the calibrated error over 2.4 V to 3.6 V with the search's
rule (a bit cleared on a count above 64) at 16 window phases. The logic
bench takes its ring table from the same parameters
(``python3 -m aldtick.model table``).

21. Jitter estimate
===================

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the jitter is an estimate from ``.noise`` at held operating
points (``aldtick/noise.py``). The whole clock is held with n1 halfway down
its fall, and three ``.noise`` runs give the noise of the stage current
(with vbn free, then with vbn held at its own level, whose difference is
the part shared by all stages through vbn and the bias) and, with n1 at
stage 2's trip point, the input noise of the switching point. Each current
noise is weighted by the window of the fall that it disturbs (a sinc^2
weight) and integrated from 10 Hz to 1 GHz into a timing variance; the
switching-point noise is turned into time by the node's slew, I / C. rsil and rppd make the full 4kT/R in ``.noise``
(a run of ``bench/design/resistor_noise.sp`` with the tt header of the
model bench, on the state of commit 96aee5e, gave ratios of 0.9999 and
1.0001 at 1 MHz), and the runs
use the sparse solver, because KLU refuses ``.noise``.

At the code that the search picks on the model's table, the estimate was
36.9 ps at tt (stage 23.9 ps, shared 27.0 ps, switching point 7.7 ps),
34.4 ps at ss_cold and 39.9 ps at ff_hot (the model runs of section 20).
The stretch row asks for 30 ps and is missed; it gates nothing. The shared
part would fall with a larger vbn capacitance or a quieter bias, and the
stage part with a larger swing charge at the same current. Neither was
tried.

22. Flow of the calibration logic
=================================

``bench/flow.py`` runs the kit's stock OpenROAD flow (``flow/config.mk``)
on aldtick_cal with one core and prints the violations and the worst setup
and hold slack from the flow's own reports, at the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) libraries with a 5 % derate. clk_osc is constrained
at 20 ns: the start-up overshoot gives 32.1 ns at the reset code at tt, and
code 31 runs 1.22 times faster than code 18, so 26.4 ns; 20 ns leaves room
for mismatch and the fast corner. The count hand-back is a max-delay of
one clk_ref period from the held count, without a hold check, and every
other crossing ends at a two-flop synchroniser. On the state of commit
8424d6b a hand run gave 0 violations, 17.97 ns of setup slack and 0.10 ns
of hold slack in 109 CPU seconds.

23. Failures met in the model, logic and flow
=============================================

* The chain's DC run with the ring free took minutes to converge on the
  ring's metastable point. The ring's nodes are held at 0 V by sources,
  which leaves the vbn current unchanged.
* The step row first took the smooth fitted table off the carries, which
  hid a leg one unit too large at its own code (review finding W8). The
  bench now feeds the DC chain current of every code through the ring
  equation.
* The bench case ``restart_ref_gated`` checked that err was clear at once
  after the second cal_start, before the edge had passed the watchdog's
  synchroniser, and counted a failure on correct logic. It now waits for
  err to fall and bounds the wait to 6 clk_osc cycles, as for locked.
* The calibration waveform of the datasheet is written by ``wrdata`` after
  ``linearize``, which fills the grid up to the transient's stop time past
  the point where the deck stopped after the lock; the plot cuts those
  rows.
* With the planted start-up fault the ring never started at tt and ss_cold,
  and the startup post exited with an error, which a fault check counts as
  no catch (the ff_hot run measured 7.48 us and failed). A bias or ring
  that is not ready by the end of the 8 us run is a measured failure, so
  the post now gives its time as the run's length, says so in its output,
  and the row fails at all three corners. A garbled or missing waveform
  still ends the post with an error.

24. Time step of the frequency benches
======================================

A simulated ring reads fast at a coarse time step, because most of its time
points sit at the largest step that the transient allows. Each setting in
the following table was compared with a run at half the step and reltol
1e-4, all else equal, at tt. The ring point is the fixed-code deck of
``aldtick/ringbench.py`` at code 17 and 3.0 V; the model deck is the ring
fed by the ideal current of code 16; the calibrate deck ran with the logic.
These are design runs on the working state after commit 95ac40b, with the
present squarer and level shifter.

=======================  ===================  =============  =============  ========  ===============
deck                     setting              figure         half step,     change    CPU s (setting
                                                             reltol/10                / check)
=======================  ===================  =============  =============  ========  ===============
ring point               gear, 1 ns           15.9246 MHz    15.7986 MHz    +0.80 %   9.2 / 22.4
ring point               gear, 0.5 ns         15.8353 MHz    15.7871 MHz    +0.31 %   10.4 / 23.9
ring point               gear, 0.25 ns        15.7909 MHz    15.7756 MHz    +0.097 %  16.7 / 34.1
ring point, ss_cold      gear, 0.25 ns        15.9852 MHz    15.9830 MHz    +0.014 %  22.0 / 45.3
ring point, ff_hot       gear, 0.25 ns        15.9651 MHz    15.9674 MHz    -0.014 %  15.4 / 33.1
ring point               trap, 0.5 ns         15.7732 MHz    15.7737 MHz    -0.003 %  9.3 / 20.0
ring point, ss_cold      trap, 0.5 ns         16.0201 MHz    15.9885 MHz    +0.198 %  12.5 / 27.3
ring point               gear, 1 ns, trtol 1  15.8230 MHz    15.7986 MHz    +0.15 %   19.4 / 22.4
model ring deck          gear, 0.25 ns        15.5442 MHz    15.5307 MHz    +0.087 %  8.4 / 32.0
calibrate                gear, 0.25 ns        16.0369 MHz,   16.0218 MHz,   +0.094 %  320 / 657
                                              code 18        code 18
=======================  ===================  =============  =============  ========  ===============

Every frequency bench therefore holds its step to 0.25 ns with gear and the
default tolerances. Trapezoidal integration at 0.5 ns passed at tt but not
at ss_cold, and a tighter trtol did not pass at 1 ns or 0.5 ns.

The same check was repeated on the built clock (the edges and enable cells,
the cascoded bias, the merged ring extraction; design runs on the working
state after commit c785024), with the reference at a quarter of the step
where the half step alone was not enough to tell. The start-up and
power-down decks now also run at 0.25 ns, since their shortest-period ratios
are frequency figures.

=========================  ======================  ==============  ==============  ========
deck                       setting                 figure          check           change
=========================  ======================  ==============  ==============  ========
ring point, tt, code 17    gear, 0.25 ns           15.7748 MHz     15.7670 MHz     +0.049 %
                                                                   (0.0625 ns,
                                                                   reltol 1e-4)
ring point, ss_cold,       gear, 0.25 ns           16.8372 MHz     16.8396 MHz     -0.014 %
code 31                                                            (same)
ring point, ff_hot,        gear, 0.25 ns           15.3764 MHz     15.3839 MHz     -0.049 %
code 1                                                             (same)
ring point, tt             gear, 0.5 ns            15.8257 MHz     15.7670 MHz     +0.37 %
ring point, tt             trap, 0.5 ns            15.7555 MHz     15.7670 MHz     -0.073 %
ring point, ss_cold        trap, 0.35 ns           16.8635 MHz     16.8396 MHz     +0.14 %
startup, tt,               gear, 0.25 ns           0.99547         0.99646         -0.099 %
shortest period ratio                                              (0.125 ns,
                                                                   reltol 1e-4)
startup, tt                gear, 0.125 ns          0.99541         0.99647         -0.107 %
                                                                   (0.0625 ns,
                                                                   reltol 1e-4)
powerdown, tt, restart     gear, 0.25 ns           0.99225         0.99238         -0.013 %
shortest period ratio                                              (0.125 ns,
                                                                   reltol 1e-4)
supply step, tt,           gear, 0.25 ns           2.154 %         2.021 %         0.13 points
worst period error                                                 (0.125 ns,      of period
                                                                   reltol 1e-4)
ring point, tt, code 17,   gear, 0.25 ns           15.8639 MHz     15.8460 MHz     +0.11 %
2.4 V (its settled point)                                          (same)
ring point, tt, code 17,   gear, 0.25 ns           15.7725 MHz     15.7579 MHz     +0.093 %
3.0 V                                                              (same)
sequence, tt, shortest     gear, 0.25 ns           0.99692         0.99994         -0.30 %
pulse after en falls                                               (same)
=========================  ======================  ==============  ==============  ========

Trapezoidal integration read ss_cold 0.14 % fast at 0.35 ns and 0.5 ns alike
and saved only about a fifth of the CPU time, so gear at 0.25 ns stays. At
tt the 0.25 ns step bounds nearly every time point (32781 points in 8 us of
the calibrate deck), so the CPU time of a deck is close to proportional to
its simulated time. The start-up ratio moves with reltol rather than with
the step; at 0.25 ns it is within the 0.1 % bound, by a hair.

The 0.25 ns step does not meet the 0.1 % bound everywhere. The same tt
point at code 17 read +0.049 % against a 0.0625 ns reference but +0.093 %
at 3.0 V and +0.11 % at 2.4 V against the 0.125 ns, reltol 1e-4 check of
the supply-step bench, so the ring points carry about 0.1 % of numerical
error, and the reference points themselves scatter by about 0.05 %. The
worst period of the supply step moved by 0.13 points of period and the
shortest pulse after a disable by 0.30 %; both are single-period figures,
which read the step's error on one edge rather than its mean over ten
periods. Meeting the bound there needs a 0.125 ns step, which would double
the CPU time of the supply-step, sequence and supply benches; it is listed
as open in the README. These checks ran on the working state after commit
c785024, the ring points with the pause of section 30.

The calibrate deck measured its 20 cycles 100 ns after lock, so where the
last trial is rejected it read the clock while the chain was still
settling. A diagnosis deck at tt that stepped the code from 19 to 18 (the
search's own last move) read +0.19 % 0.3 us after the change, +0.045 % at
0.9 us and within 0.01 % from 2.2 us. The deck now measures from 3 us after
lock and stops 4.5 us after it; lock itself is unchanged (25.21 us at tt).
At the new step the search at tt ends at code 18 (16.037 MHz, 0.23 %) where
it ended at code 17 (15.932 MHz, 0.42 %) at 1 ns.

A fixed-code point started from its operating point, paused at 0.45 us to
time its first whole period, and then ran on only for its two skipped and
ten measured cycles with one period to spare, in place of a fixed 1.6 us.
On the reach bench at tt that cut 51 s to 33 s with the figures unchanged
to 0.01 %. The resumed runs failed in some points, and a point now runs
for a length set by a frequency guess instead (section 30).

The carry row took the signed largest of its three steps, so a falling
step (a code that is not monotonic) passed. The deck now prints the
largest magnitude only when all three steps rise, and otherwise prints the
steps with its reason and no figure, so the row fails as not measured.
``tests/test_carry.py`` runs the deck's own lines on known currents,
falling steps in each place among them.

25. Supply steps
================

A supply step was run from the operating point at 3.3 V: vdd fell to 2.4 V
in 1 us, stayed 10 us and rose back in 1 us, at code 17 and tt, and every
clk_out period was compared with the settled period at its own mean vdd
(interpolated between fixed-code points at 2.4, 2.7, 3.0 and 3.3 V). Before
the change the periods stretched by up to 36.6 % after the fall and shrank
by up to 20.1 % after the rise, while the settled error at 2.4 V was under
1 %. Diagnosis runs replaced one part at a time with an ideal element, at
0.5 ns, on the prototype cells of the design runs after commit 95ac40b. The
worst errors are shown in the following table.

===============================================  ========  ========  ========  ========  =========  =========
part replaced (diagnosis)                        fall,     after     rise,     after     100 ns     after
                                                 during    fall      during    rise      fall       it
===============================================  ========  ========  ========  ========  =========  =========
none                                             +23.3 %   +36.6 %   -18.0 %   -20.1 %   +8.9 %     +50.9 %
ideal current into nbias (bias removed)          +1.6 %    +1.0 %    -1.7 %    -1.0 %    +9.4 %     +2.8 %
copy of MN2's current in place of MP3            +9.3 %    +17.0 %   -8.4 %    -9.5 %    +3.3 %     +23.6 %
copy of the DAC current in place of MPO          +25.1 %   +37.1 %   -19.2 %   -20.1 %   not run    not run
copy of the output leg in place of MPO2          +27.5 %   +37.7 %   -19.6 %   -20.2 %   not run    not run
ideal current into the vbn diode                 +1.2 %    +0.5 %    -1.2 %    -0.8 %    +8.7 %     +1.6 %
vbn held by a source                             +1.0 %    +0.5 %    -0.9 %    -0.2 %    +7.5 %     +0.5 %
cascode on MN2, nbias hold                       +2.2 %    +1.6 %    -2.0 %    -1.5 %    +9.1 %     +4.6 %
===============================================  ========  ========  ========  ========  =========  =========

The bias core is the whole error. MN2's drain junction and gate-drain
overlap put about 0.9 pF from pgate to ground, so during a fall MP1 carries
MN2's current less C dV/dt: at 3.5 us MP3 gave 3.23 uA while MN2 carried
4.06 uA. pgate then lags vdd by 0.13 V, which lowers MP3's copy and, through
MP2, the core's own current (vres fell from 59.6 mV to 46.3 mV). The
mirror's own PMOS gates add nothing measurable. What is left with an ideal
bias is the ring's own trip point, which moves with vdd while the falling
node slews at about 0.12 V/ns: about 0.75 % at 0.9 V/us and 7.5 % at
9 V/us.

A cascode (MNc) on MN2, with its gate from a diode (MN1c) stacked on MN1
in MP2's branch, leaves pgate with MNc's small drain, so it follows vdd
through the PMOS gates. It also takes MN2's output conductance out of the
loop: the bias current moved from 4.629 uA to 4.712 uA over 2.4 V to 3.6 V
at tt before and from 4.589 uA to 4.601 uA after. A capacitor from pgate to
vdd would have needed more than 10 pF of cap_cmim to do as well and was not
simulated.

Between 3.3 V and 3.6 V the ring cell itself speeds up. From an ideal
current (diagnosis) it moved from -0.47 % to +0.35 % at tt and from +0.77 %
to +1.92 % at ff_hot relative to 3.0 V, while n1's rise shortened from
2.92 ns to 2.66 ns and its fall to the trip point by 1.5 % to 2 %, and the
chain added about 0.8 % in current. At ff_hot the two add up to the +2.99 %
at 3.6 V that misses the 2.5 % stretch aim.

26. Start overshoot
===================

After every enable the clock ran fast for about 1.5 us: at 3.0 V and the
reset code the shortest period was 0.52 of the settled one at tt, 0.36 at
ss_cold and 0.78 at ff_hot from a 1 us supply ramp, and 0.43, 0.32 and 0.60
after an enable (design runs at 0.5 ns on the prototype cells). The
injector pulled pgate 0.40 V to 0.56 V past its settled level, MP3 then
drove up to 3.9 times its final current into nbias for about 0.5 us, and
the overdrive travelled down the chain to vbn, which ended 8 % to 26 % high
and discharged through its diode in about 1.5 us. The core's own current
overshot only 6 % to 36 %.

MNkh holds nbias at vss while the injector runs, so the chain starts from a
settled bias. A weaker injector also removed the overshoot but made the
start 5.6 us long at tt, and injection into ngate did not start the core
once the cascode was in. The hold alone delayed the first full swing of the
ring to 5.30 us at ss, 85 C and 2.4 V (review finding U1 of the design
review record, section 6), because the slow core started late and nbias and
vbn then settled one after the other.

The nbias hold and the ring's holds made a start depend on when the
injector stops. Three changes to the bias followed the review (section 6
of the design review record). The injector (MNinj) grew from 0.3 um / 4 um
to 0.5 um / 1 um, so the core starts sooner while the hold keeps the
overdrive from the chain; 1 um / 1 um overshot at ff_hot after an enable
(shortest period 0.942 of the settled one). kick, the injector's gate, now
also keeps the ring's and the mirror's holds engaged (aldtick_enable), so
the ring rests in its defined state until the bias is up; on a fast supply
ramp the leaker that raises kick conducts only above about 1.5 V, so a
capacitor from vdd to kick (MCb, a 10 um by 10 um thick-oxide PMOS gate,
through the 10 kohm rppd Rcb of section 30) makes kick follow the ramp from
the start. After a stop the leaker alone left kick half way up for
microseconds, and the enable cell's gates that read it drew up to 10 uA; a
PMOS (MPkoff) from en now pulls kick up as soon as the bias is disabled.
Design runs of the bias on a stand-in of the enable cell (0.25 ns, a 1 us
supply ramp with en high, code 18) gave the first full swing of the ring
and the settled period (within 2 %) at the times in the following table.

=========================  ==========  =========  ================  =========
point                      full swing  settled    shortest period   vres at
                                                  / settled         the end
=========================  ==========  =========  ================  =========
tt                         2.48 us     2.62 us    0.990             58.7 mV
ss_cold                    2.87 us     3.12 us    0.996             46.8 mV
ff_hot                     2.23 us     2.34 us    0.992             69.5 mV
ss, 85 C, 2.4 V, wcs       3.09 us     3.42 us    0.996             68.4 mV
ff, -40 C, 3.0 V, bcs      2.15 us     2.26 us    0.993             48.0 mV
tt, 27 C, 2.4 V, wcs       2.85 us     3.09 us    0.995             58.1 mV
=========================  ==========  =========  ================  =========

27. Clock output path
=====================

A node of the ring rises sharply through its PMOS and falls as a ramp, and
the next stage switches when the ramp reaches the trip depth, so the rising
edges of n1, n3, n5, n2 and n4 lie T/5 apart while every falling crossing
moves with the threshold that reads it. The squarer read one falling ramp of
n5 at 0.52 vdd, and clk_out was high for 72 % of the period at tt, 66 % at
ss_cold and 82 % at ff_hot. Its thick-oxide output inverter on vdd_logic
also kicked clk_out to -0.17 V and +1.32 V at tt.

aldtick_edges makes the clock from two sharp events half a period apart:
n1 rising, and the rise of r2, the second of two replica stages that read
n5 (rising at 0.4 T). r1 runs at 2/3 of the stage current with a small gate
load, so it falls to the trip depth in about half a stage's fall time, and
r2 rises when r1 trips it. clk = n1 AND NOT (r2 AND
n3), from small readers (a 0.5 um PMOS against a current-limited NMOS, so
that their trip is a fixed step below vdd) and two NOR gates. The term
r2 AND n3 masks n1's slow fall (n3 is high from 0.2 T to 0.8 T) and r2's
own slow fall (n3 is low from 0.8 T to 1.2 T). Both timing edges pass one
reader and one NOR gate. A standard-cell buffer after the thick-oxide down
shift drives clk_out, so it stays within a few tens of millivolts of its
rails. Each ring node carries one reader input: readers on n1, n2 and n3, a
dummy on n4 and r1 on n5.

Candidates that were tried and dropped:

* Two events into sg13g2_stdcell flip-flops (one toggling on n1 rising, one
  copying it at the half event) and an XOR. The duty came out at 46.6 % to
  51.8 %, but at 0.25 ns, gear and reltol 1e-3 every deck with a flip-flop
  stopped with "timestep too small" or toggled on the wrong edge (a toggle
  output at 64, 129, 258 and 516 ns in place of 128.6 ns); only reltol
  1e-4, at 4.6 times the CPU time, ran them. The path therefore holds no
  state of the ring's clock.
* A threshold on one falling ramp, with the squarer's trip moved: half the
  period needs a crossing about 0.4 V below vdd at tt, and its time then
  moves with the trip depth and the rise share at every corner.
* A replica r1 at twice the stage current and the full node load: the event
  pair gave 46.6 % at ff_hot, and a lighter r1 pull-up glitched there (clk
  high for 39 % to 93 % of single periods).

Design runs of the first built path (schematic edges and enable cells,
prototype bias, 0.25 ns) gave a duty of 49.7 % to 52.8 % at tt, ss_cold,
ff_hot and tt at -40 C and 85 C, and up to 53.5 % at ss, 85 C and 2.4 V.
Its tightest masking margin was r2 reading low 2.4 ns before n3 reads high
at ff_hot (2.1 ns at code 31, 2.2 ns to 2.8 ns over six mismatch samples).
r2 then had a third of the stage current, so its fall took about as long as
a stage's, and on the drawn cell at a first start at ff_hot, with vbn still
rising, r2 fell 22 ns after r1 rose: the mask rose and fell again while n1
was high, and clk carried a 0.8 ns low glitch that the down shift happened
to filter. Fixed-code runs on the extracted cell at the calibrated codes
gave the margin and duty of the following table for r2's source and r1's
gate load.

======================================  ==========  ==========  ==========
r2 source, r1 load                      tt          ss_cold     ff_hot
======================================  ==========  ==========  ==========
4u/4u x1, 2.65u/0.5u (first build)      2.6 ns,     3.7 ns,     under 1 ns,
                                        51.9 %      54.1 %      51.3 %
8u/4u x2, 1.8u/0.5u                     5.6 ns,     5.8 ns,     3.6 ns,
                                        51.9 %      54.4 %      51.7 %
8u/4u x2, 1u/0.5u (built)               5.9 ns,     5.9 ns,     4.0 ns,
                                        50.8 %      53.0 %      50.7 %
12u/4u x3, 1.8u/0.5u                    6.5 ns,     6.3 ns,     4.8 ns,
                                        53.1 %      55.3 %      52.8 %
======================================  ==========  ==========  ==========

A larger current in r2 deepens r2's own trip, which raises the duty, and the
smaller load on r1 brings it back.

The operating point of a fixed-code deck diverged at ff, -40 C (every node
not a number after gmin and source stepping), with the readers' long
pull-down devices as the part that bisection isolated; no node lacks a DC
state. The benches set the clock path's and the enable latch's nodes by
.ic together with the ring's (``aldtick/ringbench.py``, running_levels),
after which every fixed-code point converged at the six process and
temperature ends at 2.4 V, 3.0 V and 3.6 V.

28. Stop
========

When en fell, the bias's slow enable shift and the ring's holds forced the
nodes at whatever phase they were in. With en falling at 3/5 and 4/5 of a
period after a clk_out rise, the last low pulse was cut to 11.3 ns and
14.5 ns, and clk_out rested high.

aldtick_enable now decides when the power-down starts. It shifts en up to
vdd levels and holds en_core in a latch of two thick-oxide NAND gates, set
while en is high and reset only while en is low inside the window W =
r2 AND n3 AND NOT n2 (0.5 T to 0.6 T, right after clk falls). enhv and enb
switch in about 0.3 ns and force the holds within about 10 ns, before n3
can fall to its reader's threshold, and in the rest state n1, n3, n5 and r2
are high, so clk and clk_out rest low. In the rest state W stays high, so a
restart is immediate. The bias takes en_core and makes its own enb, and
its injector switch takes en_core.

Design runs at the three corners with en falling 0, 1/5, 2/5, 3/5 and 4/5
of a period after a clk_out rise gave every high and low time after en
falls at least 0.996 of its normal value and clk_out at 0 V while disabled.
A sweep of en's fall across the end of W in steps of 0.1 ns to 0.5 ns found
no time under 0.994 of normal, and en pulses low for 15 ns and 60 ns ended
in a clean restart.

29. Simulation time of the clock path
=====================================

The clock path added about 60 devices to the clock, and a fixed-code point
of 1.6 us at 0.25 ns took 26.8 CPU s in place of 16.7 s at tt and 2.08
times as long at ss_cold; the matrix load, the devices' own evaluation, was
85 % of the run. The ring's flat extraction held 76 devices, of which 17
were dummies with every terminal on vss and the rest single fingers of 3
sources, 27 diode fingers and the like. ``aldtick/merge.py`` merges
parallel fingers into one device of the summed width and finger count and
leaves the dummies out (27 devices remain), and the clock's benches take
that netlist through signoff's ``extracted`` key. At tt and code 17 a
fixed-code point then took 12.6 s in place of 16.7 s, and its frequency
moved by 0.012 %. A fixed-code point also stops once its measured cycles
have passed. The same deck with the ngspice options ``bypass``, ``klu`` or a
tighter chgtol ran within 3 % of its time, so those were left out.

30. Failures met in the clock path and its benches
==================================================

* signoff's LVS refused the edges cell's sheet while it held its wire
  estimates, which are ideal capacitors. A drawn cell carries its extracted
  wiring instead, so the sheet has none.
* The edges cell's first layout ran a metal-2 gate line 0.3 um beside the
  reader's drain line, which gave each ring node 0.93 fF to its own reader
  output, and channel tracks at a 0.6 um pitch coupled r1 to r2 by 2.3 fF.
  Each ring input is now one metal-4 line between its two gates, and the
  tracks are 1 um apart.
* The guard ring's thick oxide came within 0.62 um of the top limiter,
  where a 0.01 um step between the generator's and Magic's marker broke
  TGO.e. The ring's left side moved out 0.3 um.
* The trim range fell short after the edges cell was drawn: its wiring
  (1.6 fF on each ring input, 5 fF to 7 fF on r1, r2 and the readers'
  outputs, against 1 fF to 2 fF estimated) slowed the ring, and f(31) at
  ss_cold read 16.13 MHz. rsil went from 1692 um to 1600 um, after which it
  read 16.85 MHz.
* The first cap from vdd to kick was a cap_cmim, whose model holds a 55 mohm
  series resistor. Its internal node stalled the transient whenever a run
  resumed after a stop ("timestep too small", trouble with node vdd), so
  every fixed-code point and the supply step failed in some runs. A
  thick-oxide gate capacitor took its place, and the start-up deck at 1 ns
  still failed at 4.8 us at tt until a 10 kohm rppd was put between it and
  vdd; without the capacitor, at a 0.5 ns step, or with tighter voltage and
  current tolerances the deck also ran through.
* The reach bench at ss_cold timed out at its 3-minute bound while the
  machine ran eight benches at once: three fixed-code points at ss_cold take
  about 40 s each on an idle core. Its bound went to 5 minutes; the reach
  rows now take the same three fixed-code points from the model bench, and
  the reach bench is left to the design runs of crossed corners.
* In the first whole run after the changes, resumed fixed-code points still
  stopped with "timestep too small" (trouble with node vdd) a fraction of a
  picosecond after their first pause: the drift and supply-step benches at
  tt on code 20, and every variant of one ss_cold point at 0.25 ns. The
  pause was 'stop when time > 0.45 us'. 'stop at 0.45 us' ran that ss_cold
  deck through (16.837 MHz, against 16.840 MHz at 0.0625 ns and reltol
  1e-4), but ngspice then ignored the second stop ("would set breakpoint in
  the past") and every point ran to its full 1.6 us, so a trim point at
  ss_cold took 4.5 minutes. A fixed-code point now runs one transient
  without a pause: as long as 14 periods of a clock 15 % slower than a
  guess (the nearest code already run, scaled by the trim ratio to the
  power 0.77, or the model's own table in the model bench), or 1.6 us where
  there is no guess, and again to 1.6 us if the guess left too few periods.
  The model bench's ring deck from ideal currents runs each point to 1.6 us.
* The calibrate deck of one mismatch sample at tt printed d_cosim's "XSPICE
  time is behind vtime" and Icarus's "time reversal" 13.8 us into the
  search, and signoff took the run as failed although it ended with a code.
  d_cosim cuts a time step short when the logic's output falls more than its
  output delay (100 ps) before the step's end; the shortened step then failed
  to converge, its retry landed 12 fs before the logic's time, and Icarus
  cannot go back. With the output delay at 300 ps, longer than the largest
  step of 0.25 ns, an output always lands inside its own step, and the same
  deck ran past that point without a message. The logic's outputs now reach
  the analog side 300 ps after their clock edge, against 31.25 ns of
  reference period.
* The model bench's noise deck at ss_cold diverged in its second operating
  point (n1 held half way to the trip point, every node not a number); it
  now sets the clock path's and latch's nodes by .nodeset with the levels
  that the fixed-code points use as .ic, and converged (52 s).
* The calibrate deck at ss_cold did not finish within its 15-minute bound
  while eight runs shared the machine: a calibrate run takes about 10 minutes
  at tt and about half as long again at ss_cold (16.5 minutes in the run of
  commit 570fb9c). Its bound is now 40 minutes, and the model, powerdown,
  startup, supply, supply-step and drift bounds were raised to keep each
  longest run under half of its bound.
* The ngspice option itl2=500 (set with itl1 and itl4 against the failures
  above) made the stage bench's sweeps take 47 s in place of 31 s at
  ss_cold with the same figures. Without it one stage sample and one
  fixed-code point at ss_cold failed their operating points, since ngspice's
  gmin and source stepping count their iterations against itl2, so it
  stays.
* The powerdown deck's idle current is a few picoamperes, which signoff took
  for a figure printed without its prefix; the bench lists it as printed as
  it is.
