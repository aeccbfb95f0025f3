# ginra datasheet

ginra is an 8-bit R-2R voltage DAC with a unity-gain buffer in IHP SG13G2, drawing under 5 uA at typical and under 7 uA at every corner, with a power-down pin. It sets the electrode-offset cancellation level in the ECG front end of a wearable patch, and it meets its DNL without trim. The ladder divides the reference between vss and vref in 256 steps, so one LSB is vref/256 (1.953 mV at 0.5 V). A PMOS-input two-stage Miller amplifier with a nulling resistor buffers the ladder node and drives up to 20 pF. A self-biased beta-multiplier current reference with its own start-up biases the buffer.

## Operation

The code is applied as static CMOS levels on b0 to b7 (b7 is the MSB), and the output settles to code x LSB plus the buffer offset. The specified range is codes 8 to 255 (15.6 mV to 498 mV). Below code 8 the buffer's output device leaves saturation and the offset grows, to 3.6 mV at code 0 (model bench block runs of the release run, tt, sample 1, on the four extracted leaf blocks before the macro was drawn).

The DAC starts by itself when the supply ramps up, and it needs no reset. With the supply already up, the bias core held at zero current comes alive within 0.06 us of release at every corner (row startup_dead of our own). The 127 to 128 step, where every leg switches, settles within 8 us at every corner (row settling). It overshoots by about 34 LSB with its peak about 1.5 us after the code edge, and it is within 0.5 LSB of its final level 6.0 us after the edge at tt (see the figures below).

No bench times a larger step, so the 8 us is not given for one. The output rises no faster than the output stage's current into 20 pF allows, about 62 mV/us at slow in the wake-up probe of the schematic (see the design failures), so at slow the rise from code 8 to 255 alone takes about 8 us before the output settles. That figure is an estimate from the rate, not a run.

The reference must come from a source of 100 ohm or less, the impedance at which every row was run. The ladder's current from vref changes with the code. The fb pin must be joined to out at the load.

## Pins

| pin | direction | level | notes |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | |
| vref | input | 0.5 V | through 100 ohm or less |
| b0 .. b7 | input | vss or vdd | static code, b7 is the MSB |
| pd | input | vss or vdd | power-down, active high, a static level like the code pins |
| out | output | 15.6 to 498 mV | codes 8 to 255, up to 20 pF, held at vss in power-down |
| fb | input | joined to out | the buffer's inverting input, a sense pin that must be joined to out at the load, so that the wire to the load sits inside the loop |

## Operating conditions

| condition | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | 0 to 70 C |
| reference | 0.5 V |
| load | 20 pF |
| corners signed off | tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs), fast (ff, 1.32 V, 70 C, passives bcs) |

## Specified rows

The figures come from `signoff run signoff/NAME.toml --release` on this commit's circuit, which gives the same figures as the CI run (fixed seeds). Each is the worst of the corner's runs, and the sampled rows are the worst of 40 fixed mismatch seeds. "Macro extracted" means that the whole DAC was simulated as Magic extracted the drawn macro as one cell, with the capacitance of every wire (`c`) or also its resistance (`rc`).

| row | limit | tt | slow | fast | unit | netlist |
|---|---|---|---|---|---|---|
| DNL, codes 8 to 255, untrimmed | at most 0.5 | 0.203 | 0.193 | 0.209 | LSB | macro extracted (c), 40 samples |
| DNL, stretch | at most 0.25 | 0.203 | 0.193 | 0.209 | LSB | macro extracted (c), 40 samples |
| INL, endpoint line of codes 8 and 255 | at most 1 | 0.149 | 0.162 | 0.149 | LSB | macro extracted (c), 40 samples |
| offset, out minus lad at codes 8, 128 and 255 | at most 10 | 1.92 | 2.01 | 3.58 | mV | macro extracted (c), 40 samples |
| settling, code 127 to 128 into 20 pF | at most 20 | 6.01 | 7.96 | 3.91 | us | macro extracted (c) |
| phase margin into 20 pF, codes 8, 128 and 255 | at least 55 | 78.0 | 80.8 | 68.6 | deg | macro extracted (c) |
| start-up from a 20 us supply ramp | at most 100 | 20.9 | 28.4 | 20.3 | us | macro extracted (c) |
| code walk from power-up | at most 5 | 0.107 | 0.152 | 0.170 | LSB | macro extracted (c) |
| supply plus reference current, settled, worst code of the walk | at most 7 (tt) | 3.97 | | | uA | macro extracted (c) |
| model against transistors, codes 8 to 255 | at most 0.25 | 0.048 | | | LSB | model against the macro extracted (c), 2 samples |
| macro alone, code walk | at most 5 | 0.109 | | | LSB | macro extracted (rc) |
| ladder alone, DNL at lad | at most 0.5 | 0.190 | 0.192 | 0.186 | LSB | extracted ladder alone, 40 samples |
| bit switch alone, vref-side Ron at 0.5 V with 1 uA | at most 380 | 72.2 | 298.9 | 40.4 | ohm | extracted switch alone |
| bias alone, start-up from its held zero-current state | at most 5 | 0.056 | 0.049 | 0.071 | us | extracted bias alone, 40 samples |
| buffer alone in unity gain, phase margin | at least 55 | 79.9 | 82.5 | 70.6 | deg | extracted buffer alone |

The stretch DNL row is printed and gates nothing. It is met with the 4.7/1329 um unit (0.064 % sigma), and the row dnl_held of our own holds the same 0.25 LSB bound over the same samples and corners as a gate. The linearity yield below finds no draw over 0.25 LSB in 1000 at tt.

Further rows of our own, from the same runs, bound the buffer, the bias and the model more tightly:

| row | bound | tt | slow | fast | unit |
|---|---|---|---|---|---|
| code-walk error | at most 0.25 | 0.107 | 0.152 | 0.170 | LSB |
| loop gain at codes 128 and 255 | at least 60 | 80.2 | 80.5 | 75.5 | dB |
| start-up from the held zero-current state, supply settled | at most 5 | 0.055 | 0.048 | 0.069 | us |
| model's 127 to 128 settling over the transistors', 2 samples | 0.7 to 1.4 | 1.276 | | | |
| overshoot of the buffer's regulated cascodes after a 1 mV step on ibias | at most 10 | 0.107 | 0.153 | 0.068 | % |
| settled supply plus reference current, worst code of the walk | at most 7 | 3.97 | 2.85 | 6.62 | uA |
| current in power-down | at most 0.1 (tt), 1 | 0.034 | 0.002 | 0.749 | uA |
| out in power-down | at most 2 | 0.005 | 0.002 | 0.067 | mV |
| wake-up from pd falling at code 255 | at most 20 | 13.2 | 18.7 | 8.0 | us |

## Power-down

pd is active high and a static CMOS level like the code pins. While it is high:
- the bias core stops with n1 held at vss and n2 at vdd, its start-up is held off and its leak devices are cut from vdd, and ibias is pulled to vdd, so every current source of the buffer is off;
- an nMOS holds out at vss on its load;
- every switch holds its inner code node at vss, so every leg, the terminating one too, goes to vss and no current flows through the ladder.

What is left is leakage. At fast most of it is the nine vref-side gates, off with 0.5 V across them (0.50 uA in all), and the gate current of the vss-side nMOS held on at full vdd. The figures below come from the release run of `signoff/ginra.toml` on the macro extracted (c), each from a transient that starts at power-up: pd rises from code 255 at 40 us and stays high for 50 us, and the wake-up bench then lets pd fall with a 5 ns edge through 1 kohm, with code 255 held.

| figure | tt | slow | fast | unit |
|---|---|---|---|---|
| vdd plus vref current, mean over the last 10 us of the 50 us | 0.034 | 0.002 | 0.749 | uA |
| out at the end of the 50 us | 0.005 | 0.002 | 0.067 | mV |
| wake-up, from pd falling until out stays within 0.5 LSB of its level | 13.2 | 18.7 | 8.0 | us |

The wake-up is a start-up from a state that the design forces. At slow the core comes alive about 1.5 us after pd falls, the output then rises at about 62 mV/us (the output stage's 1.36 uA into 20 pF), overshoots while the first stage recovers and settles.

## Current over the corners

The specification binds the current at tt. The DAC also stays within 7 uA at the other corners and at every crossing (`doc/crossings.md`). The bias resistor and Rz are rppd, whose sheet moves by 0.9 to 1.1 over the corners with a TC1 of +170 ppm/K, so the bias current rises by about 1.4 from tt to fast instead of 1.68 on rhigh. The ladder's own current scales with rhigh and cannot be flattened.

| figure | tt | slow | fast | unit | netlist |
|---|---|---|---|---|---|
| settled current, worst code of the walk | 3.97 | 2.85 | 6.62 | uA | macro extracted (c), release run |
| of which output stage | 1.93 | 1.36 | 3.00 | uA | schematic, code 85 |
| of which buffer diode, tail and regulators | 0.51 | 0.36 | 0.80 | uA | schematic, code 85 |
| of which bias core and start-up leak | 0.22 | 0.17 | 0.31 | uA | schematic, code 85 |
| of which ladder | 1.28 | 0.96 | 1.88 | uA | schematic, code 85 |
| of which off-gate leakage from vref and switch logic | 0.02 | 0.00 | 0.62 | uA | schematic, code 85 |

The split comes from a deck of the whole DAC's schematic with an ammeter on each branch, recorded with the design failures.

## Figures for an ECG front end

These figures come from `make datasheet` on this commit's circuit, which runs `benches/datasheet.toml` at the three corners on the macro extracted (c), without mismatch. They are records, not rows of the specification.

| figure | tt | slow | fast | unit | how it was obtained |
|---|---|---|---|---|---|
| output noise, 0.05 to 150 Hz, worst of codes 8, 128, 255 | 18.2 | 17.6 | 34.0 | uV rms | ngspice `.noise` on out, 50 points a decade, integrated by ngspice (Sparse solver, KLU off) |
| output noise density at 1 Hz, code 128 | 6.39 | 6.19 | 12.0 | uV/sqrt(Hz) | same run |
| output noise density at 100 Hz, code 128 | 0.670 | 0.653 | 1.22 | uV/sqrt(Hz) | same run |
| supply rejection at 50 Hz, worst code | 77.6 | 66.7 | 88.4 | dB | `.ac` with 1 V on vdd, high code pins following vdd, vref clean |
| supply rejection at 1 kHz, worst code | 70.2 | 64.5 | 74.8 | dB | same run |
| glitch peak, code 127 to 128 | 66.3 | 64.8 | 66.2 | mV | settling bench, largest \|out - final level\| after the code edge |
| glitch impulse, code 127 to 128 | 132.0 | 173.8 | 90.5 | nV s | area of \|out - final level\| from the code edge to the settle instant |
| supply plus reference current, worst of codes 0 to 255 | 3.97 | 2.85 | 6.61 | uA | DC sweep of the code from a settled operating point |

- The noise in the ECG band is flicker noise of the buffer's input pair and mirror. A one-off `.noise` run to 1 MHz and a per-device breakdown at tt, code 128, outside `make datasheet` and on the first 3/840 um ladder unit of the same R, put the white floor above 3 kHz at about 0.2 uV/sqrt(Hz), so the flicker corner lies near 1 kHz, and the ladder's share of the noise power under 2 %. Before these runs we checked that the kit's rhigh makes thermal noise in `.noise`: one unit reads sqrt(4kTR) to within 1e-6 at all three corners (row rhigh_noise_ratio of the same configuration).
- 34 uV rms at fast is 0.017 LSB, so the offset level moves far less than one step over an ECG record.
- The glitch impulse is the absolute area and includes the ordinary 1 LSB approach to the new level.
- The glitch peak rose from 49 to 66 mV at tt with the smaller Cc, which lets the buffer follow the ladder node's own glitch more closely.

## Model

`model/ginra.va` is a Verilog-A model with the DAC's pins, compiled by `make model` with OpenVAF into `build/model/ginra.osdi`. It holds the ladder level at code 0, the eight bit weights, the buffer offset at codes 8, 128 and 255 with a quadratic in the output level between them, and one pole at the closed-loop bandwidth (148 kHz, the loop's unity gain at code 128 at tt from the stability bench). Each bit weight reaches the ladder level through its own first-order lag, so the MSB leg arrives ahead of the others and the major carries glitch. Bits and pd are read with a tanh threshold at half the supply. The levels scale with V(vref). With pd high the output falls to vss through the same pole and the supply current goes from 4.6 uA to the power-down figure, 30 nA by default. The model's wake-up is not timed against the transistors: it returns through its pole and lags alone, with no start-up of a bias. The model uses only continuous expressions and ddt.

The model bench takes the parameters from runs of signoff's own netlist of the extracted macro at the corner and seed of the run, with no copy of the schematic beside it. Block runs give lad at code 0 and at the eight one-hot codes, and out minus lad at codes 8, 128 and 255. A steps deck sets one bit at a time and takes each lag's time constant where that leg's step at lad enters 10 % of the step for good. A sweep deck runs the transistors over codes 8 to 255, and the model is then swept with the parameters just taken. The bench refuses to print a figure unless lad at code 128 agrees within 1 uV between the block runs, the steps deck and the sweep. In the release run the two samples read 0.044 and 0.048 LSB of worst difference (model against the macro extracted, c).

The model's 127 to 128 step settles in 7.66 and 7.67 us at the two samples, against the transistors' 6.00 and 6.01 us at the same seeds (release run, ratio 1.276 within the row's 0.7 to 1.4). The ratio rose from 1.05 when Cc went from 36.5 to 28 um, because the transistors now settle sooner while the lags, fitted at lad, do not see the buffer. Its glitch peak is smaller than the transistors', because a first-order lag holds no delay through the ladder.

## Linearity yield

`make yield` runs the block runs over 1000 fixed seeds at tt and 200 at slow and fast, and takes DNL and INL from the model with each seed's parameters. Its record `doc/yield.md` gives the distributions. No draw exceeds 0.25 LSB of DNL or 1 LSB of INL, and the worst draw reads 0.203 LSB of DNL and 0.150 LSB of INL, at tt. These figures come from the model with block-run parameters, not from transistor sweeps. The record was made before the bit switch, buffer and bias were drawn (extracted ladder, the other blocks from their schematics) and has not been run again on the drawn blocks or the macro.

## Curves

Each plot is made by `make datasheet` (`python3 -m ginra.datasheet`) from runs at tt on the macro extracted (c).

![Transfer, DNL and INL at tt, mismatch sample 1](transfer.png)

![Code 127 to 128 step with its glitch](step_glitch.png)

![Loop gain and phase at codes 8, 128 and 255](loop_gain.png)

![Start-up from the supply ramp](startup.png)

![Supply plus reference current against code](supply_current.png)

![Code 127 to 128 step of the Verilog-A model against the transistors at tt, mismatch sample 1 of the model bench run by make datasheet (signoff sim signoff/ginra.toml model --corner tt), extracted macro](model_step.png)

## Layout

The macro `ginra` places the four drawn leaf blocks and routes them. The macro and every leaf block have zero DRC errors in the kit's KLayout deck and an LVS match, and each ends in SIGNOFF PASS in its own configuration. The outlines are the bounding boxes of the generated GDS (the bias's area is the figure that signoff's LVS reports).

| cell | outline | area |
|---|---|---|
| ginra (macro) | 186.7 by 1550.3 um | 0.289 mm² |
| ladder | 162.2 by 1357.0 um | 0.220 mm² |
| bitswitch | 32.0 by 8.39 um | 268 um² |
| buffer | 147.6 by 97.4 um | 0.0144 mm² |
| bias | 144.2 by 37.4 um | 0.0054 mm² |

The ladder stands in the middle of the macro, five switches at its top end and four at its bottom end, and the buffer and bias below the bottom row. Every pin is on the bottom edge. vdd, vss and vref run on TopMetal2 beside the ladder to both switch rows, with 8.67 ohm of drawn vref rail and 9.03 ohm of vss rail to the top row, and pd runs up the right edge to both switch rows, the bias and the buffer. The no-fill layers cover the ladder, so that the chip's metal fill keeps off its units, and the LEF that `make lef` writes obstructs every routing layer over the whole outline. The code and pd inputs are protected against antenna charge by the drain of an off nMOS in every switch, and the kit's antenna deck reports no violation on the macro. The LEF gives every pin its direction and use, and `make lef` routes the placed macro in OpenROAD with the kit's technology LEF without a violation.

![Macro layout](ginra_layout.png)

![Ladder layout](ladder_layout.png)

![Bit switch layout](bitswitch_layout.png)

![Buffer layout](buffer_layout.png)

![Bias layout](bias_layout.png)
