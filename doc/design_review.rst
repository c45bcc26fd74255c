=============================
Aldtick design review record
=============================

1. Findings
===========

The plan was reviewed against the requirements before design work, and again
by a second reading of the plan. Each finding below was worked as a concrete
failing case. The covering test or run is marked *present* where it exists in
this repository, and *with the part* where it arrives with a block that is not
built yet. Section 2 holds the findings on the first circuit and section 3
the review of the revised stage, chain and trim (``doc/architecture.rst``).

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
       End frequencies f(0) and f(31) per corner: ``model``, present
   * - DR5
     - en and cal_start raised together: the first window closes before the
       ring runs, keeps the MSB and locks far too fast.
     - high
     - The search waits for 16 clk_osc edges; lock time is measured from en
       in exactly that sequence.
     - calibrate at every corner: present. Silent-oscillator case in the
       logic bench: present
   * - DR6
     - A dead ring counts zero, keeps every bit and locks at code 31. A
       paused clk_ref lets a 7-bit counter wrap.
     - medium
     - Saturating 8-bit counter, err on a count below 32 or saturated,
       railed at code 0 or 31.
     - logic bench cases (silent ring, reference paused 2 us and 8 us in
       five states, both ends): present. Planted start-up fault
       (injection gated by enb), which fails ``startup``: present
   * - DR7
     - The count read at the closing reference edge is up to three short
       and a changing bus can read as garbage.
     - medium
     - Count frozen in the clk_osc domain when the synchronised gate falls,
       handed back by a toggle through two flip-flops.
     - asynchronous sweep of 15.9 to 16.8 MHz at six reference phases in
       the logic bench: present
   * - DR8
     - A synchronous reset with clk_ref stopped leaves the code unknown.
     - medium
     - Asynchronous reset of code, locked, err and railed, synchronised
       release.
     - Icarus reset test with clk_ref held at 0: present
   * - DR9
     - A step judged on a smooth fit hides a bad major carry.
     - medium
     - The model bench simulates the pairs 0/1, 7/8, 15/16, 23/24 and 30/31
       on transistors.
     - model bench and the planted 17-unit MSB leg, which fails
       ``trim_step``: present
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
       End frequencies per corner: ``model``, present
   * - S2
     - The startup row passes a bias stuck at zero current, because nbias
       already sits at its final value and the ring can swing without it.
     - medium
     - The startup bench judges the multiplier's branch current (v(vres) is
       I times R) within 5 % of its settled value, and a row of the
       project's own holds vres above an absolute floor.
     - startup bench and the row ``bias_current_floor``: present

2. Findings on the first circuit
================================

The first circuit was read from its netlists and waveforms and run at points
outside CI. The findings and their fixes are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Supply deviation 7.77 % at ff, -40 C (code 0, railed) and 5.08 % at
       ff, 85 C. The chain's output conductance flattened a ring that slows
       with vdd, and nothing tied that coefficient to the pull-up.
     - high
     - Strong pull-up, switch below the source and a MOS gate load make the
       ring cell flat on its own (within 1.2 % from an ideal current at all
       six points); the chain uses long channels and adds about 2 %.
     - ``supply`` at six points, ``make supply-terms`` (design notes,
       section 7): present
   * - R2
     - Frequency sigma before trim 4 % to 7 %, from small diodes at low
       current density driving large copies.
     - high
     - Budget by group (design notes, section 8); diodes moved into the
       cells of their copies and sized with their copies.
     - row ``stage_sigma`` (30 seeds, three corners): present. The
       transient cross-check of ``make crossings`` (8 samples) shows 1.0 %
       to 1.6 %, more than the row; the share it misses is not traced
       (design notes, section 17).
   * - R3
     - The trim range misses the supply bench's points at both ends, and
       the trip point spread alone is worth about 9 codes.
     - high
     - MOS gate load (4 % spread, smallest at ss), bias resistor mostly
       rsil (coefficient near zero), ratio (85 + code) / (116 - code).
     - rows ``trim_reach_*``, ``supply_trim_reach_*``,
       ``supply_trim_not_railed``; ``make crossings``: present
   * - R4
     - With en low the ring kept running with growing periods for tens of
       microseconds and drew about 1.3 uA.
     - high
     - vdd-level enables from the bias; every node of the chain and ring
       is held, and the ring rests with n1 high and n2, n4 low.
     - deck ``powerdown``, rows ``powerdown_*``: present
   * - R5
     - The bias overshoots three times its final current and the startup
       bench saw only the rising edge.
     - medium
     - Weaker injector, a copy of MN1 ends the injection; two-sided bands
       on the bias branch and the ring period; the search waits for 32
       clk_osc edges.
     - ``startup`` (two-sided), ``calibrate``: present
   * - R6
     - One calibrate run took 17 to 29 CPU minutes and a clean-clone CI run
       passed its bench bound.
     - high
     - Legs merged per bit, fixed-code points from the operating point,
       xtrtol kept at 7 with XSPICE, buffers removed from static lines.
     - README, section 4: present
   * - R7
     - The reset code was typed in two places; the trip point was stated
       two ways.
     - low
     - The startup and powerdown decks take the code from the logic held
       in reset; the trip drop is printed by ``stage``.
     - ``startup``, ``powerdown``, ``stage``: present
   * - R8
     - No row checked the code steps under mismatch; 19 of 30 seeds had a
       step above 2 % at a carry.
     - high
     - Unit 0.3 um / 30 um at 100 nA (0.9 % sigma), nominal step at most
       1.8 %.
     - row ``carry_step`` (8 seeds): present
   * - R9
     - With no reference clock the logic stays in reset: err never rises,
       locked stays low, and nothing tells the sequencer that calibration
       did not happen.
     - medium
     - A watchdog in the clk_osc domain, armed by cal_start until the
       search runs and while it runs, raises err after 16 clk_osc cycles
       without a change of a beat that toggles every 8 clk_ref cycles. err
       hides locked and railed, holds until the next cal_start, en or
       rst_n, and a cal_start with the reference back starts a new search
       (design notes, section 19).
     - logic bench cases ``ref_absent``, ``ref_stops_mid_search``,
       ``ref_gated_after_lock``, ``restart_ref_gated``, ``ref_late_retry``,
       ``ref_stop_retry``: present

3. Review of the revised stage, chain and trim
==============================================

The revised plan was given with the specification to one reviewer who had no
part in it, with an exploration netlist and a deck to run it. Its findings
and what was done are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - The plan's 64 s for the first 3 us of calibrate gives about 10.7
       minutes for a whole run, not 4 to 6.
     - high
     - Measured on the built deck: the reference enters the bridge
       without a buffer and xtrtol stays at 7; about 5 minutes at tt.
     - README, section 4: present
   * - V2
     - With en raised after the ramp the bias overshoots by 230 % to
       278 %, because the injection ends only near the final current.
     - medium
     - The device that ends the injection is a copy of MN1; the injector
       is 0.3 um / 4 um.
     - ``startup``, ``powerdown`` restart: present
   * - V3
     - f(31) at ss, -40 C is only 0.55 % above 16.25 MHz, and 2 fF per
       ring node removes it.
     - medium
     - Ring wire estimate raised to 6 fF, range re-centred; the extracted
       ring and squarer replace the estimate, and the range was centred
       again on them (design notes, section 15).
     - rows ``trim_reach_slow``, ``supply_trim_reach_slow``: present
   * - V4
     - Devices beyond the model's range (L up to 10 um, W per finger 0.3
       um to 10 um).
     - medium
     - Long devices are stacks of devices of 10 um or less; fingers of
       10 um or less.
     - netlists: present
   * - V5
     - n5 never reaches the low rail at ff_hot, so a rail test on the ring
       node would never pass.
     - medium
     - The startup bench judges the full swing at the squarer output.
     - ``startup``: present
   * - V6
     - Reference fed straight to the logic; code and en lines driven by
       bridges and resistors in place of standard cells.
     - medium
     - The reference enters the bridge, which is the logic's input,
       through 50 ohm; it is a sine since the pulse's breakpoints pulled the
       simulated ring (section 4, E1). The code and en lines keep a 1 kohm
       source and their real load. Kept, for run time.
     - ``calibrate``
   * - V7
     - rppd is used, but the specification names rsil and cap_cmim.
     - low
     - The resistor is 96 % rsil by value; rppd stays as a short trim
       segment. cap_cmim remains in the enable delay; the ring load is a
       kit MOS gate, chosen for its spread.
     - design notes, section 7

4. Findings while drawing and re-simulating
===========================================

The following cases were found while the core was drawn and the clock was
simulated on the extracted ring.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - Four of eleven calibrate runs ended at 16.000 MHz within 0.006 %:
       the breakpoints of the pulse reference locked the simulated ring to
       half the reference frequency.
     - high
     - Sine reference; the remaining numerical error of about 0.3 % is
       written beside the figures (design notes, section 16).
     - ``calibrate``: present
   * - E2
     - Extraction slowed the ring by about 9 %, which moved the trim range
       off centre.
     - high
     - Gate load re-sized to 2.65 um x 2.6 um on the extracted ring and
       squarer with the wire estimates between cells.
     - rows ``trim_reach_*``, ``supply_trim_reach_*``: present
   * - E3
     - The extracted DAC and mirror hold about 650 devices each, which made
       a fixed-code run of the clock more than five times slower.
     - medium
     - The clock's benches keep those two cells schematic; their extracted
       ratios are signed off in their own configurations.
     - rows ``dac_ratio``, ``mirror_ratio``: present
   * - E4
     - The ring's block row fails while the squarer that loads n5 has no
       layout.
     - medium
     - The squarer is drawn and signed off with the ring.
     - ``signoff/aldtick_ring.toml``: present

5. Review of the model, the logic bench and the flow
====================================================

The plan for the model, the reference watchdog of R9, the logic bench and
the flow was given with the specification to one reviewer who had no part
in it. Its findings and what was done are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - The first count window could open before the ring has settled after
       start-up.
     - medium
     - Not a new fault: the search waits for 32 clk_osc edges, at most 224
       reference cycles, before its first window.
     - ``calibrate`` at three corners, logic bench ``lock_time``: present
   * - W2
     - Once the watchdog set err, only en or rst_n cleared it, but the
       sequencer runs on clk_osc and cannot drop en, so it had no retry.
     - high
     - A cal_start edge clears the watchdog's err; a request seen before or
       with the loss is dropped, so only the retry starts a search.
     - logic bench ``restart_ref_gated``, ``ref_late_retry``,
       ``ref_stop_retry``: present
   * - W3
     - The watchdog could be disarmed between two bits of a search.
     - low
     - Not a fault: osc_run stays high from the start of a search to its
       end, and the watchdog is armed while it is seen high.
     - logic bench ``ref_stops_mid_search``: present
   * - W4
     - With clk_ref gated after a lock, a new cal_start left the old lock
       showing, because only the clk_ref side could clear it.
     - high
     - locked and railed are hidden from the cal_start edge in the clk_osc
       domain until the new search is seen running.
     - logic bench ``ref_gated_after_lock``, ``restart_ref_gated``:
       present
   * - W5
     - The cal_start edge taken into clk_osc could be lost or doubled.
     - low
     - Not a fault: it passes three flip-flops and the edge is taken
       between the second and the third.
     - logic bench restart and order cases: present
   * - W6
     - The time from a missing reference to err was not bounded.
     - medium
     - Bounded at about 7.2 us from en: 5 us of start-up and 22 clk_osc
       cycles of a 10 MHz ring (watch time and synchronisers).
     - logic bench ``ref_absent`` prints the time against its bound;
       datasheet, section 6
   * - W7
     - The 17-unit MSB fault moves the frequency step only by the fall's
       share of the period, so it would be missed if the rise dominated.
     - medium
     - The fall share is about 0.88 at tt; the fault steps the 15/16 pair
       by 2.35 % against 1.55 % clean at tt (design notes, section 20).
       The [[fault]] entry reruns
       the row at the three corners.
     - fault entry on ``trim_step``: present
   * - W8
     - The step row took the smooth fitted table off the carries, which
       cannot show a leg drawn a unit too large away from a carry.
     - medium
     - The steps off the carries come from the DC chain current of every
       code fed through the ring equation.
     - ``model``: present
   * - W9
     - The ring fit uses an ideal current into vbn, which is not how the
       ring is fed in the clock.
     - low
     - Kept, because it separates the ring from the chain. The ring deck
       uses the same extracted netlist, and the error it leaves is bounded
       by the whole-clock agreement.
     - row ``model_agreement``: present
   * - W10
     - The ring-from-current deck could start at the ring's metastable DC
       point.
     - low
     - Not a fault: the deck sets the ring nodes by .ic.
     - ``model``: present
   * - W11
     - The plan's text described the jitter's window weighting in a way
       that the implementation does not follow.
     - low
     - The implementation weights each noise by sinc^2 of its fall window
       (design notes, section 21); the plan text was wrong.
     - ``tests/test_noise.py``: present
   * - W12
     - The model bench's CPU time was not budgeted.
     - medium
     - About 4 CPU minutes per corner, measured, and its fault reruns it
       at three corners; listed in the README.
     - README, section 4: present
   * - W13
     - The flow left the watchdog's paths from the ports into clk_osc and
       from clk_osc to the outputs without a constraint.
     - medium
     - Max-delay of the port budget plus the crossing bound on both,
       without hold checks.
     - ``flow``: present

The following case was found while the logic bench was built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - A reference pause shorter than about 1 us inside a count window is
       not seen by the watchdog, and the longer window can clear a bit that
       should be kept, so the search locks at a wrong code without err.
     - medium
     - Open. The datasheet asks for a reference without gaps during a
       search (section 9). Pauses of 2 us and 8 us end with err.
     - logic bench ``ref_pause_*`` (2 us and 8 us only)

6. The clock in time
====================

The clock was run in time at the codes that calibrate picks, and the
following faults were found. None of them shows in a static row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - vdd falling from 3.3 V to 2.4 V in 1 us stretched single periods by
       up to 37 % for about 1.5 us at tt, and the rise back shortened them
       by 20 %. The bias core's pgate lagged vdd through about 0.9 pF of
       MN2's drain to ground (design notes, section 25).
     - high
     - Cascode MNc on MN2, its gate from a diode stacked on MN1.
     - ``supply_step`` at three corners: present
   * - T2
     - After every enable the clock ran up to 3.1 times its settled
       frequency for about 1.5 us: the injector's overdrive of pgate
       travelled down the chain to vbn (design notes, section 26).
     - high
     - MNkh holds nbias while the injector runs; the injector is stronger,
       and kick keeps the ring held until the bias is up.
     - ``start_overspeed`` (startup) and ``restart_overspeed`` (powerdown)
       at three corners: present
   * - T3
     - en falling at 3/5 or 4/5 of a period cut the last low pulse to
       11.3 ns or 14.5 ns, and clk_out rested high.
     - medium
     - aldtick_enable starts the power-down only inside the window after
       clk falls; clk_out rests low.
     - ``stop_runt`` and ``stop_rest`` at five phases and three corners:
       present
   * - T4
     - clk_out was high for 66 % to 82 % of the period, and its shape moved
       with the corner.
     - medium
     - aldtick_edges times the clock by two sharp ring events half a period
       apart; no state element (design notes, section 27).
     - ``duty_cycle`` at three corners and both temperature ends: present
   * - T5
     - The calibrate deck's frequencies read 0.85 % fast at its 1 ns step,
       the fixed-code benches 0.28 % at 0.5 ns, and the deck measured
       100 ns after the last code change.
     - medium
     - Every frequency bench holds its step to 0.25 ns (the ring block
       bench 0.125 ns); the calibrate deck measures from 3 us after lock
       (design notes, section 24).
     - convergence table of the design notes, section 24: present
   * - T6
     - clk_out swung from -0.23 V to 1.29 V on a 1.08 V logic supply: the
       thick-oxide output inverter kicked it past the rails.
     - low
     - A standard-cell buffer after the down shift drives clk_out.
     - ``clk_levels`` at three corners and both temperature ends: present
   * - T7
     - The frequency rose 1.3 % to 3.0 % from 3.3 V to 3.6 V in every
       supply sweep, which is the whole miss of the 2.5 % stretch at ff.
     - low
     - The cascode halves the chain's share; the ring cell's own rise
       above 3.3 V stays (design notes, section 25). The sweep has a point
       at 3.45 V.
     - ``supply_deviation`` and its stretch row: present
   * - T8
     - The carry row took the signed largest step, so a falling step of
       any size passed.
     - medium
     - The deck prints the largest magnitude only when all three steps
       rise; otherwise the row fails as not measured.
     - ``tests/test_carry.py``: present
   * - T9
     - The datasheet gave no clk_out edge after en falls; en falling between
       the stop window and the next rising edge lets one more whole period
       run.
     - low
     - Stated in the datasheet (section 9).
     - none: ``powerdown_stop`` drops en once only

The plan of these fixes (architecture, section 9) was given with the
specification to one reviewer who had no part in it. It worked by short
transient runs of the plan's netlists at the benches' settings. Its
findings and what was done are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - U1
     - With nbias held while the injector runs, the ring first swung fully
       at 5.30 us from a 1 us ramp at ss, 85 C and 2.4 V, over the 5 us
       limit, and at 4.63 us at ss_cold.
     - high
     - Stronger injector (0.5 um / 1 um), so the core starts sooner while
       the hold keeps its overdrive from the chain.
     - ``startup`` at three corners: present; ``make crossings`` (ss,
       85 C) outside CI
   * - U2
     - During a first start with en high, clk_out was high for 3.7 us
       before the ring ran: the ring's holds were released while vbn was
       still near 0 V.
     - medium
     - kick keeps the ring's and the mirror's holds engaged until the
       bias is up; a gate capacitor from vdd makes kick follow a fast
       ramp.
     - ``start_quiet`` (startup) at three corners: present
   * - U3
     - The fixed-code decks failed at their first time point at ff,
       -40 C, so the supply rows could not be run at that temperature end.
     - medium
     - The benches set the clock path's and the latch's nodes by .ic with
       the ring's (design notes, section 27).
     - ``supply`` at ff, -40 C: present
   * - U4
     - The CPU budget was not shown to close: a fixed-code point cost 2.08
       times as much at ss_cold with the new path, and the two new benches
       are long transients.
     - medium
     - The ring's extraction is merged per finger, the fixed-code points
       run only as long as a frequency guess needs, and the reach rows take
       the model bench's points; the README gives each bench's CPU time.
       The budget is not closed: the whole run stays over 180 CPU minutes
       (README, section 4).
     - README, section 4: present, over budget
   * - U5
     - The trim aim of 3 % inside each bar could not be met with a lower
       bar of 15.75 MHz, and a 5 % shorter rsil put the range off centre.
     - low
     - The fast bar is f(1) at most 16.0 MHz, against which both ends can
       sit about 3.6 % inside. rsil was set from the reach runs to
       1600 um.
     - ``trim_reach_slow``, ``trim_reach_fast``: present
   * - U6
     - A step from 3.6 V at ff_hot gave +2.89 % / -2.60 %, over the 2.5 %
       aim, and the static deviation at ff is 2.5 % or more at both
       temperature ends.
     - low
     - Inside the 5 % limit. The step row starts at 3.3 V; the stretch
       row is reported as it stands.
     - ``supply_deviation_stretch``: printed
