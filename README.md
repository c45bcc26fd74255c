# Aldtick

Aldtick is a 16.0 MHz on-chip clock IP for IHP SG13G2. A five-stage ring
oscillator with constant-current pull-downs runs from the 3.3 V-domain supply
(2.4 V to 3.6 V, -40 C to 85 C). The current-limited fall delay and the
PMOS-driven rise delay move in opposite directions with the supply, so the
frequency stays nearly flat. A self-biased beta-multiplier reference feeds a
5-bit trim DAC, and a successive-approximation search in 1.2 V sg13g2_stdcell
logic sets the trim code against the 32 MHz crystal reference at every
power-up. A squarer and a level shifter hand the clock to the logic.

```
make calibrate    # build everything, run the calibrate bench at typical, print the locked frequency
make test         # the project's tests, then signoff run on each configuration in signoff/
```

The project needs the sign-off command `signoff`, installed on the machine
(`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list
(`signoff/pending`), and the design is then not signed off. It also needs
ngspice with XSPICE and the Icarus `ivlng` shim, Icarus Verilog, xschem and
the IHP SG13G2 PDK under `$PDK_ROOT`, as found on the machine image.
`.ci/run` installs `make` and the Python packages in `requirements.txt`.

## 1. Block diagram

```
            vdd (2.4..3.6 V)                                    vdd_logic (1.2 V)
  en ---+---------------------------------------------------+
        |                                                   |
   +----v-----+ nbias +-----------+ itrim +---------+ vbn  +-v------+  n5  +---------+ square +-------------+ clk_out
   | bias     |------>| trim_dac  |------>| mirror  |----->| ring   |----->| squarer |------->| level_      |--------->
   | beta mul.|       | 65 + code |       | 96-code |      | 5 stage|      | 3.3 V   |        | shifter     |
   | +startup |       | NMOS units|       | bank    |      | + cmim |      |         |        | 3.3 -> 1.2 V|
   +----------+       +-----^-----+       +----^----+      +--------+      +---------+        +-------------+
                            | code4..code0 (1.2 V levels)  |
                      +-----+------------------------------+-------------------------------------------------+
   clk_ref 32 MHz --->| aldtick_cal: SAR search, counts clk_osc over 128 clk_ref cycles (64 at 16 MHz)         |
   rst_n, en,    ---->| SystemVerilog, sg13g2_stdcell, vdd_logic             -> locked, err, railed             |
   cal_start          +------------------------------------------------------------------------------------------+
```

## 2. Results

Every locked row of the specification is listed in the following table, with
its figure at each corner and the run that made it. All figures come from the
schematic netlists with the kit's junction estimates and the wire estimates in
the schematics. No layout exists yet.

The figures below are from `signoff run signoff/aldtick.toml` on commit
3963d62, on this 8-core machine. They are the run's `spec/values.csv`,
rounded. The logic acts through d_cosim in every calibrate run.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| freq_typical | at most 3 % | 0.72 % (code 18) | | | met |
| freq_corners | at most 4 % | 0.72 % (code 18) | 0.61 % (code 30) | 0.41 % (code 1) | met |
| freq_mismatch | at most 4 %, 8 samples at tt | worst 1.97 % (sample 5), codes 13 to 22 | | | met |
| lock_time | at most 30 us | 23.58 us | 24.52 us | 23.08 us | met |
| supply_current | at most 100 uA | 37.6 uA | | | met |
| supply_deviation, -40 C | at most 5 % | 4.80 % (code 15) | 4.38 % (code 28) | 7.77 % (code 0, railed) | pending |
| supply_deviation, 85 C | at most 5 % | 1.44 % (code 18) | 2.60 % (code 31, railed) | 5.08 % (code 3) | pending |
| supply_deviation_stretch | at most 2.5 % (stretch) | as above | as above | as above | missed, gates nothing |
| temperature_drift | at most 10 % | 4.83 % (code 17) | | | met |
| startup | at most 5 us | 1.37 us | 1.73 us | 1.27 us | met |
| model_agreement | at most 3 % | | | | pending, model not built |
| trim_step | at most 2 % | | | | pending, model bench not built |
| jitter_stretch | at most 30 ps (stretch) | | | | not measured, model not built |
| logic_bench | 0 failures | | | | pending, bench not built |
| logic_reset | 0 unknown outputs | | | | pending, test not built |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | | | | pending, flow not built |

The project adds three rows of its own. bias_current_floor holds the bias
resistor voltage (branch current times R) at the end of the startup run above
40 mV: 70.4 mV, 57.8 mV and 83.1 mV. trim_not_railed and trim_no_error hold
the calibrate search off the ends of the code range and off err: both are 0
at all three corners.

The supply bench trims at 3.0 V at its own temperature, so its codes differ
from the calibrate codes. The fast process at -40 C needs a code below 0, and
ss at 85 C one above 31, so the trim range does not yet cover those crossings
(design notes, section 4). The sweep at ff shows the frequency rising with
the supply, and this is the open item for the corner work.

## 3. Ports

The top level `spice/aldtick.spice` connects the leaf cells and has no
devices of its own. Its ports and those of the cells are listed in the
following table.

| cell | ports | note |
|---|---|---|
| aldtick | vdd vdd_logic vss en code4 code3 code2 code1 code0 clk_out | code bits as five scalar ports in place of the bus code[4:0] |
| aldtick_bias | vdd vss en nbias | en at 1.2 V levels; vres is the resistor node probed by the startup bench |
| aldtick_trim_dac | vss en nbias code4 code3 code2 code1 code0 itrim | en added: it gates the base leg, so every leg has a matching 1.2 V switch |
| aldtick_mirror | vdd vdd_logic vss en itrim code4 code3 code2 code1 code0 vbn | vdd_logic, en and the code added: the bank legs are switched by the inverted code |
| aldtick_ring | vdd vss vbn n1 n2 n3 n4 n5 | as planned |
| aldtick_squarer | vdd vss in out | as planned |
| aldtick_level_shifter | vdd_logic vss in out | as planned |
| aldtick_cal | clk_ref rst_n en cal_start clk_osc code[4:0] locked err railed | SystemVerilog, run in ngspice through d_cosim |

## 4. Sign-off and run time

`signoff/aldtick.toml` is a configuration of kind models. It includes
`signoff/aldtick.limits.toml`, which is an exact copy of the locked limits,
and holds the cells, benches and simulator options. `signoff/pending` lists
every row that is not met and every part of the specification that is not
built yet, each with its reason.

The whole `signoff run` took 62 minutes of wall time and 343 CPU minutes
on 8 cores (`time signoff run`, same run as the table). Most of it is the
eleven calibrate runs. The calibrate run at ss_cold took 1755 s on one core,
measured from its run folder (deck written to log closed), and the one at tt
took 1020 s. A supply run (five trim points and the sweep) took 857 s to
1988 s of CPU time, as printed at the end of each bench's command log. On a
2-core machine the same run would take about three hours, more than CI allows.
The wall time of `.ci/run` on a clean clone is given in section 4.1.

### 4.1 CI run

`.ci/run` was run on a fresh clone of commit 3967733, with an empty HOME
and CI=true, on this 8-core machine. It took 51 minutes of wall time and 270
CPU minutes (`time bash .ci/run`). The 21 pytest tests passed and `signoff
run` ended with `SIGNOFF OPEN`: every failed item is on the pending list. Its
figures are equal to those of section 2.

## 5. Repository

| folder | contents |
|---|---|
| xschem | leaf cells; `write_core.py` types out the three regular core sheets (trim DAC, mirror, ring) |
| spice | hand-written top level |
| rtl | calibration logic |
| bench | calibrate and startup decks, supply and drift command benches, design benches for the topology choice |
| aldtick | Python measurement code of the command benches |
| tests | pytest tests of the measurement code |
| signoff | configuration, locked limits and the pending list |
| doc | design review record and design notes |
