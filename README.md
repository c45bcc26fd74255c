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
its figure at each corner. The ring and the squarer are simulated from their
extracted layouts (capacitance only); the bias, trim DAC, mirror and level
shifter from their schematics, with wire estimates on the nets between cells.
signoff labels such a row "met on the schematic", because not every cell is
extracted. The trim DAC and the mirror are signed off extracted in their own
configurations (section 2.1).

All figures below come from `.ci/run` on a clean clone of commit 96aee5e
(section 4.1), which ran `signoff run` on each configuration in `signoff/`;
they are the runs' `spec/values.csv` and `spec/table.md`, rounded. The clock
rows that existed before the model, logic and flow gave the same figures in
the clean-clone CI run of commit eab2acd.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| freq_typical | at most 3 % | 0.42 % (code 17) | | | met |
| freq_corners | at most 4 % | 0.42 % (code 17) | 0.29 % (code 28) | 0.15 % (code 3) | met |
| freq_mismatch | at most 4 %, 8 samples at tt | worst 1.01 % (sample 3), codes 17 to 19 | | | met |
| lock_time | at most 30 us | 25.18 us | 25.96 us | 24.83 us | met |
| supply_current | at most 100 uA | 69.5 uA | | | met |
| supply_deviation, -40 C | at most 5 % | 1.33 % | 1.15 % | 2.86 % | met |
| supply_deviation, 85 C | at most 5 % | 2.02 % | 1.11 % | 2.97 % | met |
| supply_deviation_stretch | at most 2.5 % (stretch) | as above | as above | as above | missed at ff, both ends; gates nothing |
| temperature_drift | at most 10 % | 1.46 % | | | met |
| startup | at most 5 us | 3.78 us | 4.30 us | 3.22 us | met |
| model_agreement | at most 3 % | 0.69 % | 0.42 % | 0.41 % | met, model against transistors |
| trim_step | at most 2 % | 1.66 % | 1.72 % | 1.56 % | met, transistor pairs at the carries, model elsewhere |
| jitter_stretch | at most 30 ps (stretch) | 36.9 ps | 34.4 ps | 39.9 ps | missed at every corner; an estimate from .noise; gates nothing |
| logic_bench | 0 failures | 0 | | | met, RTL in Icarus |
| logic_reset | 0 unknown outputs | 0 | | | met, RTL in Icarus |
| flow_violations | 0 | 0 | | | met, stock OpenROAD flow |
| flow_setup_slack | at least 0 ns | 17.97 ns | | | met, worst of slow and fast, 5 % derate |
| flow_hold_slack | at least 0 ns | 0.10 ns | | | met, worst of slow and fast, 5 % derate |

The supply rows trim at 3.0 V at each temperature end and sweep the supply
themselves. At the calibrate deck's time step and tolerances a frequency
figure carries about 0.3 % of numerical error (design notes, section 16).

The project's own rows, from the same runs, are listed in the following
table.

| row | what it holds | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| bias_current_floor | bias resistor voltage at the end of start-up | at least 40 mV | 59.4 mV | 47.0 mV | 70.7 mV |
| trim_not_railed, trim_no_error | calibrate search ends inside the range, without err | 0 | 0 | 0 | 0 |
| stage_sigma | frequency sigma before trim, DC bench, 30 seeds | at most 1 % | 0.70 % | 0.84 % | 0.60 % |
| carry_step | largest step at the 7/8, 15/16, 23/24 carries, 8 seeds at tt | at most 2 % | 1.43 % to 1.60 % | | |
| trim_reach_slow | f(31) | at least 16.25 MHz | 19.67 MHz | 16.75 MHz | 23.69 MHz |
| trim_reach_fast | f(1) | at most 16.0 MHz | 12.31 MHz | 10.44 MHz | 15.50 MHz |
| supply_trim_reach_slow | f(31) at 3.0 V, -40 C and 85 C | at least 16.25 MHz | 19.77 MHz | 16.98 MHz | 23.32 MHz |
| supply_trim_reach_fast | f(1) at 3.0 V, -40 C and 85 C | at most 16.0 MHz | 12.59 MHz | 10.75 MHz | 15.04 MHz |
| supply_trim_not_railed | supply bench's search ends inside the range | 0 | 0 | 0 | 0 |
| powerdown_stop | clk_out rising edges after en falls | at most 5 | 3 | 4 | 4 |
| powerdown_idle_current | mean vdd current with en low | at most 1 uA | 0.4 nA | 0.3 nA | 5.9 nA |
| powerdown_restart | en rising to bias and ring settled | at most 5 us | 2.96 us | 3.36 us | 2.67 us |

The two reach rows show the trim range's spare at its ends: f(31) at ss_cold
is 3.0 % above the 16.25 MHz that the search needs, and f(1) at ff_hot is
3.1 % below 16.0 MHz.

### 2.1 Drawn blocks

The ring with its squarer, the trim DAC and the mirror are drawn by Magic Tcl
scripts in `layout/` and signed off each in its own configuration of kind
analog: zero DRC errors in the kit's KLayout deck, an LVS match, and one
block row on the extracted netlist at tt, ss_cold and ff_hot. The runs
`signoff run signoff/BLOCK.toml` gave SIGNOFF PASS for all three in the CI
run of section 4.1, with the following figures. The project's LU.b
and wide-metal script (`make layout-rules`) finds no violation in any cell.

| block | size | row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| ring and squarer | 177.8 x 26.4 um, 11.8 x 12.2 um | ring_supply, ring frequency change over 2.4 V to 3.6 V from a fixed bias | at most 2 % | 1.15 % | 0.75 % | 1.82 % |
| trim DAC | 32.9 x 128.5 um | dac_ratio, itrim against (85 + code) / 48, codes 0, 16, 31 | at most 2 % | 0.52 % | 0.04 % | 0.85 % |
| mirror | 48.4 x 149.5 um | mirror_ratio, vbn current against 34 / (116 - code), codes 0, 16, 31 | at most 2 % | 0.99 % | 0.31 % | 1.56 % |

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
and holds the cells, benches and simulator options. `signoff/aldtick_ring.toml`,
`aldtick_trim_dac.toml` and `aldtick_mirror.toml` are the drawn blocks'
configurations of kind analog, and `signoff/aldtick.toml` also holds the
clock's planted faults. `make signoff` runs all four. `signoff/pending` would
list every row that is not met and every part of the specification that is
not built, each with its reason; it holds none now.

The CPU time of each bench is given in the following table. For the clock's
benches it is the sum over the bench's runs in the CI run of section 4.1,
from each run folder's file times (command started to last file closed), on
this 8-core machine with eight runs at a time; the model and flow benches
print their own CPU time, which agrees within 10 %. For the drawn blocks it is
the user time of `signoff run signoff/BLOCK.toml -j 2` on the state of commit
45a2d6b.

| bench | runs | CPU time | longest run | bound |
|---|---|---|---|---|
| calibrate | 11 | 1901 s | 209 s | 15 min |
| supply | 6 | 956 s | 186 s | 10 min |
| model | 3 | 749 s | 266 s | 15 min |
| stage | 90 | 341 s | 6 s | 2 min |
| powerdown | 3 | 251 s | 96 s | 6 min |
| startup | 3 | 156 s | 58 s | 5 min |
| reach | 3 | 109 s | 41 s | 3 min |
| drift | 1 | 106 s | 106 s | 5 min |
| flow | 1 | 102 s | 102 s | 30 min |
| carry | 8 | 13 s | 2 s | 2 min |
| logic | 1 | 2 s | 2 s | 4 min |
| fault: 17-unit MSB leg (model at three corners) | 3 | 671 s | 239 s | |
| fault: start-up injection on enb (startup at three corners) | 3 | 50 s | 20 s | |
| fault: count compared with >= (logic) | 1 | 2 s | 2 s | |
| ring and squarer (DRC, LVS, extraction, ring bench) | 3 | 73 s | | |
| trim DAC (with the planted fault) | 3 | 36 s | | |
| mirror | 3 | 31 s | | |

The clock's benches sum to 4686 CPU seconds (78 minutes) and the faults to
723 CPU seconds (12 minutes). Each longest run is under half its bound.

The model records and the datasheet plots are make targets outside CI.
`make model-records` runs the model's fit at tt, ss and ff at -40 C, 27 C and
85 C (nine runs of about 2 CPU minutes each) and writes
`aldtick/model_parameters.toml` and `doc/model_records.rst`; `make plots`
draws `doc/plot_*.png` from the bench folders of the last signoff run of the
clock and from the model, and the layout PNGs.

### 4.1 CI run

`.ci/run` was run on a fresh clone of commit 96aee5e, with an empty HOME
and CI=true, on this 8-core machine. It took 18.5 minutes of wall time and
92.4 CPU minutes (`/usr/bin/time`, user and system) and exited 0. The 157
pytest tests passed, the layout rule script found no violation, the three
drawn blocks ended with `SIGNOFF PASS`, and `signoff run
signoff/aldtick.toml` ended with `SIGNOFF PASS`: its 28 spec items passed,
with the two stretch rows printed as missed, and the three planted faults of
the clock are caught. The clean-clone runs of commits c9e8b4b (19.5 minutes,
94.7 CPU minutes) and 8f475e0 gave the same figures, but the start-up fault
of 8f475e0 was not counted as caught (design notes, section 23).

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
