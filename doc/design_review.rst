=============================
Aldtick design review record
=============================

1. Findings
===========

The plan was reviewed against the requirements before design work, and again
by a second reading of the plan. Each finding below was worked as a concrete
failing case. The covering test or run is marked *present* where it exists in
this repository, and *with the part* where it arrives with a block that is not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - A starved stage read directly by the next one does not switch at
       vdd/2, so the textbook delay equations do not predict its supply
       slope.
     - high
     - Topology chosen by measurement. The direct cascade switches near
       vdd - 0.8 V, is the flatter of the two candidates in supply and was
       kept (design notes, section 1).
     - ``bench/design/run_topology.sh`` (trip points at 2.4, 3.0 and 3.6 V,
       ring sweep at -40, 27 and 85 C): present
   * - DR2
     - After trimming, the supply slope depends on how far the rise delay
       has moved from its typical value, and calibration moves it at every
       corner.
     - high
     - The stage current's supply coefficient is set on purpose by the
       mirror chain (long PMOS mirrors, 2 um ring sources). The measured
       optimum needs no added branch (design notes, section 2).
     - supply bench at three corners and both temperature ends, with rise
       and fall delays and the fall share printed: present
   * - DR3
     - The PMOS rise delay drifts by tens of percent over -40 to 85 C, so a
       flat current gives too much drift after a 27 C trim.
     - high
     - Weak-inversion beta multiplier with a series rsil and rppd resistor
       whose mix sets the current's temperature coefficient.
     - drift bench with rise and fall delays at -40, 27 and 85 C: present
   * - DR4
     - A linear DAC moves only the fall share and cannot cover the slow
       corner with the wcs passives, so the search rails and still asserts
       lock.
     - high
     - Near-exponential ratio DAC (see S1), reset code placed by frequency,
       railed output of the logic.
     - calibrate prints the final code and railed at every corner: present.
       End frequencies f(0) and f(31) per corner: with the model bench
   * - DR5
     - en and cal_start raised together: the first window closes before the
       ring runs, keeps the MSB and locks far too fast.
     - high
     - The search waits for 16 clk_osc edges; lock time is measured from en
       in exactly that sequence.
     - calibrate at every corner: present. Silent-oscillator case in the
       logic bench: with the logic bench
   * - DR6
     - A dead ring counts zero, keeps every bit and locks at code 31. A
       paused clk_ref lets a 7-bit counter wrap.
     - medium
     - Saturating 8-bit counter, err on a count below 32 or saturated,
       railed at code 0 or 31.
     - logic bench cases (silent ring, paused reference, both ends): with
       the logic bench. Planted start-up fault: with the faults
   * - DR7
     - The count read at the closing reference edge is up to three short
       and a changing bus can read as garbage.
     - medium
     - Count frozen in the clk_osc domain when the synchronised gate falls,
       handed back by a toggle through two flip-flops.
     - asynchronous sweep of 15.9 to 16.8 MHz in the logic bench: with the
       logic bench
   * - DR8
     - A synchronous reset with clk_ref stopped leaves the code unknown.
     - medium
     - Asynchronous reset of code, locked, err and railed, synchronised
       release.
     - Icarus reset test with clk_ref held at 0: with the logic bench
   * - DR9
     - A step judged on a smooth fit hides a bad major carry.
     - medium
     - The model bench simulates the pairs 0/1, 7/8, 15/16, 23/24 and 30/31
       on transistors.
     - model bench and the planted 17-unit MSB leg: with the model
   * - DR10
     - Whole-circuit runs make CI too long on two cores.
     - medium
     - calibrate stops shortly after lock, faults aim at short benches, each
       bench has a minutes bound.
     - CPU time of one calibrate and one supply run and the CI wall time
       are recorded in the README: present
   * - S1
     - A linear 5-bit DAC with steps under 2 % spans only about 1.5 in
       frequency, less than the corner spread of R and C together.
     - high
     - The DAC and the mirror's bank form the ratio (65 + code) / (96 -
       code), so every step is about the same fraction and the span is
       about 1.7.
     - calibrate at every corner prints the final code and railed: present.
       End frequencies per corner: with the model bench
   * - S2
     - The startup row passes a bias stuck at zero current, because nbias
       already sits at its final value and the ring can swing without it.
     - medium
     - The startup bench judges the multiplier's branch current (v(vres) is
       I times R) within 5 % of its settled value, and a row of the
       project's own holds vres above an absolute floor.
     - startup bench and the row ``bias_current_floor``: present
