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
All figures below come from exploration runs on hand netlists of the revised
cells (typical models unless stated, 30 to 100 fixed seeds for mismatch) and
are to be confirmed on the xschem cells by the project's benches.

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
  soon as the PMOS that it drives is off, so less of the period depends on how
  far the rising node has to travel with vdd.
* The NMOS switch sits between the current source and vss, and the source
  (8 um / 4 um, two fingers) drains the node directly. With the switch on top,
  the source's channel charge was taken from the node at every fall, which
  depends on vdd and grows with the source's gate area. Below the source the
  charge is returned to vss, so the source can be sized for matching.
* The load is the gate of a thick-oxide NMOS (2.8 um x 2.8 um, about 38 fF) in
  place of a 40.6 fF cap_cmim. Its process spread is about 4 % against 10 %
  for cap_cmim, and it is smallest at the slow corner, where it offsets part
  of the slower trip point. Over the fall (vdd down to vdd - 1.3 V, never below
  1.1 V) it stays in inversion and changes by less than 5 %.

Sources longer than 4 um failed at low supply: with L = 8 um the ring from an
ideal current ran 7 % to 9 % slow at 2.4 V (switch below) or 20 % fast at
2.4 V (switch on top), so L = 4 um is kept and the matching is taken from the
vbn diode, which is long.

3. Supply compensation
======================

The compensation is a ring that is flat on its own and a chain whose current
hardly moves with vdd. The chain's mirrors have L of 4 um to 40 um, so their
output conductance adds little. Nothing is tuned against a particular
process, because there is no coefficient to track.

The whole clock at a fixed code, relative to its 3.0 V value, is shown in the
following table (exploration netlist, nominal devices).

========  ==================  ==================  ==================
point     code 0              code 16             code 31
          2.4 V / 3.6 V       2.4 V / 3.6 V       2.4 V / 3.6 V
========  ==================  ==================  ==================
tt -40 C  +0.57 % / +2.16 %   +0.87 % / +1.02 %   +1.01 % / +0.14 %
tt 85 C   +1.02 % / +2.44 %   +1.25 % / +1.62 %   +0.65 % / +0.17 %
ss -40 C  +0.65 % / +1.48 %   +0.98 % / +0.61 %   +1.00 % / +0.12 %
ss 85 C   +1.07 % / +1.93 %   +0.97 % / +0.76 %   +0.45 % / -0.43 %
ff -40 C  +0.59 % / +2.83 %   +1.02 % / +1.92 %   +1.08 % / +0.77 %
ff 85 C   +0.45 % / +2.55 %   +1.39 % / +2.21 %   +0.97 % / +0.96 %
========  ==================  ==================  ==================

The largest deviation is 2.83 %, against the limit of 5 % and the stretch
goal of 2.5 %. The layout will add capacitance at the node and at the
source's drain. The schematic carries wire estimates until extraction
replaces them.

4. Chain
========

4.1 Structure
-------------

The chain keeps its order: bias, DAC, PMOS copy, complementary bank, output
leg, PMOS copy, vbn diode and the five sources. Every diode now sits in the
cell of the devices that copy it, so that the layout can place it among them.
The unit legs of each code bit are one multi-finger device with one switch.
The kit's mismatch scales with the total gate area, so each bit keeps its
sigma, and the device count drops from about 210 to about 100.

4.2 Sizes and operating point
-----------------------------

The operating point at typical, 3.0 V and code 16 is shown in the following
table.

============================  =====================  ==========  =======  =========
device                        size (W / L, fingers)  current     gm/Id    role
============================  =====================  ==========  =======  =========
bias MN1 / MN2 (K = 8)        200u/4u x10, 1600u/4u  5.0 uA      21       core pair
bias MP1 / MP2 / MP3          12u/12u x3 each        5.0 uA      3.2      mirrors
bias resistor                 rppd 12u + rsil 1400u  5.0 uA                1 um wide
DAC unit                      0.3u/30u               105 nA      4.1      diode 48,
                                                                          base 85
MPD / MPO                     12u/9u x3              10.5 uA     2.6      PMOS copy
bank unit                     0.3u/30u               100 nA      4.1      base 85,
                                                                          116 - code
output leg                    30 bank units          3.2 uA      4.1
MPD2 / MPO2                   8u/12u x2              3.2 uA      3.3
vbn diode                     16u/13u x4             3.2 uA      8.9      ring cell
ring source                   8u/4u x2               5.0 uA      7.7      five
============================  =====================  ==========  =======  =========

The current from vdd is about 70 uA at tt and code 18 (limit 100 uA), against
37.6 uA before. Most of the increase buys settling speed (section 6).

4.3 Mismatch budget
-------------------

Each relation is a mirror whose output sigma is gm/Id times the threshold
difference, with the kit's coefficients (sigma of delvto 7 mV um for
sg13_hv_nmos and 4.5 mV um for sg13_hv_pmos, divided by the square root of
the total gate area in um2). The stage current's sigma/mean from 100 seeds at
code 16, with all other devices' mismatch switched off (mm_ok = 0), is shown
in the following table for ss_cold, the worst corner. The resistors alone
(0.31 % with 0.5 um wide resistors, about 0.15 % at 1 um) are in each group.

=============================  ===========
group                          ss_cold
=============================  ===========
bias MN1 / MN2                 0.42 %
bias MP1 / MP2 / MP3           0.33 %
nbias diode / DAC              0.32 %
both PMOS copies               0.49 %
bank / output leg              0.28 %
vbn diode / sources            0.49 %
sources among themselves       0.51 %
all, 100 seeds                 0.93 %
=============================  ===========

All groups together give 0.77 % at tt, 0.93 % at ss_cold and 0.66 % at
ff_hot in stage current. The frequency follows the stage current with an
exponent of 0.78 (ring from an ideal current, 2.4 uA to 5.4 uA), so the
predicted frequency sigma before trim is 0.60 %, 0.73 % and 0.51 %. The
trip point adds the pull-up's threshold mismatch averaged over five stages
(about 0.1 %). A DC bench of the stage current and the trip point with 30
seeds confirms the budget as a row of the project's own.

4.4 Carry steps
---------------

At a major carry, 2^k - 1 units are swapped for 2^k, in the DAC and in the
bank. With a unit current sigma sigma_u, the relative sigma of the step is
sqrt(31) sigma_u / sqrt(2) at the 15/16 carry. The 0.3 um / 30 um unit at
100 nA has sigma_u of about 0.93 % (gm/Id 4.1, 9 um2), so the step sigma is
3.7 % of the step and three sigma is 0.2 % of frequency on a step of at most
1.77 %. A DC bench of the chain with 8 seeds gives the steps at 7/8, 15/16
and 23/24 as a row of the project's own, converted to frequency with the
exponent above.

5. Trim span and spread
=======================

The trim current is the ratio (85 + code) / (116 - code). The nominal
frequency steps and span are shown in the following table.

=========  =========  ==========  ==========  ======
point      step 0/1   step 15/16  step 30/31  span
=========  =========  ==========  ==========  ======
tt         1.66 %     1.60 %      1.69 %      1.652
ss_cold    1.77 %     1.75 %      1.66 %      1.681
ff_hot     1.53 %     1.45 %      1.39 %      1.570
=========  =========  ==========  ==========  ======

The shares of the spread at code 16 and 3.0 V, relative to typical, are shown
in the following table.

==============================  ===========================
share                           frequency
==============================  ===========================
bias resistor, wcs / bcs        -10.5 % / +13.6 %
MOS, ss / ff, 27 C              -2.9 % / +3.6 %
temperature, -40 C / 85 C       -1.7 % / +2.8 %
supply at ss_cold (2.4 V)       +1.0 %
supply at ff_hot (3.6 V)        +2.2 %
mismatch, three sigma           +/- 2.2 %
==============================  ===========================

The resistor dominates. Its mix (76 % rsil) sets the bias current's
temperature coefficient to about +900 ppm/K, which keeps the drift after a
27 C trim at -1.7 % / +2.8 %. More rppd would narrow the resistor share
(plus or minus 10 % against 14 %) but would raise the coefficient to about
+3000 ppm/K and the drift past the limit.

Over the calibrate corners, the supply bench's six points and the crossings,
the slowest f(31) is 16.34 MHz (ss, -40 C, 3.0 V) and the fastest f(0)
14.64 MHz (ff_hot). The load is reduced by 3.5 % in the cells, which moves
both to about 16.9 MHz and 15.15 MHz: 4 % above the 16.25 MHz that the search
needs at the slow end and 5 % below 16.0 MHz at the fast end, each more than
the 3 % spare and three sigma of mismatch. The reset code stays at 18.

6. Settling and start-up
========================

A code change moves the gates of MPD / MPO, the bank, MPD2 / MPO2 and the
vbn diode with the five sources. The sum of their time constants is about
340 ns. A step of 17 % (code 16 to 24) leaves 58 % of the step after the
8 reference cycles of settling and 17 % after 500 ns, and shifts the
following 4 us count by -0.3 %, a fifth of one count. The logic's settling
time is therefore kept. The static nodes (bias, nbias) are larger and slower,
and only matter at start-up.

The bias starts at the end of the supply ramp. The injector is 0.5 um / 4 um
in place of 1 um / 0.45 um and the device that ends the injection is four
times wider, so the branch current peaks 27 % above its final value (from
90 % with the old injector). From the start of a 1 us ramp at tt, the bias is
within 5 % of its final value (two-sided) after 2.3 us and the ring period
within 2 % after 3.3 us. The first count window opens about 1.4 us after
en, so the logic waits for 32 clk_osc edges in place of 16 before the first
window, about 1 us more, and the lock time grows from about 24 us to about
25 us (limit 30 us).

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
itrim      PMOS to vdd (enhv low)                vdd
vx         NMOS to vss (enb high)                vss
pout       PMOS to vdd (enhv low)                vdd
vbn        NMOS to vss (enb high)                vss
n1         PMOS to vdd (enhv low)                vdd
n2, n4     NMOS to vss (enb high)                vss
n3, n5     their own pull-ups (inputs low)       vdd
=========  ====================================  =============

The ring then rests in a state whose only disagreement is at stage 1 (n5 and
n1 both high), so it restarts the same way every time. A deck ``powerdown``
counts the clk_out edges after en falls, takes the mean supply current with
en low from the transient, and times the restart, as rows of the project's
own.

8. Simulation time
==================

Each exploration point (one code, 1 us from an operating point at 0.5 ns)
takes about 9 s. A fixed-code point of the supply, drift and model benches
starts from the operating point with the ring nodes set by .ic and measures
ten periods, in place of settling for 2 us at 0.2 ns. The calibrate deck
takes the 32 MHz reference as a digital clock straight into the logic, which
halved the run time (64 s against 131 s for the first 3 us), and drives the
code and enable lines through bridges and resistors in place of standard
cells. The expected time of one calibrate run is 4 to 6 CPU minutes.
