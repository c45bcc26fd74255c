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

RESULTS_TABLE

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

RUN_TIME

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
