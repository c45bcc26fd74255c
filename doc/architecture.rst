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
