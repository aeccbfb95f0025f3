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
| DNL, codes 8 to 255 | macro extracted (c) | at most 0.5 | 0.203 | 0.193 | 0.209 | LSB |
| DNL, stretch | macro extracted (c) | at most 0.25 | 0.203 | 0.193 | 0.209 | LSB |
| INL, endpoint line of codes 8 and 255 | macro extracted (c) | at most 1 | 0.149 | 0.162 | 0.149 | LSB |
| offset, out minus lad at codes 8, 128, 255 | macro extracted (c) | at most 10 | 1.92 | 2.01 | 3.58 | mV |
| settling, code 127 to 128 | macro extracted (c) | at most 20 | 6.01 | 7.96 | 3.91 | us |
| phase margin, codes 8, 128, 255 | macro extracted (c) | at least 55 | 78.0 | 80.8 | 68.6 | deg |
| start-up, 20 us supply ramp | macro extracted (c) | at most 100 | 20.9 | 28.4 | 20.3 | us |
| code walk from power-up | macro extracted (c) | at most 5 | 0.107 | 0.152 | 0.170 | LSB |
| settled supply plus reference current | macro extracted (c) | at most 7 | 3.97 | | | uA |
| model against transistors, codes 8 to 255 | model against the macro extracted (c) | at most 0.25 | 0.048 | | | LSB |
| macro alone, code walk at tt (macro_function_tt) | macro extracted (rc) | at most 5 | 0.109 | | | LSB |
| ladder alone, DNL at lad (ladder_dnl) | extracted ladder alone (rc) | at most 0.5 | 0.190 | 0.192 | 0.186 | LSB |
| switch alone, vref-side Ron at 0.5 V (switch_ron) | extracted switch alone (rc) | at most 380 | 72.2 | 298.9 | 40.4 | ohm |
| bias alone, start-up from its held zero-current state (bias_start) | extracted bias alone (c), buffer schematic as load | at most 5 | 0.056 | 0.049 | 0.071 | us |
| buffer alone in unity gain, phase margin (buffer_pm) | extracted buffer alone (c), bias schematic | at least 55 | 79.9 | 82.5 | 70.6 | deg |

Rows of our own:

| row | netlist | bound | tt | slow | fast | unit |
|---|---|---|---|---|---|---|
| DNL held at the stretch bound (dnl_held) | macro extracted (c) | at most 0.25 | 0.203 | 0.193 | 0.209 | LSB |
| start-up from the held zero-current state (startup_dead) | macro extracted (c) | at most 5 | 0.055 | 0.048 | 0.069 | us |
| code-walk error (walk_error) | macro extracted (c) | at most 0.25 | 0.107 | 0.152 | 0.170 | LSB |
| buffer loop gain at codes 128 and 255 (loop_gain) | macro extracted (c) | at least 60 | 80.2 | 80.5 | 75.5 | dB |
| model's 127 to 128 settling over the transistors' (model_settling) | model against the macro extracted (c) | 0.7 to 1.4 | 1.276 | | | |
| settled supply plus reference current, worst code of the walk (current_corners) | macro extracted (c) | at most 7 | 3.97 | 2.85 | 6.62 | uA |
| vdd plus vref current in power-down at tt (pd_current_tt) | macro extracted (c) | at most 0.1 | 0.034 | | | uA |
| vdd plus vref current in power-down (pd_current) | macro extracted (c) | at most 1 | 0.034 | 0.002 | 0.749 | uA |
| out in power-down (pd_level) | macro extracted (c) | at most 2 | 0.005 | 0.002 | 0.067 | mV |
| wake-up from pd falling at code 255 (wakeup) | macro extracted (c) | at most 20 | 13.2 | 18.7 | 8.0 | us |
| sigma of the ladder's DNL at code 128 (ladder_dnl128_sigma) | extracted ladder alone (rc) | at least 0.0364 | 0.086 | | | |
| overshoot of cascode3 and cascode4 after a 1 mV step on ibias (inner_overshoot) | extracted buffer alone (c) | at most 10 | 0.107 | 0.153 | 0.068 | % |

The power-down current is the mean over the last 10 us of 50 us after pd rises from code 255, and the level is |out| over the last 1 us of the same run. The wake-up runs from pd falling (5 ns edge through 1 kohm) after 50 us in power-down, with the supply settled and code 255 held, until out stays within 0.5 LSB of the level that it settles to. Each comes from a transient that starts at power-up, never from an operating point alone.

The bias_start figures are the worst of 40 samples at each corner. The current at fast fell from 9.59 to 6.62 uA and at tt from 4.59 to 3.97 uA, because RB and Rz moved to rppd, the output stage went from 34 to 26 units and the switches' gates to 0.13 um (the split by branch is in the design failures). Several nominal figures moved by more than 10 % on purpose. The smaller Cc (28 against 36.5 um), chosen for the wake-up at slow, took the settling at slow from 10.40 to 7.96 us and the phase margin at fast from 77.7 to 68.6 deg, and it lets the transistors' step settle sooner than the model's, whose ratio rose from 1.054 to 1.276. Without mismatch the DNL and INL at tt read 0.0192 and 0.0715 LSB on the macro (`signoff sim signoff/ginra.toml linearity --corner tt --samples 0`). The macro alone with wire resistance (`rc`) walks within 0.109 LSB at tt against 0.107 LSB with capacitance alone.

The stretch DNL row is printed and gates nothing, so the row dnl_held of our own holds the same bound as a gate. The model's two samples settle in 7.66 and 7.67 us against the transistors' 6.00 and 6.01 us (ratios 1.276 and 1.276).

The datasheet `doc/datasheet.md` adds the figures that an ECG front end needs, from `make datasheet`: output noise in the ECG band, supply rejection at 50 Hz and 1 kHz, the glitch at the 127 to 128 step and the current against code. `make yield` takes the model's DNL and INL over 1000 seeds at tt and 200 at slow and fast with parameters from each seed's block runs (`doc/yield.md`).

Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 70 C, passives bcs), all with vref at 0.5 V. The crossings are recorded in `doc/crossings.md`.

The walk at tt settles as follows (`make`, macro extracted (c), on this commit's circuit).

| code | ideal (mV) | out (mV) | error (LSB) | current (uA) |
|---|---|---|---|---|
| 8 | 15.625 | 15.834 | +0.107 | 3.129 |
| 64 | 125.000 | 125.035 | +0.018 | 3.097 |
| 85 | 166.016 | 166.008 | -0.004 | 3.970 |
| 127 | 248.047 | 248.033 | -0.007 | 3.433 |
| 128 | 250.000 | 249.997 | -0.001 | 3.011 |
| 171 | 333.984 | 333.904 | -0.041 | 3.961 |
| 255 | 498.047 | 498.007 | -0.021 | 3.097 |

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
| bitswitch | `cells/bitswitch.spice`, `layout/bitswitch.py` | a pass gate that lets code through while pd is low and a hold that takes its output to vss in power-down, two inverters, a 30/0.13 um transmission gate to vref and one to vss, each device one finger, and an off 1/0.13 um nMOS on code and on pd whose drains protect both inputs against antenna charge | 32.0 by 8.39 um, 268 um² |
| buffer | `cells/buffer.spice`, `layout/buffer.py` | PMOS pair 4/10.5 um as two halves a side, NMOS mirror with regulated cascodes, 26 output source units and NMOS output 9.18/0.26 um, Cc of 1.2 pF in cap_cmim, Rz in 28 rppd segments, an nMOS that holds out at vss in power-down | 147.6 by 97.4 um, 0.0144 mm² |
| bias | `cells/bias.spice`, `layout/bias.py` | NMOS beta multiplier with K = 4 and RB of eight 0.5/136.3 um rppd segments, NMOS output sink, start-up that acts in DC and also pulls ibias down while it acts, power-down clamps on n1, n2, s and ibias | 144.2 by 37.4 um, 0.0054 mm² |
| ginra | `cells/ginra.spice`, `layout/ginra.py` | the macro: nine bit switches, ladder, buffer, bias and the routing between them, with fb brought out as a pin | 186.7 by 1550.3 um, 0.289 mm² |

The outlines are the bounding boxes of the generated GDS, except the bias's area, which is the figure that signoff's LVS reports (its implant and well overhangs reach past the drawn box). The device comments cite the gm/ID tables that `make tables` writes to `build/gmid/` (sg13_lv_nmos and sg13_lv_pmos, L from 0.13 to 4 um, tt at 27 C and ss at 0 C). No cell carries estimated wire loads, because every configuration simulates the drawn layouts as extracted. No project subcircuit uses `m=`.

## Layout

`make gds` draws every leaf block and then the macro into `build/gds/` (no GDS is committed), and `make plots` draws the PNGs below from those files. The ladder is drawn with gdstk. The bit switch, buffer and bias place the kit's own PCells (`nmos`, `pmos`, `rhigh`, `cmim`, `via_stack` of the library SG13_dev) through the klayout module, with `layout/kit.py` loading the library and drawing ties, pins and labels, and each block's own script doing its placement and wiring. Every block and the macro have zero DRC errors in the kit's KLayout deck and match their schematics in LVS, each in its own configuration. Each has a layout test (`tests/test_layout*.py`) that reads the GDS back and checks what LVS does not, such as resistor lengths, since the kit's LVS merges series resistors and does not compare resistor bodies.

`python3 -m ginra.rules GDS` measures two of the kit's rules of our own on each drawn GDS and prints each figure: LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) and the space beside wide lines on Metal1 to Metal5 and TopMetal2. `make rules` runs it on every drawn cell and then runs the kit's own antenna deck on the macro. CI runs that target, and a violation of either fails CI. The figures of this commit's layouts are:

| cell | N+ areas | worst distance to a tie | wide Metal1 spaces, margin | wide Metal2 spaces, margin | violations |
|---|---|---|---|---|---|
| ladder | 0 (no N+ Activ) | | 208, 4.98 um | 0 | 0 |
| bitswitch | 7 | 16.20 um | 17, 0.00 um | 20, 0.21 um | 0 |
| buffer | 12 | 10.85 um | 62, 3.78 um | 0 | 0 |
| bias | 14 | 15.40 um | 62, 0.08 um | 16, 0.36 um | 0 |
| ginra (macro) | 89 | 16.12 um | 570, 0.00 um | 318, 0.21 um | 0 |

A margin of 0.00 um means a space drawn at exactly the rule. On the macro the wide spaces on Metal3, Metal4 and Metal5 have margins of 0.16, 0.16 and 5.25 um, and the kit's antenna deck reports no violation.

### Macro

![macro layout](doc/ginra_layout.png)

`layout/ginra.py` reads the four leaf GDS files and places them as drawn, each as a cell of its own, and draws straight routes with no general router. The ladder stands in the middle. Five switches (leg0, leg2, leg4, leg6 and term, whose code is tied to vss) abut in a row above its top end and four (leg1, leg3, leg5, leg7) below its bottom end, each row flipped so that its legs face the ladder, and every leg runs on Metal3 to its ladder port without crossing another. The buffer and the bias sit below the bottom row. vdd, vss and vref run on TopMetal2 in a 17.1 um channel on the left from the bottom edge to both switch rows, and the code lines to the top row run on Metal4 up the right side. pd runs on Metal4 up the right edge and feeds the pd rail of each switch row at its right end, where the abutted switches join it, and the pd pins of the bias and the buffer. A grounded Metal3 line runs between lad and the bottom row's code tracks. Every pin (vdd, vss, vref, pd, b0 to b7, fb, out) sits on the bottom edge on metal and is labelled, and lad, ibias and the bias's nets rb, n1, n2 and s are labelled in the top cell under their flat names (`xbias_rb` and so on), because the benches probe or hold them. A substrate-tie ring closes the macro.

The no-fill layers of Metal1 to TopMetal2 cover the ladder, so that the chip's metal fill keeps off its units, and a no-fill frame runs round the outline. `make lef` writes `build/lef/ginra.lef` from the macro's GDS with Magic (built, not committed). Every routing layer is obstructed over the whole outline except the access gaps beside the pins, so that no route or fill of the chip crosses the ladder, and `python3 -m ginra.wiring lef` fails the target if any routing layer is left open above the pins.

Each pin carries its direction and use, set as Magic port properties from one pin table in `ginra.wiring` before `lef write`, and the LEF declares `SYMMETRY X Y`, because every matched group flips with the macro and the pins stay on one edge.

| pin | LEF direction | LEF use |
|---|---|---|
| vdd | INOUT | POWER |
| vss | INOUT | GROUND |
| vref, fb | INPUT | ANALOG |
| out | OUTPUT | ANALOG |
| pd, b0 to b7 | INPUT | SIGNAL |

vdd, vss and vref are 3.5 um wide and 3.0 um tall on TopMetal2, 2.5 um apart, with TopMetal1 and a TopVia2 under each so that a router can also come in on TopMetal1. `make lef` then routes the macro as a chip flow would: `layout/lef_route.tcl` reads the kit's technology LEF and the macro's LEF in OpenROAD, places the macro in a small top cell whose ports reach every signal pin, runs global and detailed routing, and records each pin's use before anything connects the supplies. `python3 -m ginra.wiring route` fails the target on an OpenROAD error or crash, a missing or cut report, an unknown warning, any routing violation, a net that does not reach both ends, or vdd and vss not reading as power and ground. On this drawing 12 of 12 signal nets route with no violation in about 1 s.

`tests/test_layout_ginra.py` checks what LVS does not. Each placed leaf equals a fresh drawing of it. Each leaf's vss, vdd, vref and pd rails reach the pin of that name through Metal1 to TopMetal2 and their vias alone, because every leaf ties vss to the substrate and LVS takes a tie as a wire. The drawn resistance of each rail and leg route, computed by `ginra.wiring` from the drawn lengths and widths and the sheet and via resistances of the kit's Magic extraction deck, stays within its budget:

| route | drawn resistance | budget |
|---|---|---|
| vref, pin to the top and bottom switch rows | 8.67 and 4.31 ohm | at most 15 ohm |
| vss, pin to the top and bottom switch rows | 9.03 and 4.66 ohm | at most 15 ohm |
| legs leg0 to leg7 and term, switch to ladder port | 4.96 to 6.84 ohm | at most 10 ohm |

### Ladder

![ladder layout](doc/ladder_layout.png)

The 27 stripes stand side by side at a pitch of 5.7 um, the unit's 4.7 um width plus a 1 um gap, each running the full height of the array, so a gradient along them reaches every unit equally. Across the row each unit pair of bits 5 to 7 lies symmetric about the centre stripe, and the series units are spread between them, which cancels a linear gradient across the row in the MSB weights. Adjacent ends are joined on Metal1, the legs and nodes reach the port tracks on Metal2, and a substrate-tie strip runs around the array. `tests/test_layout.py` checks the unit count, every unit's W and L against the netlist, the orientation, the MSB symmetry and every port label on metal.

### Bit switch

![bit switch layout](doc/bitswitch_layout.png)

Every MOS lies on its side, so each 30 um gate is one finger running along the cell, and the nine switches of the macro hold 72 switch transistors in place of the 252 of six-finger gates. From the bottom, the pd and vdd rails, the logic band and the two protecting off nMOS stand below the vss rail, the two nMOS of the gates share one drain strip between the vss and vref rails, and the two pMOS share one above the vref rail in their own n-well. Metal2 straps join both drain strips to the leg pin on the top edge. The pd, vdd, vss and vref rails run the full width on Metal1 at fixed heights (0 to 0.30, 0.52 to 1.54, 3.22 to 4.36 and 5.12 to 6.30 um), and only they reach the side edges, so instances abut in a row and each row's pd rail is fed at one end. The code pin sits on the bottom edge.

The code reaches the inverters through a pass gate that is on while pd is low, and an nMOS holds its output at vss while pd is high, so every leg goes to vss in power-down whatever its code. A NAND of code and pd was drawn first and sent every point of the whole DAC's linearity sweep to gmin stepping (155 s a run against 27 s now, see the design failures). The gates are 0.13 um long, where the off gate leaks 55 nA from vref at fast and Ron at slow is 299 ohm on the extracted cell, against 128 nA and 193 ohm at 0.17 um. Both inputs carry the drain of an off nMOS (0.34 um² of N+ Activ), which the kit's antenna deck counts as a protection diode, because the macro's code and pd lines to the top row run about 1.5 mm. The kit's `dantenna` was drawn first and dropped, because ngspice's transient stalls on its model and Magic's resistance extraction crashes on it.

### Buffer

![buffer layout](doc/buffer_layout.png)

From the top, the current-source units of 2/2 um stand in one row: the two diode units and three tail units in the middle, a regulator source on each side of them, 13 output units on each side of those and six dummies at each end, so the row keeps the width that it had with 34 output units. Below them the input pair is a common-centroid row of 2/10.5 um halves (dummy, XM1a, XM2a, XM2b, XM1b, dummy), then the mirror halves and cascode halves are interdigitated beside the regulators and the output device. Cc (one 28 um cmim) and Rz (28 rppd segments of 0.5/32.17 um) sit at the bottom, with the nMOS that holds out at vss in power-down to their right. Every net has its own Metal3 trunk at the right edge, pd has a Metal2 pin there, and cascode3, cascode4, out1, tail and d3c are labelled on metal.

### Bias

![bias layout](doc/bias_layout.png)

RB is eight 0.5/136.3 um rppd segments at a 0.8 um pitch, joined at alternate ends on Metal1, where the implant and blocking layers of neighbours merge. Above it the NMOS row stands in common centroid (dummy, MN2a, MN2b, MN1, MN2c, MN2d, dummy) beside the sink MN3, the start-up devices and the power-down clamps, and the PMOS mirror is interdigitated (MP1a, MP2a, MP2b, MP1b) beside the pMOS clamps. The clamp on n1 is the kit's thick-oxide nMOS, because a thin-oxide one leaked 2.9 nA at fast and lowered every buffer current by 2 %. A substrate-tie ring surrounds the cell, ibias and pd have Metal2 pins on the right edge, and n1, n2, rb and s are labelled on metal, because the dead-state benches hold them by `.ic` and the alive checks probe rb.

## Use

Two commands do all the set-up on a fresh machine. Each installs what it needs.

```
make          # draws every leaf block and the macro, then the whole DAC at tt through its code walk: prints the rows it meets and the transfer
make test     # the macro's LEF, the pytest suite, the layout rule script on every drawn cell and the kit's antenna deck on the macro,
              # signoff run on every configuration in signoff/ side by side, the pending list
```

`make model` compiles the Verilog-A model `model/ginra.va` with OpenVAF into `build/model/ginra.osdi`. `make datasheet` runs the datasheet's records (`benches/datasheet.toml`) and draws its PNGs into `doc/`, and `make yield` writes the linearity yield record `doc/yield.md`. Both run outside CI. `make gds` draws the leaf blocks and the macro, `make lef` writes the macro's LEF and routes it in OpenROAD, `make plots` the layout PNGs, `make tables` writes the gm/ID tables, and `make crossings` runs the crossings record outside CI (`doc/crossings.md`). `make inner-loops` writes the buffer with its two regulator gates opened, for the reference deck `benches/inner_loops.sp`, which runs under ngspice by hand. `make clean` removes `build/`. CI (`.ci/run`) runs both commands on its clean checkout, `make` first. The tools are ngspice, OpenVAF, KLayout, Magic, OpenROAD and netgen (through `signoff`), Python 3 with pytest, gdstk, matplotlib and the klayout module (installed by `make` and `make test` when missing) and `signoff`, with the IHP SG13G2 kit under `PDK_ROOT`. The Makefile sets `PDK=ihp-sg13g2`.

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

The whole DAC takes the macro with capacitance alone. The vref rail (8.67 ohm drawn to the top row) lies in series with the reference's 100 ohm and carries at most 1.3 uA that depends on the code, which moves the output by about 11 uV (0.006 LSB), and the ground return moves it less. The macro's own configuration extracts it with `rc`, and its walk at tt reads 0.100 LSB of error against 0.098 LSB for the whole DAC on `c`. signoff notes that the block benches hold kit devices that are in no layout: the ladder's output resistance and the bias in the buffer's bench, and the buffer in the bias's bench. Each configuration's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list `signoff/pending`, which CI prints. The list holds no row of the six configurations.

ginra has no clocked logic. The code and pd pins are static, and the IP has no clock, register or reset, so no OpenROAD synthesis flow, Icarus reset test or logic fault applies. The gating of code by pd inside each switch is a pass gate and a hold, simulated with the rest of the circuit.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project. Its first lines say that it is a deliberate test bug. A slip in a drawn block is planted in its schematic and its layout script alike, as a designer would make it, and the fault's `build` line redraws the leaf and then the macro, because signoff simulates the netlist extracted from the macro's GDS. The figures come from the release runs above, on the macro extracted as one cell.

| fault | configuration | slip | must fail | result |
|---|---|---|---|---|
| startup_never_released | ginra | the start-up sense device's gate tied to vss, so the start-up device never lets go | row startup | caught at tt, slow and fast (bias not alive) |
| startup_gate_vss | ginra | the start-up device's gate tied to vss | row startup_dead | caught at tt (8.37 us against 5 us) and at slow (bias not alive after 60 us). At fast leakage starts the core in 0.63 us. The ramp row cannot see this slip (see the design failures) |
| startup_ungated_in_pd | ginra | the start-up left ungated in power-down: the leak device's gate on vss instead of pd and the hold on node s with its gate on vss, in the schematic and the layout script alike | row pd_current | caught at tt, slow and fast (93.5, 85.0 and 45.4 uA against 1 uA), because the start-up pulls against the clamps that hold the core |
| switch_nmos_gate_vss | ginra | the bit switch's nMOS to vref has its gate on vss, so every leg reaches vref through the pMOS alone (about 84 kohm at tt against 19 ohm to vss) | row model_agreement | caught at tt: the model bench prints no figure at either sample, because the output at code 8 reads 4.97 and 4.43 mV, more than 5 LSB from its code |
| ladder_wrong_node | ladder | one leg unit joined to the wrong ladder node in the layout script | lvs | caught by LVS |
| bitswitch_layout_gate_vdd | bitswitch | the gate of the pMOS to vss joined to the vdd strap, in the layout script alone | lvs | caught by LVS |
| macro_legs_exchanged | macro | the routes of leg2 and leg4 exchanged in `layout/ginra.py` alone, which crosses and shorts them on Metal3 | lvs | caught by LVS (61 nets against 62) |
| macro_top_vss_missing | macro | the top row's vss rail left out of `layout/ginra.py`, which the substrate ties would hide from a simulation | the macro's layout test (a `[[fault]]` with `command`) | caught: `tests/test_layout_ginra.py` prints "does not reach the vss pin through metal" |

## Run time

The CI run (`.ci/run` on a clean clone, with an empty HOME, no build/ and the shared folder beside it) was taken three times on 8 cores while the power-down circuit was closed, and each ended with every configuration in SIGNOFF PASS and the same figures as the release runs above.

| commit under test | `make` | `make test` | all | `ginra.toml` inside it |
|---|---|---|---|---|
| the release circuit, pytest and rules ahead of the configurations | 43 s | 818 s | 863 s (14 min 23 s) | 765 s |
| pytest and rules beside the configurations (reverted) | 49 s | 858 s | 908 s | 851 s |
| the block configurations at lower priority (this commit's Makefile) | 51 s | 920 s | 973 s (16 min 13 s) | 859 s |

The host's speed moved between these runs. One linearity run of the whole DAC at tt without mismatch (`signoff sim signoff/ginra.toml linearity --corner tt --samples 0 -j 1`) took 26.8 s before the first run and 32.4 s after the third on the same commit's circuit, so the third run is not a fair comparison with the first. The priority change lets the whole DAC's configuration, which sets the length of the side-by-side run, take the cores first. Whether it gains on an unloaded host was not measured. Running pytest beside the configurations made both slower (pytest 84 s against 38 s) and was taken back.

In the first run, `ginra.toml` took 765 s, `bias.toml` 360 s, `macro.toml` 218 s, `ladder.toml` 101 s, `buffer.toml` 50 s and `bitswitch.toml` 17 s. In the release run the whole DAC's spec check took 459 s and its four faults 250 s. Its 120 linearity runs take about 27 s each on the extracted macro. The bit switch's first pd gate, a NAND, sent every point of that sweep to gmin stepping and took each run to 155 s, which is why the switch now gates its code with a pass gate (see the design failures). `make crossings` took 3 min 46 s and `make datasheet` 3 min 31 s with eight jobs. `make yield` was not run on the drawn blocks or the macro.

## Records

- `doc/design_review.rst` holds the review of the plan, with each case's fix and the run that covers it.
- `doc/failures.md` keeps each design failure met so far, with its cause and fix.
- `doc/datasheet.md` is the datasheet, with the rows, the figures for an ECG front end, the model and the main curves.
- `doc/yield.md` records the model's DNL and INL over many seeds, with the command that made it.
- `doc/crossings.md` records the whole DAC at the crossings of process, supply, temperature and passives, with the command that made it.
