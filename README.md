# ginra

ginra is an 8-bit, microwatt R-2R voltage DAC with a unity-gain output buffer in IHP SG13G2. It sets the electrode-offset cancellation level in the front end of an ECG patch, and it must meet its DNL untrimmed. The ladder divides a 0.5 V reference between ground and vref, so one LSB is 1.953 mV, and the buffer drives 20 pF from 15.6 mV (code 8) to 498 mV (code 255). Supply is 1.08 to 1.32 V and temperature 0 to 70 C.

```
  vref (0.5 V, 100 ohm)
    |
  b0..b7 --> bitswitch x8 ------ leg0..leg7 --+
  vss -----> bitswitch (term) -- term --------+--> ladder --lad--> (+)
                                                                    buffer ---+--> out (20 pF)
                                                           +------> (-)       |
                                                           +------------------+
  bias: sinks ibias (100 nA) out of the buffer's PMOS diode
```

Every ratio comes from matched units. The ladder is 25 identical rhigh units (4.7/1329 um, 6246 um² each) plus a dummy at each end, with R as one unit and 2R as two in series. Every leg, the terminating one too, is switched by the same transmission-gate cell, so every leg sees the same Ron. The bias is a weak-inversion beta multiplier whose resistor is rhigh of 1 um width, and the buffer's Miller nulling resistor is the same rhigh, so Rz tracks 1/gm2 over process and temperature.

## Results

Every row figure below comes from `signoff run signoff/ginra.toml --release` and `signoff run signoff/ladder.toml --release` on this commit's circuit. The CI run (`.ci/run`, which calls `make test`) runs the same configurations with the same fixed seeds and gives the same figures. Each is the worst over the corner's runs, and the sampled rows are the worst of 40 fixed mismatch seeds. "Extracted" means that the ladder was simulated as Magic extracted it from its drawn array (`parasitics = "rc"`), with the bit switches, buffer and bias from their schematics. signoff's own table marks these rows "met on the schematic", because three of the four blocks are schematics. The ladder row runs the extracted ladder alone. The model rows compare the Verilog-A model with the transistors (extracted ladder) at two fixed samples at tt.

| row | netlist | limit | tt | slow | fast | unit |
|---|---|---|---|---|---|---|
| DNL, codes 8 to 255 | extracted | at most 0.5 | 0.161 | 0.167 | 0.159 | LSB |
| DNL, stretch | extracted | at most 0.25 | 0.161 | 0.167 | 0.159 | LSB |
| INL, endpoint line of codes 8 and 255 | extracted | at most 1 | 0.152 | 0.157 | 0.153 | LSB |
| offset, out minus lad at codes 8, 128, 255 | extracted | at most 10 | 2.79 | 2.76 | 3.28 | mV |
| settling, code 127 to 128 | extracted | at most 20 | 7.35 | 10.49 | 4.46 | us |
| phase margin, codes 8, 128, 255 | extracted | at least 55 | 88.8 | 90.8 | 79.4 | deg |
| start-up, 20 us supply ramp | extracted | at most 100 | 21.2 | 32.9 | 20.4 | us |
| code walk from power-up | extracted | at most 5 | 0.104 | 0.139 | 0.209 | LSB |
| settled supply plus reference current | extracted | at most 7 | 4.61 | | | uA |
| model against transistors, codes 8 to 255 | model against extracted | at most 0.25 | 0.042 | | | LSB |
| ladder alone, DNL at lad (ladder_dnl) | extracted ladder alone | at most 0.5 | 0.190 | 0.192 | 0.186 | LSB |

Rows of our own:

| row | netlist | bound | tt | slow | fast | unit |
|---|---|---|---|---|---|---|
| DNL held at the stretch bound (dnl_held) | extracted | at most 0.25 | 0.161 | 0.167 | 0.159 | LSB |
| start-up from the held zero-current state (startup_dead) | extracted | at most 5 | 0.046 | 0.042 | 0.054 | us |
| code-walk error (walk_error) | extracted | at most 0.25 | 0.104 | 0.139 | 0.209 | LSB |
| buffer loop gain at codes 128 and 255 (loop_gain) | extracted | at least 60 | 78.9 | 77.9 | 75.1 | dB |
| model's 127 to 128 settling over the transistors' (model_settling) | model against extracted | 0.7 to 1.4 | 1.042 | | | |
| sigma of the ladder's DNL at code 128 (ladder_dnl128_sigma) | extracted ladder alone | at least 0.0364 | 0.086 | | | |

The drawn ladder has zero DRC errors in the kit's KLayout deck and matches its schematic in LVS, and `ginra.rules` finds no violation (zero N+ areas for LU.b, 208 wide Metal1 spaces measured with 4.98 um of margin). Both configurations end in SIGNOFF PASS, with `--release` and in CI, and every planted fault is caught. The stretch DNL row is printed and gates nothing, so the row dnl_held of our own holds the same bound as a gate. The model's two samples settle in 7.69 and 7.68 us against the transistors' 7.38 and 7.47 us (ratios 1.042 and 1.029).

The datasheet `doc/datasheet.md` adds the figures that an ECG front end needs, from `make datasheet` (extracted, no mismatch): output noise in the ECG band, supply rejection at 50 Hz and 1 kHz, the glitch at the 127 to 128 step and the current against code. `make yield` takes the model's DNL and INL over 1000 seeds at tt and 200 at slow and fast with parameters from each seed's block runs (`doc/yield.md`). No draw exceeds 0.25 LSB of DNL, and the worst reads 0.203 LSB at tt.

Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 70 C, passives bcs), all with vref at 0.5 V. The crossings are recorded in `doc/crossings.md`.

The walk at tt settles as follows (`make`, extracted ladder with the other blocks from their schematics, on this commit's circuit).

| code | ideal (mV) | out (mV) | error (LSB) | current (uA) |
|---|---|---|---|---|
| 8 | 15.625 | 15.828 | +0.104 | 3.781 |
| 64 | 125.000 | 125.034 | +0.017 | 3.749 |
| 85 | 166.016 | 166.008 | -0.004 | 4.611 |
| 127 | 248.047 | 248.035 | -0.006 | 4.062 |
| 128 | 250.000 | 249.992 | -0.004 | 3.662 |
| 171 | 333.984 | 333.900 | -0.043 | 4.596 |
| 255 | 498.047 | 498.004 | -0.022 | 3.719 |

## Pins

| pin | direction | level | notes |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | |
| vref | input | 0.5 V | bench reference through 100 ohm |
| b0 .. b7 | input | vss or vdd | static code, b7 is the MSB |
| out | output | 15.6 to 498 mV | codes 8 to 255, 20 pF load |

## Blocks

| cell | file | content |
|---|---|---|
| ladder | `cells/ladder.spice`, `layout/ladder.py` | 25 rhigh units and 2 dummies, typed out by `cells/ladder.py` and drawn by `layout/ladder.py` |
| bitswitch | `cells/bitswitch.spice` | two inverters, a 30/0.3 um transmission gate to vref and one to vss |
| buffer | `cells/buffer.spice` | PMOS pair 4/10.5 um, NMOS mirror with regulated cascodes, NMOS output 12/0.26 um, Cc of 2 pF in cap_cmim, Rz in rhigh |
| bias | `cells/bias.spice` | NMOS beta multiplier with K = 4 and 530 kohm of rhigh, NMOS output sink, start-up that acts in DC |
| ginra | `cells/ginra.spice` | the top cell, nine bit switches, ladder, buffer at unity gain, bias |

The device comments cite the gm/ID tables that `make tables` writes to `build/gmid/` (sg13_lv_nmos and sg13_lv_pmos, L from 0.13 to 4 um, tt at 27 C and ss at 0 C). Long nets of the schematic blocks carry estimated wire loads as the kit's `cparasitic`. The ladder has none, because it is simulated as extracted. No project subcircuit uses `m=`.

## Ladder layout

![ladder layout](doc/ladder_layout.png)

`make gds` draws the ladder with gdstk as `build/gds/ladder.gds` (no GDS is committed). Its outline is 162.2 by 1357.0 um, 0.220 mm² (the bounding box of the GDS, which signoff's LVS also reports as 2.201e5 um²). The 27 stripes stand side by side at a pitch of 5.7 um, the unit's 4.7 um width plus a 1 um gap, each running the full height of the array, so a gradient along them reaches every unit equally. Across the row each unit pair of bits 5 to 7 lies symmetric about the centre stripe, and the series units are spread between them, which cancels a linear gradient across the row in the MSB weights. Adjacent ends are joined on Metal1, the legs and nodes reach the port tracks on Metal2, and a substrate-tie strip runs around the array. `tests/test_layout.py` reads the GDS back and checks the unit count, every unit's W and L against the netlist, the orientation, the MSB symmetry and every port label on metal. LVS cannot do the length check, because the kit's LVS merges series resistors and does not compare resistor bodies.

`python3 -m ginra.rules build/gds/ladder.gds` measures two of the kit's rules of our own on the drawn GDS and prints each figure: LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) and the space beside wide lines on Metal1 to Metal5 and TopMetal2. The ladder has no N+ area, so LU.b reports zero areas measured. CI runs it, and a violation fails CI. `make plots` draws the PNG above from the GDS.

## Use

Two commands do all the set-up on a fresh machine. Each installs what it needs.

```
make          # draws the ladder, then the whole DAC at tt through its code walk: prints the rows it meets and the transfer
make test     # pytest suite, the ladder GDS and its rule script, signoff run on every configuration in signoff/, the pending list
```

`make model` compiles the Verilog-A model `model/ginra.va` with OpenVAF into `build/model/ginra.osdi`. `make datasheet` runs the datasheet's records (`benches/datasheet.toml`) and draws its PNGs into `doc/`, and `make yield` writes the linearity yield record `doc/yield.md`. Both run outside CI. `make gds` draws the ladder, `make plots` its PNG, `make tables` writes the gm/ID tables, and `make crossings` runs the crossings record outside CI (`doc/crossings.md`). `make clean` removes `build/`. CI (`.ci/run`) runs both commands on its clean checkout, `make` first. The tools are ngspice, OpenVAF, KLayout, Magic and netgen (through `signoff`), Python 3 with pytest, gdstk and matplotlib (installed by `make` and `make test` when missing) and `signoff`, with the IHP SG13G2 kit under `PDK_ROOT`. The Makefile sets `PDK=ihp-sg13g2`.

## Sign-off

The project needs the command `signoff`, the sign-off tool installed on this machine. It judges two configurations, each including an exact copy of its locked limits. `signoff/ginra.toml` holds the whole DAC's rows, with the ladder simulated as extracted from its layout and the other blocks from their schematics, and the model bench, a command bench (`python3 -m ginra.model`) that takes the model's parameters from block runs and one-hot steps of the unchanged netlist and compares the model with a transistor sweep and a transistor step at the same seed. `signoff/ladder.toml` holds the drawn ladder alone, with DRC, LVS, extraction, the row ladder_dnl and a row of our own that shows that mismatch still acts on the extracted units. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list `signoff/pending`, which CI prints. The list is empty now, because every row is met and every planted fault is caught.

ginra has no logic. The code pins are static, and the IP has no clock, register or reset, so no OpenROAD flow, Icarus reset test or logic fault applies.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project. Its first lines say that it is a deliberate test bug.

| fault | slip | must fail | result |
|---|---|---|---|
| startup_never_released | the start-up sense device's gate tied to vss, so the start-up device never lets go | row startup | caught by the start-up row at tt, slow and fast (bias not alive) |
| startup_gate_vss | the start-up device's gate tied to vss | row startup_dead | caught at tt (6.83 us against 5 us) and at slow (bias not alive after 60 us). At fast leakage starts the core in 0.53 us. The ramp row cannot see this slip (see the design failures) |
| ladder_wrong_node | one leg unit joined to the wrong ladder node in the layout script | lvs | caught by LVS |
| switch_nmos_gate_vss | the bit switch's nMOS to vref has its gate on vss, so every leg reaches vref through the pMOS alone (3.8 kohm against 35 ohm to vss) | row model_agreement | caught at tt: 0.724 LSB at both samples, with every output within 0.24 LSB of ideal (sample 1) |

## Run time

The CI run (`.ci/run` on a clean clone of the commit that recorded the release runs, with an empty HOME) took 8 min 37 s on 8 cores, with the same figures and verdicts as the release runs above. It runs `make` (the ladder GDS and the walk) before `make test`. Of the rest, the whole DAC's spec check took 235 s and its faults 177 s, and the ladder's checks about 40 s (DRC 5 s, extraction 9 s, spec 20 s, LVS and its fault 3 s). `make yield` took 8 min 43 s with three jobs, `make datasheet` 2 min 21 s and `make crossings` 1 min 41 s with eight.

## Records

- `doc/design_review.rst` holds the review of the plan, with each case's fix and the run that covers it.
- `doc/failures.md` keeps each design failure met so far, with its cause and fix.
- `doc/datasheet.md` is the datasheet, with the rows, the figures for an ECG front end, the model and the main curves.
- `doc/yield.md` records the model's DNL and INL over many seeds, with the command that made it.
- `doc/crossings.md` records the whole DAC at the crossings of process, supply, temperature and passives, with the command that made it.
