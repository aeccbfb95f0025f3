# ginra

ginra is an 8-bit, microwatt R-2R voltage DAC with a unity-gain output buffer in IHP SG13G2. It sets the electrode-offset cancellation level in the front end of an ECG patch, and it must meet its DNL untrimmed. The ladder divides a 0.5 V reference between ground and vref, so one LSB is 1.953 mV, and the buffer drives 20 pF from 15.6 mV (code 8) to 498 mV (code 255). Supply is 1.08 to 1.32 V and temperature 0 to 70 C. The settled current stays within 7 uA at every corner, and a power-down pin (pd, active high) stops every current source, takes every leg to vss and holds the output at vss.

```
  vref (0.5 V, 100 ohm)
    |
  b0..b7 --> bitswitch x8 ------ leg0..leg7 --+
  vss -----> bitswitch (term) -- term --------+--> ladder --lad--> (+)
  pd ------> every bitswitch, buffer, bias                          buffer ------> out pin ---+--> 20 pF
                                                             fb pin --> (-)                   |
                                                               |                              |
                                                               +------- joined at the load ---+
  bias: sinks ibias (100 nA) out of the buffer's PMOS diode
```

Every ratio comes from matched units. The ladder is 25 identical rhigh units (4.7/1329 um, 6246 um² each) plus a dummy at each end, with R as one unit and 2R as two in series. Every leg, the terminating one too, is switched by the same transmission-gate cell, so every leg sees the same Ron. The bias is a weak-inversion beta multiplier whose resistor is rppd of 0.5 um width, and the buffer's Miller nulling resistor is the same rppd, so Rz tracks 1/gm2 over process and temperature. rppd's sheet moves by 0.9 to 1.1 over the corners and its TC1 is +170 ppm/K, so the bias current and every buffer current move far less over the corners than they did on rhigh. Every leaf block is drawn, the ladder by a gdstk script and the bit switch, buffer and bias over the kit's own PCells, and the macro `ginra` places and routes them. Every row below is met on the macro extracted as one cell.

## Results

Every row figure below comes from `signoff run signoff/NAME.toml --release` on this commit's circuit, one run for each of the six configurations, and each of the six ended in SIGNOFF PASS. The CI run (`.ci/run`, which calls `make test`) runs the same configurations with the same fixed seeds and gives the same figures. Each is the worst over the corner's runs, and the sampled rows are the worst of 40 fixed mismatch seeds. "Macro extracted (c)" means that the whole DAC was simulated as Magic extracted the drawn macro as one flat cell, with the capacitance of every wire and no wire resistance. "(rc)" adds the wire resistance. The model rows compare the Verilog-A model with the transistors of the extracted macro at two fixed samples at tt.

| row | netlist | limit | tt | slow | fast | unit |
|---|---|---|---|---|---|---|
| DNL, codes 8 to 255 | macro extracted (c) | at most 0.5 | 0.204 | 0.210 | 0.199 | LSB |
| DNL, stretch | macro extracted (c) | at most 0.25 | 0.204 | 0.210 | 0.199 | LSB |
| INL, endpoint line of codes 8 and 255 | macro extracted (c) | at most 1 | 0.169 | 0.171 | 0.175 | LSB |
| offset, out minus lad at codes 8, 128, 255 | macro extracted (c) | at most 10 | 2.56 | 2.62 | 3.08 | mV |
| settling, code 127 to 128 | macro extracted (c) | at most 20 | 7.28 | 10.40 | 4.37 | us |
| phase margin, codes 8, 128, 255 | macro extracted (c) | at least 55 | 87.4 | 89.6 | 77.7 | deg |
| start-up, 20 us supply ramp | macro extracted (c) | at most 100 | 21.2 | 32.1 | 20.5 | us |
| code walk from power-up | macro extracted (c) | at most 5 | 0.098 | 0.129 | 0.203 | LSB |
| settled supply plus reference current | macro extracted (c) | at most 7 | 4.59 | | | uA |
| model against transistors, codes 8 to 255 | model against the macro extracted (c) | at most 0.25 | 0.049 | | | LSB |
| macro alone, code walk at tt (macro_function_tt) | macro extracted (rc) | at most 5 | 0.100 | | | LSB |
| ladder alone, DNL at lad (ladder_dnl) | extracted ladder alone (rc) | at most 0.5 | 0.190 | 0.192 | 0.186 | LSB |
| switch alone, vref-side Ron at 0.5 V (switch_ron) | extracted switch alone (rc) | at most 380 | 66.8 | 193.0 | 44.3 | ohm |
| bias alone, start-up from its held zero-current state (bias_start) | extracted bias alone (c), buffer schematic as load | at most 5 | 0.051 | 0.047 | 0.059 | us |
| buffer alone in unity gain, phase margin (buffer_pm) | extracted buffer alone (c), bias schematic | at least 55 | 89.0 | 90.8 | 79.5 | deg |

Rows of our own:

| row | netlist | bound | tt | slow | fast | unit |
|---|---|---|---|---|---|---|
| DNL held at the stretch bound (dnl_held) | macro extracted (c) | at most 0.25 | 0.204 | 0.210 | 0.199 | LSB |
| start-up from the held zero-current state (startup_dead) | macro extracted (c) | at most 5 | 0.050 | 0.046 | 0.058 | us |
| code-walk error (walk_error) | macro extracted (c) | at most 0.25 | 0.098 | 0.129 | 0.203 | LSB |
| buffer loop gain at codes 128 and 255 (loop_gain) | macro extracted (c) | at least 60 | 79.1 | 78.0 | 75.3 | dB |
| model's 127 to 128 settling over the transistors' (model_settling) | model against the macro extracted (c) | 0.7 to 1.4 | 1.054 | | | |
| sigma of the ladder's DNL at code 128 (ladder_dnl128_sigma) | extracted ladder alone (rc) | at least 0.0364 | 0.086 | | | |
| overshoot of cascode3 and cascode4 after a 1 mV step on ibias (inner_overshoot) | extracted buffer alone (c) | at most 10 | 0.211 | 0.231 | 0.069 | % |

The bias_start figures are the worst of 40 samples at each corner. Every nominal figure of the whole DAC lies within 10 % of the one taken on the four extracted leaf blocks with estimated routing (walk 0.212 to 0.203 LSB and phase margin 77.8 to 77.7 deg at fast, settling 10.40 us at slow, current 4.61 to 4.59 uA at tt). The drawn routing loads the nets more than the estimates that it replaces (each leg carries 34 to 51 fF in all against 4 fF estimated for its route, lad 50 fF against 8 fF), and still no nominal figure moved by 10 %. The sampled figures moved more (worst DNL 0.170 LSB before), because the flat macro lists its devices in another order, so each seed draws a fresh set of units. Without mismatch the DNL and INL at tt read 0.0191 and 0.0675 LSB on the macro (`signoff sim signoff/ginra.toml linearity --corner tt --samples 0`) against 0.0185 and 0.0675 LSB on the four extracted leaf blocks. The macro alone with wire resistance (`rc`) walks within 0.100 LSB at tt against 0.098 LSB with capacitance alone.

The stretch DNL row is printed and gates nothing, so the row dnl_held of our own holds the same bound as a gate. The model's two samples settle in 7.72 and 7.71 us against the transistors' 7.32 and 7.32 us (ratios 1.054 and 1.053).

The datasheet `doc/datasheet.md` adds the figures that an ECG front end needs, from `make datasheet`: output noise in the ECG band, supply rejection at 50 Hz and 1 kHz, the glitch at the 127 to 128 step and the current against code. `make yield` takes the model's DNL and INL over 1000 seeds at tt and 200 at slow and fast with parameters from each seed's block runs (`doc/yield.md`).

Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 70 C, passives bcs), all with vref at 0.5 V. The crossings are recorded in `doc/crossings.md`.

The walk at tt settles as follows (`make`, macro extracted (c), on this commit's circuit).

| code | ideal (mV) | out (mV) | error (LSB) | current (uA) |
|---|---|---|---|---|
| 8 | 15.625 | 15.815 | +0.098 | 3.751 |
| 64 | 125.000 | 125.027 | +0.014 | 3.719 |
| 85 | 166.016 | 166.001 | -0.008 | 4.589 |
| 127 | 248.047 | 248.027 | -0.010 | 4.047 |
| 128 | 250.000 | 249.991 | -0.004 | 3.633 |
| 171 | 333.984 | 333.899 | -0.044 | 4.576 |
| 255 | 498.047 | 498.001 | -0.024 | 3.707 |

## Pins

| pin | direction | level | notes |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | |
| vref | input | 0.5 V | bench reference through 100 ohm |
| b0 .. b7 | input | vss or vdd | static code, b7 is the MSB |
| pd | input | vss or vdd | power-down, active high, a static level like the code pins |
| out | output | 15.6 to 498 mV | codes 8 to 255, 20 pF load, held at vss in power-down |
| fb | input | joined to out | the buffer's inverting input, a sense pin that must be joined to out at the load |

## Blocks

| cell | files | content | drawn outline |
|---|---|---|---|
| ladder | `cells/ladder.spice`, `layout/ladder.py` | 25 rhigh units and 2 dummies, typed out by `cells/ladder.py` and drawn by `layout/ladder.py` | 162.2 by 1357.0 um, 0.220 mm² |
| bitswitch | `cells/bitswitch.spice`, `layout/bitswitch.py` | two inverters, a 30/0.17 um transmission gate to vref and one to vss, each device one finger, and an off 1/0.13 um nMOS whose drain protects the code input against antenna charge | 32.0 by 8.34 um, 267 um² |
| buffer | `cells/buffer.spice`, `layout/buffer.py` | PMOS pair 4/10.5 um as two halves a side, NMOS mirror with regulated cascodes, NMOS output 12/0.26 um, Cc of 2 pF in cap_cmim, Rz in six rhigh segments | 147.6 by 97.4 um, 0.0144 mm² |
| bias | `cells/bias.spice`, `layout/bias.py` | NMOS beta multiplier with K = 4 and RB of four 1/93.75 um rhigh segments, NMOS output sink, start-up that acts in DC | 107.6 by 36.8 um, 0.0040 mm² |
| ginra | `cells/ginra.spice`, `layout/ginra.py` | the macro: nine bit switches, ladder, buffer, bias and the routing between them, with fb brought out as a pin | 184.2 by 1550.2 um, 0.286 mm² |

The outlines are the bounding boxes of the generated GDS, except the bias's area, which is the figure that signoff's LVS reports (its implant and well overhangs reach past the drawn box). The device comments cite the gm/ID tables that `make tables` writes to `build/gmid/` (sg13_lv_nmos and sg13_lv_pmos, L from 0.13 to 4 um, tt at 27 C and ss at 0 C). No cell carries estimated wire loads, because every configuration simulates the drawn layouts as extracted. No project subcircuit uses `m=`.

## Layout

`make gds` draws every leaf block and then the macro into `build/gds/` (no GDS is committed), and `make plots` draws the PNGs below from those files. The ladder is drawn with gdstk. The bit switch, buffer and bias place the kit's own PCells (`nmos`, `pmos`, `rhigh`, `cmim`, `via_stack` of the library SG13_dev) through the klayout module, with `layout/kit.py` loading the library and drawing ties, pins and labels, and each block's own script doing its placement and wiring. Every block and the macro have zero DRC errors in the kit's KLayout deck and match their schematics in LVS, each in its own configuration. Each has a layout test (`tests/test_layout*.py`) that reads the GDS back and checks what LVS does not, such as resistor lengths, since the kit's LVS merges series resistors and does not compare resistor bodies.

`python3 -m ginra.rules GDS` measures two of the kit's rules of our own on each drawn GDS and prints each figure: LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) and the space beside wide lines on Metal1 to Metal5 and TopMetal2. `make rules` runs it on every drawn cell and then runs the kit's own antenna deck on the macro. CI runs that target, and a violation of either fails CI. The figures of this commit's layouts are:

| cell | N+ areas | worst distance to a tie | wide Metal1 spaces, margin | wide Metal2 spaces, margin | violations |
|---|---|---|---|---|---|
| ladder | 0 (no N+ Activ) | | 208, 4.98 um | 0 | 0 |
| bitswitch | 4 | 7.93 um | 12, 0.02 um | 17, 0.21 um | 0 |
| buffer | 11 | 10.85 um | 44, 3.78 um | 0 | 0 |
| bias | 10 | 15.40 um | 60, 0.23 um | 12, 0.36 um | 0 |
| ginra (macro) | 57 | 15.40 um | 509, 0.02 um | 298, 0.21 um | 0 |

On the macro the wide spaces on Metal3, Metal4 and Metal5 have margins of 0.16, 0.16 and 5.04 um, and the kit's antenna deck reports no violation.

### Macro

![macro layout](doc/ginra_layout.png)

`layout/ginra.py` reads the four leaf GDS files and places them as drawn, each as a cell of its own, and draws straight routes with no general router. The ladder stands in the middle. Five switches (leg0, leg2, leg4, leg6 and term, whose code is tied to vss) abut in a row above its top end and four (leg1, leg3, leg5, leg7) below its bottom end, each row flipped so that its legs face the ladder, and every leg runs on Metal3 to its ladder port without crossing another. The buffer and the bias sit below the bottom row. vdd, vss and vref run on TopMetal2 in a 16 um channel on the left from the bottom edge to both switch rows, and the code lines to the top row run on Metal4 up the right side. A grounded Metal3 line runs between lad and the bottom row's code tracks. Every pin (vdd, vss, vref, b0 to b7, fb, out) sits on the bottom edge on metal and is labelled, and lad, ibias and the bias's nets rb, n1, n2 and s are labelled in the top cell under their flat names (`xbias_rb` and so on), because the benches probe or hold them. A substrate-tie ring closes the macro.

The no-fill layers of Metal1 to TopMetal2 cover the ladder, so that the chip's metal fill keeps off its units, and a no-fill frame runs round the outline. `make lef` writes `build/lef/ginra.lef` from the macro's GDS with Magic (built, not committed). Every routing layer is obstructed over the whole outline except the access gaps beside the pins, so that no route or fill of the chip crosses the ladder, and `python3 -m ginra.wiring lef` fails the target if any routing layer is left open above the pins.

`tests/test_layout_ginra.py` checks what LVS does not. Each placed leaf equals a fresh drawing of it. Each leaf's vss, vdd and vref rails reach the pin of that name through Metal1 to TopMetal2 and their vias alone, because every leaf ties vss to the substrate and LVS takes a tie as a wire. The drawn resistance of each rail and leg route, computed by `ginra.wiring` from the drawn lengths and widths and the sheet and via resistances of the kit's Magic extraction deck, stays within its budget:

| route | drawn resistance | budget |
|---|---|---|
| vref, pin to the top and bottom switch rows | 8.67 and 4.31 ohm | at most 15 ohm |
| vss, pin to the top and bottom switch rows | 8.98 and 4.61 ohm | at most 15 ohm |
| legs leg0 to leg7 and term, switch to ladder port | 4.96 to 6.84 ohm | at most 10 ohm |

### Ladder

![ladder layout](doc/ladder_layout.png)

The 27 stripes stand side by side at a pitch of 5.7 um, the unit's 4.7 um width plus a 1 um gap, each running the full height of the array, so a gradient along them reaches every unit equally. Across the row each unit pair of bits 5 to 7 lies symmetric about the centre stripe, and the series units are spread between them, which cancels a linear gradient across the row in the MSB weights. Adjacent ends are joined on Metal1, the legs and nodes reach the port tracks on Metal2, and a substrate-tie strip runs around the array. `tests/test_layout.py` checks the unit count, every unit's W and L against the netlist, the orientation, the MSB symmetry and every port label on metal.

### Bit switch

![bit switch layout](doc/bitswitch_layout.png)

Every MOS lies on its side, so each 30 um gate is one finger running along the cell, and the nine switches of the macro hold 72 transistors in place of the 252 of six-finger gates. From the bottom, the vdd rail, the two inverters and the protecting off nMOS stand below the vss rail, the two nMOS of the gates share one drain strip between the vss and vref rails, and the two pMOS share one above the vref rail in their own n-well. Metal2 straps join both drain strips to the leg pin on the top edge. The vdd, vss and vref rails run the full width on Metal1 at fixed heights (0 to 1.33, 3.01 to 4.15 and 4.99 to 6.17 um), and only they reach the side edges, so instances abut in a row. The code pin sits on the bottom edge.

A single wide finger has a lower threshold than six narrow ones, and at L = 0.3 um its off gate leaked 388 nA from vref at fast against 142 nA. The gates are therefore 0.17 um long, where the leakage falls to 128 nA and Ron at slow is 192 ohm (see the design failures). The code input carries the drain of an off nMOS (0.34 um² of N+ Activ), which the kit's antenna deck counts as a protection diode, because the macro's code lines to the top row run about 1.5 mm. The kit's `dantenna` was drawn first and dropped, because ngspice's transient stalls on its model and Magic's resistance extraction crashes on it. The extracted switch (`rc`) adds about 1.2 ohm to each side's Ron, and the layout test computes 1.03 and 1.04 ohm from the drawn wiring.

### Buffer

![buffer layout](doc/buffer_layout.png)

From the top, the 41 current-source units of 2/2 um stand in one row with the two diode units beside the centre, the three tail units around them, the two regulator sources next, and two dummies at each end. Below them the input pair is a common-centroid row of 2/10.5 um halves (dummy, XM1a, XM2a, XM2b, XM1b, dummy), then the mirror halves and cascode halves are interdigitated beside the regulators and the output device. Cc (one 36.5 um cmim) and Rz (six 1/28.3 um rhigh segments) sit at the bottom. Every net has its own Metal3 trunk at the right edge, and cascode3, cascode4, out1, tail and d3c are labelled on metal.

### Bias

![bias layout](doc/bias_layout.png)

RB is four 1/93.75 um rhigh segments stacked at a 2 um pitch and joined at alternate ends on Metal1. Above it the NMOS row stands in common centroid (dummy, MN2a, MN2b, MN1, MN2c, MN2d, dummy) beside the sink MN3 and the start-up devices, and the PMOS mirror is interdigitated (MP1a, MP2a, MP2b, MP1b). A substrate-tie ring surrounds the cell, and n1, n2, rb and s are labelled on metal, because the dead-state benches hold them by `.ic` and the alive checks probe rb.

## Use

Two commands do all the set-up on a fresh machine. Each installs what it needs.

```
make          # draws every leaf block and the macro, then the whole DAC at tt through its code walk: prints the rows it meets and the transfer
make test     # the macro's LEF, the pytest suite, the layout rule script on every drawn cell and the kit's antenna deck on the macro,
              # signoff run on every configuration in signoff/ side by side, the pending list
```

`make model` compiles the Verilog-A model `model/ginra.va` with OpenVAF into `build/model/ginra.osdi`. `make datasheet` runs the datasheet's records (`benches/datasheet.toml`) and draws its PNGs into `doc/`, and `make yield` writes the linearity yield record `doc/yield.md`. Both run outside CI. `make gds` draws the leaf blocks and the macro, `make lef` writes the macro's LEF, `make plots` the layout PNGs, `make tables` writes the gm/ID tables, and `make crossings` runs the crossings record outside CI (`doc/crossings.md`). `make inner-loops` writes the buffer with its two regulator gates opened, for the reference deck `benches/inner_loops.sp`, which runs under ngspice by hand. `make clean` removes `build/`. CI (`.ci/run`) runs both commands on its clean checkout, `make` first. The tools are ngspice, OpenVAF, KLayout, Magic and netgen (through `signoff`), Python 3 with pytest, gdstk, matplotlib and the klayout module (installed by `make` and `make test` when missing) and `signoff`, with the IHP SG13G2 kit under `PDK_ROOT`. The Makefile sets `PDK=ihp-sg13g2`.

## Sign-off

The project needs the command `signoff`, the sign-off tool installed on this machine. It judges six configurations, each including an exact copy of its locked limits.

| configuration | kind | what it judges |
|---|---|---|
| `signoff/ginra.toml` | models | the whole DAC's rows on the macro extracted as one cell (`c`), and the model bench, a command bench (`python3 -m ginra.model`) that takes the model's parameters from block runs and one-hot steps of signoff's own netlist of the macro and compares the model with a transistor sweep and a transistor step at the same seed |
| `signoff/macro.toml` | analog | the macro alone: DRC, LVS against `cells/ginra.spice`, extraction with wire resistance and capacitance (`rc`), its LEF, and the row macro_function_tt |
| `signoff/ladder.toml` | analog | the drawn ladder alone: DRC, LVS, extraction (`rc`), the row ladder_dnl and a row of our own that shows that mismatch still acts on the extracted units |
| `signoff/bitswitch.toml` | analog | the drawn switch alone: DRC, LVS, extraction (`rc`) and the row switch_ron |
| `signoff/bias.toml` | analog | the drawn bias alone: DRC, LVS, extraction (`c`) and the row bias_start, with the buffer's schematic as its load |
| `signoff/buffer.toml` | analog | the drawn buffer alone: DRC, LVS, extraction (`c`), the row buffer_pm and a row of our own on its two inner loops, fed by the bias's schematic |

The whole DAC takes the macro with capacitance alone. The vref rail (8.67 ohm drawn to the top row) lies in series with the reference's 100 ohm and carries at most 1.3 uA that depends on the code, which moves the output by about 11 uV (0.006 LSB), and the ground return moves it less. The macro's own configuration extracts it with `rc`, and its walk at tt reads 0.100 LSB of error against 0.098 LSB for the whole DAC on `c`. signoff notes that the block benches hold kit devices that are in no layout: the ladder's output resistance and the bias in the buffer's bench, and the buffer in the bias's bench. Each configuration's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list `signoff/pending`, which CI prints. The list holds no row of the six configurations. It names the parts that are not built yet: a flatter current over the corners and a power-down pin.

ginra has no logic. The code pins are static, and the IP has no clock, register or reset, so no OpenROAD flow, Icarus reset test or logic fault applies.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project. Its first lines say that it is a deliberate test bug. A slip in a drawn block is planted in its schematic and its layout script alike, as a designer would make it, and the fault's `build` line redraws the leaf and then the macro, because signoff simulates the netlist extracted from the macro's GDS. The figures come from the release runs above, on the macro extracted as one cell.

| fault | configuration | slip | must fail | result |
|---|---|---|---|---|
| startup_never_released | ginra | the start-up sense device's gate tied to vss, so the start-up device never lets go | row startup | caught at tt, slow and fast (bias not alive) |
| startup_gate_vss | ginra | the start-up device's gate tied to vss | row startup_dead | caught at tt (8.12 us against 5 us) and at slow (bias not alive after 60 us). At fast leakage starts the core in 0.63 us. The ramp row cannot see this slip (see the design failures) |
| switch_nmos_gate_vss | ginra | the bit switch's nMOS to vref has its gate on vss, so every leg reaches vref through the pMOS alone (87 kohm at tt against 22 ohm to vss) | row model_agreement | caught at tt: the model bench prints no figure at either sample, because the output at code 8 reads 3.19 mV, more than 5 LSB from its code |
| ladder_wrong_node | ladder | one leg unit joined to the wrong ladder node in the layout script | lvs | caught by LVS |
| bitswitch_layout_gate_vdd | bitswitch | the gate of the pMOS to vss joined to the vdd strap, in the layout script alone | lvs | caught by LVS |
| macro_legs_exchanged | macro | the routes of leg2 and leg4 exchanged in `layout/ginra.py` alone, which crosses and shorts them on Metal3 | lvs | caught by LVS (61 nets against 62) |
| macro_top_vss_missing | macro | the top row's vss rail left out of `layout/ginra.py`, which the substrate ties would hide from a simulation | the macro's layout test (a `[[fault]]` with `command`) | caught: `tests/test_layout_ginra.py` prints "does not reach the vss pin through metal" |

## Run time

The CI run (`.ci/run` on a clean clone of the last commit before this record, with an empty HOME, no build/ and the shared folder beside it) took 10 min 48 s on 8 cores and ended with every configuration in SIGNOFF PASS, with the same figures as the release runs above. An earlier clean-clone run of the commit that recorded the release runs took 11 min 34 s with the same verdicts. The stages of the later run were:

| stage | time |
|---|---|
| `make` (four leaf GDS files, the macro, the walk at tt) | 31 s |
| `make test`, all of it | 615 s |
| of which pytest (371 tests) | 31 s |
| of which `signoff run`, the six configurations side by side | about 10 min, set by `ginra.toml` |

Inside the side-by-side run, `ginra.toml` took 566 s (its spec check 403 s, its faults 163 s), `bias.toml` 320 s, `macro.toml` 201 s (its extraction with `rc` 129 s, its spec check, the walk, 191 s), `ladder.toml` 101 s, `buffer.toml` 36 s and `bitswitch.toml` 19 s. The whole DAC's configuration takes every core, each block configuration two, so the block configurations finish while the whole DAC's linearity runs, and each writes into its own folder outside the project, where the fault copies of the others do not reach. The earlier CI run of the four extracted leaf blocks, one configuration after another, took 28 min 23 s on this kind of host. One-finger switch gates took the linearity run of two samples at tt only from 41.7 to 37.3 s (see the design failures). How the rest of the gain divides between the side-by-side runs, the macro's netlist and the host was not measured. `make crossings` took 1 min 45 s and `make datasheet` 2 min 34 s with eight jobs (its first run stopped at the plots until `ginra.datasheet` learned the macro's netlist, and a second whole run then gave the same figures and plots). `make yield` was not run on the drawn blocks or the macro.

## Records

- `doc/design_review.rst` holds the review of the plan, with each case's fix and the run that covers it.
- `doc/failures.md` keeps each design failure met so far, with its cause and fix.
- `doc/datasheet.md` is the datasheet, with the rows, the figures for an ECG front end, the model and the main curves.
- `doc/yield.md` records the model's DNL and INL over many seeds, with the command that made it.
- `doc/crossings.md` records the whole DAC at the crossings of process, supply, temperature and passives, with the command that made it.
