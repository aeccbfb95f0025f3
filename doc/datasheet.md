# ginra datasheet

ginra is an 8-bit R-2R voltage DAC with a unity-gain buffer in IHP SG13G2, drawing under 5 uA at typical and under 7 uA at every corner, with a power-down pin. It sets the electrode-offset cancellation level in the ECG front end of a wearable patch, and it meets its DNL without trim. The ladder divides the reference between vss and vref in 256 steps, so one LSB is vref/256 (1.953 mV at 0.5 V). A PMOS-input two-stage Miller amplifier with a nulling resistor buffers the ladder node and drives up to 20 pF. A self-biased beta-multiplier current reference with its own start-up biases the buffer.

## Operation

The code is applied as static CMOS levels on b0 to b7 (b7 is the MSB), and the output settles to code x LSB plus the buffer offset. The specified range is codes 8 to 255 (15.6 mV to 498 mV). Below code 8 the buffer's output device leaves saturation and the offset grows, to 3.6 mV at code 0 (model bench block runs of the release run, tt, sample 1, on the four extracted leaf blocks before the macro was drawn).

The DAC starts by itself when the supply ramps up, and it needs no reset. With the supply already up, the bias core held at zero current comes alive within 0.06 us of release at every corner (row startup_dead of our own). After a code change the output settles within 10.5 us at every corner. The 127 to 128 step, where every leg switches, overshoots by about 25 LSB with its peak about 1.5 us after the code edge, and it is within 0.5 LSB of its final level 7.3 us after the edge at tt (see the figures below).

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
| DNL, codes 8 to 255, untrimmed | at most 0.5 | 0.204 | 0.210 | 0.199 | LSB | macro extracted (c), 40 samples |
| DNL, stretch | at most 0.25 | 0.204 | 0.210 | 0.199 | LSB | macro extracted (c), 40 samples |
| INL, endpoint line of codes 8 and 255 | at most 1 | 0.169 | 0.171 | 0.175 | LSB | macro extracted (c), 40 samples |
| offset, out minus lad at codes 8, 128 and 255 | at most 10 | 2.56 | 2.62 | 3.08 | mV | macro extracted (c), 40 samples |
| settling, code 127 to 128 into 20 pF | at most 20 | 7.28 | 10.40 | 4.37 | us | macro extracted (c) |
| phase margin into 20 pF, codes 8, 128 and 255 | at least 55 | 87.4 | 89.6 | 77.7 | deg | macro extracted (c) |
| start-up from a 20 us supply ramp | at most 100 | 21.2 | 32.1 | 20.5 | us | macro extracted (c) |
| code walk from power-up | at most 5 | 0.098 | 0.129 | 0.203 | LSB | macro extracted (c) |
| supply plus reference current, settled, worst code of the walk | at most 7 (tt) | 4.59 | | | uA | macro extracted (c) |
| model against transistors, codes 8 to 255 | at most 0.25 | 0.049 | | | LSB | model against the macro extracted (c), 2 samples |
| macro alone, code walk | at most 5 | 0.100 | | | LSB | macro extracted (rc) |
| ladder alone, DNL at lad | at most 0.5 | 0.190 | 0.192 | 0.186 | LSB | extracted ladder alone, 40 samples |
| bit switch alone, vref-side Ron at 0.5 V with 1 uA | at most 380 | 66.8 | 193.0 | 44.3 | ohm | extracted switch alone |
| bias alone, start-up from its held zero-current state | at most 5 | 0.051 | 0.047 | 0.059 | us | extracted bias alone, 40 samples |
| buffer alone in unity gain, phase margin | at least 55 | 89.0 | 90.8 | 79.5 | deg | extracted buffer alone |

The stretch DNL row is printed and gates nothing. It is met with the 4.7/1329 um unit (0.064 % sigma), and the row dnl_held of our own holds the same 0.25 LSB bound over the same samples and corners as a gate. The linearity yield below finds no draw over 0.25 LSB in 1000 at tt.

Further rows of our own, from the same runs, bound the buffer, the bias and the model more tightly:

| row | bound | tt | slow | fast | unit |
|---|---|---|---|---|---|
| code-walk error | at most 0.25 | 0.098 | 0.129 | 0.203 | LSB |
| loop gain at codes 128 and 255 | at least 60 | 79.1 | 78.0 | 75.3 | dB |
| start-up from the held zero-current state, supply settled | at most 5 | 0.050 | 0.046 | 0.058 | us |
| model's 127 to 128 settling over the transistors', 2 samples | 0.7 to 1.4 | 1.054 | | | |
| overshoot of the buffer's regulated cascodes after a 1 mV step on ibias | at most 10 | 0.211 | 0.231 | 0.069 | % |

## Figures for an ECG front end

These figures come from `make datasheet` on this commit's circuit, which runs `benches/datasheet.toml` at the three corners on the macro extracted (c), without mismatch. They are records, not rows of the specification.

| figure | tt | slow | fast | unit | how it was obtained |
|---|---|---|---|---|---|
| output noise, 0.05 to 150 Hz, worst of codes 8, 128, 255 | 18.2 | 17.6 | 31.8 | uV rms | ngspice `.noise` on out, 50 points a decade, integrated by ngspice (Sparse solver, KLU off) |
| output noise density at 1 Hz, code 128 | 6.39 | 6.15 | 11.2 | uV/sqrt(Hz) | same run |
| output noise density at 100 Hz, code 128 | 0.670 | 0.654 | 1.14 | uV/sqrt(Hz) | same run |
| supply rejection at 50 Hz, worst code | 78.9 | 73.2 | 92.8 | dB | `.ac` with 1 V on vdd, high code pins following vdd, vref clean |
| supply rejection at 1 kHz, worst code | 68.8 | 65.5 | 73.2 | dB | same run |
| glitch peak, code 127 to 128 | 49.3 | 44.8 | 52.1 | mV | settling bench, largest \|out - final level\| after the code edge |
| glitch impulse, code 127 to 128 | 130.3 | 168.4 | 90.4 | nV s | area of \|out - final level\| from the code edge to the settle instant |
| supply plus reference current, worst of codes 0 to 255 | 4.59 | 2.88 | 9.59 | uA | DC sweep of the code from a settled operating point |

- The noise in the ECG band is flicker noise of the buffer's input pair and mirror. A one-off `.noise` run to 1 MHz and a per-device breakdown at tt, code 128, outside `make datasheet` and on the first 3/840 um ladder unit of the same R, put the white floor above 3 kHz at about 0.2 uV/sqrt(Hz), so the flicker corner lies near 1 kHz, and the ladder's share of the noise power under 2 %. Before these runs we checked that the kit's rhigh makes thermal noise in `.noise`: one unit reads sqrt(4kTR) to within 1e-6 at all three corners (row rhigh_noise_ratio of the same configuration).
- 18 uV rms is 0.009 LSB, so the offset level moves far less than one step over an ECG record.
- The glitch impulse is the absolute area and includes the ordinary 1 LSB approach to the new level.
- The current at fast reaches 9.59 uA, against 4.59 uA at tt. The specification binds the current at tt only. The beta multiplier's current rises at ff, 70 C and with the low rhigh of bcs.

## Model

`model/ginra.va` is a Verilog-A model with the DAC's pins, compiled by `make model` with OpenVAF into `build/model/ginra.osdi`. It holds the ladder level at code 0, the eight bit weights, the buffer offset at codes 8, 128 and 255 with a quadratic in the output level between them, and one pole at the closed-loop bandwidth (148 kHz, the loop's unity gain at code 128 at tt from the stability bench). Each bit weight reaches the ladder level through its own first-order lag, so the MSB leg arrives ahead of the others and the major carries glitch. Bits and pd are read with a tanh threshold at half the supply. The levels scale with V(vref). With pd high the output falls to vss through the same pole and the supply current goes from 4.6 uA to the power-down figure, 30 nA by default. The model's wake-up is not timed against the transistors: it returns through its pole and lags alone, with no start-up of a bias. The model uses only continuous expressions and ddt.

The model bench takes the parameters from runs of signoff's own netlist of the extracted macro at the corner and seed of the run, with no copy of the schematic beside it. Block runs give lad at code 0 and at the eight one-hot codes, and out minus lad at codes 8, 128 and 255. A steps deck sets one bit at a time and takes each lag's time constant where that leg's step at lad enters 10 % of the step for good. A sweep deck runs the transistors over codes 8 to 255, and the model is then swept with the parameters just taken. The bench refuses to print a figure unless lad at code 128 agrees within 1 uV between the block runs, the steps deck and the sweep. In the release run the two samples read 0.049 and 0.043 LSB of worst difference (model against the macro extracted, c). The lags at sample 1 run from 0.61 us (bit 7) to 1.81 us (bit 0).

The model's 127 to 128 step settles in 7.72 and 7.71 us at the two samples, against the transistors' 7.32 and 7.32 us at the same seeds (release run). Its glitch peak is about half the transistors' (25 against 49 mV), because a first-order lag holds no delay through the ladder.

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
| ginra (macro) | 184.2 by 1550.2 um | 0.286 mm² |
| ladder | 162.2 by 1357.0 um | 0.220 mm² |
| bitswitch | 32.0 by 8.34 um | 267 um² |
| buffer | 147.6 by 97.4 um | 0.0144 mm² |
| bias | 107.6 by 36.8 um | 0.0040 mm² |

The ladder stands in the middle of the macro, five switches at its top end and four at its bottom end, and the buffer and bias below the bottom row. Every pin is on the bottom edge. vdd, vss and vref run on TopMetal2 beside the ladder to both switch rows, with 8.67 ohm of drawn vref rail and 8.98 ohm of vss rail to the top row. The no-fill layers cover the ladder, so that the chip's metal fill keeps off its units, and the LEF that `make lef` writes obstructs every routing layer over the whole outline. The code inputs are protected against antenna charge by the drain of an off nMOS in every switch, and the kit's antenna deck reports no violation on the macro.

![Macro layout](ginra_layout.png)

![Ladder layout](ladder_layout.png)

![Bit switch layout](bitswitch_layout.png)

![Buffer layout](buffer_layout.png)

![Bias layout](bias_layout.png)
