# Aldtick

Aldtick is a 16.0 MHz on-chip clock IP for IHP SG13G2. A five-stage ring
oscillator with current-source pull-downs runs from the 3.3 V-domain supply
(2.4 V to 3.6 V, -40 C to 85 C). Each stage has a strong PMOS pull-up, so a
node rises quickly and the next stage's fall starts as soon as its pull-up
is off; the fall to the next stage's trip point, about 0.74 V below vdd, is
set by the stage current and the MOS gate load and does not depend on vdd.
A self-biased beta-multiplier reference with a cascode on its NMOS pair, so
that its current holds through a supply step, feeds a 5-bit trim DAC and a
complementary bank, which set the ring current in the ratio
(85 + code) / (116 - code). A successive-approximation search in 1.2 V
sg13g2_stdcell logic sets the code against the 32 MHz crystal reference at
every power-up. An edge cell makes a square clock from two sharp edges of
the ring half a period apart, an enable cell stops it only on a whole low
phase, and a level shifter and a standard-cell buffer hand it to the logic.

```
make calibrate    # build everything, run the calibrate bench at typical, print the locked frequency
make test         # the project's tests, then signoff run on each configuration in signoff/
```

The project needs the sign-off command `signoff`, installed on the machine
(`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list
(`signoff/pending`), and the design is then not signed off. It also needs
ngspice with XSPICE and the Icarus `ivlng` shim, Icarus Verilog, xschem,
Magic, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts in
`$FLOW_HOME` and the IHP SG13G2 PDK under `$PDK_ROOT`, as found on the
machine image. `.ci/run` installs `make` and the Python packages in
`requirements.txt` (numpy, scipy, pytest, klayout, matplotlib).

The datasheet is `doc/datasheet.rst`.

## 1. Block diagram

```
            vdd (2.4..3.6 V)                                                               vdd_logic (1.2 V)
  en -------------------------------------------------------------------------+
                                                                        +-----v------+  mask, n2_n
        en_core, kick                                                   | enable     |<-----------+
   +-----------+ nbias +-----------+ itrim +---------+ vbn  +--------+  | shift,     |            |
   | bias      |------>| trim_dac  |------>| mirror  |----->| ring   |  | stop latch |            |
   | beta mul. |       | 85 + code |       | 116-code|  +-->| 5 stage|  +--+---------+            |
   | cascode,  |<------+-----------+-------+---------+  |   +---+----+     | en_core, enhv, enb    |
   | start kick|  en_core (all cells)                   |       | n1..n5   v (power-down holds)    |
   +-----------+                                        |   +---v-------------+  clk  +---------+  +--------+
                            ^ code4..code0 (1.2 V)      +---| edges: replica, |------>| level_  |->| buf_1  |--> clk_out
                            |                               | readers, NORs   |-------| shifter |  +--------+
                            |                               +-----------------+       +---------+
                      +-----+--------------------------------------------------------------------------------+
   clk_ref 32 MHz --->| aldtick_cal: SAR search, counts clk_osc over 128 clk_ref cycles (64 at 16 MHz)         |
   rst_n, en,    ---->| SystemVerilog, sg13g2_stdcell, vdd_logic             -> locked, err, railed             |
   cal_start          +------------------------------------------------------------------------------------------+
```

## 2. Results

Every locked row of the specification is listed in the following table, with
its figure at each corner. The ring and the edges cell are simulated from
their extracted layouts (capacitance only, parallel fingers merged); the
bias, trim DAC, mirror, enable cell and level shifter from their schematics,
with wire estimates on the nets between cells. signoff labels such a row
"met on the schematic", because not every cell is extracted. The trim DAC
and the mirror are signed off extracted in their own configurations
(section 2.1).

All figures below come from `signoff run signoff/aldtick.toml` on commit
74f053e (section 4.1); they are the run's `spec/values.csv`, rounded. Every
frequency bench runs at a 0.25 ns step, at which a fixed-code frequency
carries about 0.1 % of numerical error (design notes, section 24).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| freq_typical | at most 3 % | 0.13 % (code 18) | | | met |
| freq_corners | at most 4 % | 0.13 % (code 18) | 0.98 % (code 27) | 1.04 % (code 3) | met |
| freq_mismatch | at most 4 %, 8 samples at tt | worst 1.01 % (sample 7), codes 17 to 19 | | | met |
| lock_time | at most 30 us | 26.21 us | 27.11 us | 25.55 us | met |
| supply_current | at most 100 uA | 84.4 uA | | | met |
| supply_deviation, -40 C | at most 5 % | 0.74 % | 0.38 % | 2.00 % | met |
| supply_deviation, 85 C | at most 5 % | 1.57 % | 0.35 % | 2.45 % | met |
| supply_deviation_stretch | at most 2.5 % (stretch) | as above | as above | as above | met at every corner |
| temperature_drift | at most 10 % | 1.36 % | | | met |
| startup | at most 5 us | 2.72 us | 3.25 us | 2.38 us | met |
| model_agreement | at most 3 % | 0.67 % | 0.35 % | 0.40 % | met, model against transistors |
| trim_step | at most 2 % | 1.65 % | 1.71 % | 1.54 % | met, transistor pairs at the carries, model elsewhere |
| jitter_stretch | at most 30 ps (stretch) | 35.2 ps | 32.7 ps | 38.0 ps | missed at every corner; an estimate from .noise; gates nothing |
| logic_bench | 0 failures | 0 | | | met, RTL in Icarus |
| logic_reset | 0 unknown outputs | 0 | | | met, RTL in Icarus |
| flow_violations | 0 | 0 | | | met, stock OpenROAD flow |
| flow_setup_slack | at least 0 ns | 17.97 ns | | | met, worst of slow and fast, 5 % derate |
| flow_hold_slack | at least 0 ns | 0.10 ns | | | met, worst of slow and fast, 5 % derate |

The supply rows trim at 3.0 V at each temperature end and sweep the supply
themselves, now with a point at 3.45 V.

The project's own rows, from the same run, are listed in the following
table. The eight rows from supply_step down are new with the clock path of
architecture section 9.

| row | what it holds | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| bias_current_floor | bias resistor voltage at the end of start-up | at least 40 mV | 58.9 mV | 47.0 mV | 69.8 mV |
| trim_not_railed, trim_no_error | calibrate search ends inside the range, without err | 0 | 0 | 0 | 0 |
| stage_sigma | frequency sigma before trim, DC bench, 30 seeds | at most 1 % | 0.67 % | 0.80 % | 0.58 % |
| carry_step | largest step magnitude at the 7/8, 15/16, 23/24 carries, 8 seeds at tt | at most 2 % | 1.49 % to 1.61 % | | |
| trim_reach_slow | f(31), model bench | at least 16.25 MHz | 19.54 MHz | 16.83 MHz | 23.42 MHz |
| trim_reach_fast | f(1), model bench | at most 16.0 MHz | 12.29 MHz | 10.52 MHz | 15.37 MHz |
| supply_trim_reach_slow | f(31) at 3.0 V, -40 C and 85 C | at least 16.25 MHz | 19.57 / 19.70 MHz | 16.84 / 17.03 MHz | 23.11 / 23.13 MHz |
| supply_trim_reach_fast | f(1) at 3.0 V, -40 C and 85 C | at most 16.0 MHz | 12.21 / 12.56 MHz | 10.46 / 10.75 MHz | 14.54 / 15.00 MHz |
| supply_trim_not_railed | supply bench's search ends inside the range | 0 | 0 | 0 | 0 |
| powerdown_stop | clk_out rising edges after en falls once at 4.5 us | at most 5 | 0 | 0 | 0 |
| powerdown_idle_current | mean vdd current with en low | at most 1 uA | 0.7 nA | 0.6 nA | 2.9 nA |
| powerdown_restart | en rising to bias and ring settled | at most 5 us | 1.78 us | 2.24 us | 1.45 us |
| supply_step | worst clk_out period against the settled period at its own vdd, 3.3 V to 2.4 V and back in 1 us ramps, calibrated code | at most 5 % (aim 2.5 %) | 2.00 % | 2.22 % | 2.22 % |
| start_overspeed | shortest clk_out period after a 1 us supply ramp, over the settled period of the reset code | at least 0.9 | 0.995 | 0.998 | 0.991 |
| restart_overspeed | the same after en rises again, held code | at least 0.9 | 0.992 | 0.996 | 0.983 |
| start_quiet | clk_out's largest level before the ring runs | at most 0.1 V | 2.51 uV | 2.34 uV | 7.53 uV |
| stop_runt | shortest clk_out high or low time after en falls, over its normal value, en falling at five phases | at least 0.9 | 0.997 | 0.997 | 0.993 |
| stop_rest | clk_out's level while disabled (rests low) | at most 0.1 V | 0.07 uV | 0.00 uV | 4.63 uV |
| duty_cycle | clk_out high share at the calibrated code, 3.0 V, -40 C and 85 C | 45 % to 55 % (aim 48 % to 52 %) | 50.1 % / 51.0 % | 51.2 % / 52.1 % | 49.7 % / 50.5 % |
| clk_levels | clk_out beyond its rails over the supply sweep | at most 0.1 V | 19 mV | 48 mV | 13 mV |

### 2.1 Drawn blocks

The ring with its edges cell, the trim DAC and the mirror are drawn by Magic
Tcl scripts in `layout/` and signed off each in its own configuration of kind
analog: zero DRC errors in the kit's KLayout deck, an LVS match, and one
block row on the extracted netlist at tt, ss_cold and ff_hot. The runs
`signoff run signoff/BLOCK.toml` gave SIGNOFF PASS for all three in the run
of section 4, with the following figures. The project's LU.b and wide-metal
script (`make layout-rules`) finds no violation in any cell.

| block | size | row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| ring and edges cell | 177.8 x 26.4 um, 35.9 x 19.7 um | ring_supply, ring frequency change over 2.4 V to 3.6 V from a fixed bias, with the edges cell's load | at most 2 % | 1.33 % | 1.59 % | 1.99 % |
| trim DAC | 32.9 x 128.5 um | dac_ratio, itrim against (85 + code) / 48, codes 0, 16, 31 | at most 2 % | 0.52 % | 0.04 % | 0.85 % |
| mirror | 48.4 x 149.5 um | mirror_ratio, vbn current against 34 / (116 - code), codes 0, 16, 31 | at most 2 % | 0.99 % | 0.31 % | 1.56 % |

The ring row at ff_hot moved from 1.82 % to 1.99 % when the edges cell
joined the ring's configuration, and sits 0.01 points inside its bar. It is
measured from an ideal bias; the clock's supply rows include the cascoded
bias.

The DAC's configuration also holds the planted layout fault
`tests/faults/dac_unit_wrong_bit.patch` (one unit of bit 4 drawn on the bit 3
leg), which LVS catches. The layouts are shown in `doc/layout_*.png`
(`make pngs`).

## 3. Ports

The top level `spice/aldtick.spice` connects the leaf cells and holds the
wire estimates of the nets between them. Its ports and those of the cells
are listed in the following table.

| cell | ports | note |
|---|---|---|
| aldtick | vdd vdd_logic vss en code4 code3 code2 code1 code0 clk_out | code bits as five scalar ports in place of the bus code[4:0] |
| aldtick_bias | vdd vss en nbias kick | en is en_core (vdd levels); kick is high while the start-up injector runs |
| aldtick_trim_dac | vss en nbias code4 code3 code2 code1 code0 itrim | holds the nbias diode; en gates the base leg |
| aldtick_mirror | vdd vdd_logic vss en enhv enb itrim code4 code3 code2 code1 code0 vbn | the bank legs are switched by the inverted code |
| aldtick_ring | vdd vss enhv enb vbn n1 n2 n3 n4 n5 | holds the vbn diode and the power-down hold devices |
| aldtick_edges | vdd vss enhv vbn n1 n2 n3 n4 n5 clk mask n2_n | replica stages, readers and NOR gates; clk at vdd levels, mask and n2_n form the stop window |
| aldtick_enable | vdd vdd_logic vss en kick mask n2_n en_core enhv enb | en at 1.2 V levels; en_core falls only inside the stop window; enhv = en_core and not kick |
| aldtick_level_shifter | vdd_logic vss in out | thick-oxide inverter pair; an sg13g2_buf_1 after it drives clk_out |
| aldtick_cal | clk_ref rst_n en cal_start clk_osc code[4:0] locked err railed | SystemVerilog, run in ngspice through d_cosim |

## 4. Sign-off and run time

`signoff/aldtick.toml` is a configuration of kind models. It includes
`signoff/aldtick.limits.toml`, which is an exact copy of the locked limits,
and holds the cells, benches and simulator options. `signoff/aldtick_ring.toml`
(the ring and the edges cell), `aldtick_trim_dac.toml` and
`aldtick_mirror.toml` are the drawn blocks' configurations of kind analog,
and `signoff/aldtick.toml` also holds the clock's planted faults. `make
signoff` runs all four side by side, each into its own log, then prints
the open items of `signoff/pending` and the four logs, the whole clock's
last. `signoff/pending` lists every row that is not met and every part of
the specification that is not built, each with its reason; no row of
signoff's is open, and the project's own open figures stand under
`project:` keys (section 4.2).

The CPU time of each bench is given in the following table, from the run of
section 4.1: the sum over the bench's runs of each run folder's file times
(first deck written to last file closed), on this 8-core machine with
eight runs at a time. The faults run two at a time.

| bench | runs | CPU time | longest run | bound (minutes) |
|---|---|---|---|---|
| calibrate | 11 | 7474 s | 1197 s | 40 |
| supply | 6 | 2008 s | 451 s | 15 |
| supply_step | 3 | 1762 s | 797 s | 25 |
| model | 3 | 1473 s | 646 s | 25 |
| stage | 90 | 922 s | 25 s | 2 |
| powerdown | 3 | 738 s | 350 s | 12 |
| sequence | 3 | 467 s | 224 s | 8 |
| startup | 3 | 403 s | 167 s | 8 |
| drift | 1 | 187 s | 187 s | 6 |
| flow | 1 | 136 s | 136 s | 30 |
| carry | 8 | 51 s | 10 s | 2 |
| logic | 1 | 2 s | 2 s | 4 |
| fault: bias_injection_on_enb (startup at three corners) | 3 | 275 s | 129 s | |
| fault: dac_msb_seventeen_units (model at three corners) | 3 | 1545 s | 690 s | |
| fault: logic_count_compare (logic) | 1 | 4 s | 4 s | |

The clock's benches sum to 260 CPU minutes and the faults to 30. With
eight runs at a time a run takes about 1.45 times as long
as alone (calibrate at tt: 640 s here for 31.5 us of simulated time, against
14 s per microsecond, about 440 s, with three runs on the machine), so the
longest runs of the supply, supply-step and drift benches were just over
half of their bounds in this run, and each is under half on an idle
machine. The drawn blocks' configurations took 205 s, 52 s and 47 s of
check time (the ring with the edges cell, the trim DAC and the mirror),
side by side with the clock.

The model records and the datasheet plots are make targets outside CI.
`make model-records` runs the model's fit at tt, ss and ff at -40 C, 27 C and
85 C and writes `aldtick/model_parameters.toml` and `doc/model_records.rst`;
`make plots` draws `doc/plot_*.png` from the bench folders of the last signoff
run of the clock and from the model, and the layout PNGs. Both were last run
on the state of commit 475362b and 95ac40b, before the clock path of
architecture section 9, and were not run again for it: the logic bench's
ring table still comes from the earlier fit.

### 4.1 CI run

`.ci/run` was run on a fresh clone of commit 74f053e, with an empty HOME
and CI=true, on this 8-core machine. It took 53.4 minutes of wall time and
292 CPU minutes (`/usr/bin/time`, user and system) and exited 0. The
200 pytest tests passed, the layout rule script found no violation, the
three drawn blocks ended with `SIGNOFF PASS`, and `signoff run
signoff/aldtick.toml` ended with `SIGNOFF PASS`: its 36 spec items passed, the
stretch row jitter_stretch is printed as missed, and the three planted
faults of the clock are caught.

A second clean-clone run, of commit 7903c52 (the deck runner shared by the
benches, no change of figures), exited 0 with `SIGNOFF PASS` on all four
configurations and every spec figure equal to the run above, in 53.9 minutes
of wall time and 295 CPU minutes.

### 4.2 Open figures

* CPU budget. The whole run takes 292 CPU minutes, over the 180-minute
  bound and the 150-minute aim, and 53.4 minutes of wall time on 8 cores, over
  the 30-minute aim. On a 2-core machine that is between about 100 and
  146 minutes of wall time (146 at this run's CPU time, about 100 if each
  run takes as long as it does alone), so it may exceed CI's 120-minute
  limit there. Calibrate alone is about 125 CPU
  minutes: eleven whole-clock runs of about 31 us each, with the logic, at
  the 0.25 ns step that the frequency figures need. What was tried: the
  ring's extraction merged per finger (16.7 s to 12.6 s per point), the
  fixed-code points cut to the periods they need, the reach bench folded
  into the model bench, and the DC decks started with gmin stepping (the
  stage bench from about 47 s to 13 s per run at ss_cold); trapezoidal
  integration saved a fifth and missed the step bound at ss_cold (design
  notes, sections 24, 29 and 30).
* Step bound. At 0.25 ns a fixed-code frequency carries up to about 0.1 %
  of numerical error, the supply step's worst period 0.13 points and the
  shortest pulse after a disable 0.30 % at tt (design notes, section 24).
* Stretch goal. The jitter estimate misses 30 ps at every corner.

## 5. Repository

| folder | contents |
|---|---|
| xschem | leaf cells; `write_core.py` types out the regular core sheets (trim DAC, mirror, ring, edges, enable), which say so on the sheet |
| spice | hand-written top level |
| layout | Magic Tcl scripts of the drawn cells, and the PNG writer |
| rtl | calibration logic; `tb/` its self-checking bench and reset test |
| flow | stock OpenROAD flow settings and constraints of the calibration logic |
| bench | the clock's decks and command benches; `blocks/` the drawn blocks' benches; `design/` design runs outside CI |
| aldtick | the frequency model and its fitted parameters, the jitter estimate, the measurement code of the command benches (`ringbench.py`, `timing.py`), the merge of parallel fingers in an extracted netlist (`merge.py`), and the LU.b and wide-metal script |
| tests | pytest tests of the model, the measurement code and the layout script; `faults/` the planted faults |
| signoff | configurations, locked limits and the pending list |
| doc | datasheet and its plots (`plots.py`), model records, architecture, design review record and design notes |
