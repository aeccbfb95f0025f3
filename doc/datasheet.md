# ginra datasheet

ginra is an 8-bit R-2R voltage DAC with a unity-gain buffer in IHP SG13G2, drawing under 5 uA at typical. It sets the electrode-offset cancellation level in the ECG front end of a wearable patch, and it meets its DNL without trim. The ladder divides the reference between vss and vref in 256 steps, so one LSB is vref/256 (1.953 mV at 0.5 V). A PMOS-input two-stage Miller amplifier with a nulling resistor buffers the ladder node and drives up to 20 pF. A self-biased beta-multiplier current reference with its own start-up biases the buffer.

## Operation

The code is applied as static CMOS levels on b0 to b7 (b7 is the MSB), and the output settles to code x LSB plus the buffer offset. The specified range is codes 8 to 255 (15.6 mV to 498 mV). Below code 8 the buffer's output device leaves saturation and the offset grows, to 2.8 mV at code 0 (model bench block runs, tt, sample 1, extracted ladder).

The DAC starts by itself when the supply ramps up, and no enable or reset pin exists. After a code change the output settles within 7.4 us at every corner. The 127 to 128 step, where every leg switches, overshoots by about 15 LSB with its peak about 1 us after the code edge, and it is within 0.5 LSB of its final level 5.1 us after the edge at tt (see the figures below).

The reference must come from a source of 100 ohm or less, the impedance at which every row was run. The ladder's current from vref changes with the code.

## Pins

| pin | direction | level | notes |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | |
| vref | input | 0.5 V | through 100 ohm or less |
| b0 .. b7 | input | vss or vdd | static code, b7 is the MSB |
| out | output | 15.6 to 498 mV | codes 8 to 255, up to 20 pF |

## Operating conditions

| condition | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | 0 to 70 C |
| reference | 0.5 V |
| load | 20 pF |
| corners signed off | tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs), fast (ff, 1.32 V, 70 C, passives bcs) |

## Specified rows

The figures come from `signoff run signoff/ginra.toml --release` on this commit's circuit, which gives the same figures as the CI run (fixed seeds). Each is the worst of the corner's runs, and the sampled rows are the worst of 40 fixed mismatch seeds. "Extracted" means that the ladder was simulated as Magic extracted it from its drawn array, with the bit switches, buffer and bias from their schematics. signoff's own table marks these rows "met on the schematic", because three of the four blocks are schematics.

| row | limit | tt | slow | fast | unit | netlist |
|---|---|---|---|---|---|---|
| DNL, codes 8 to 255, untrimmed | at most 0.5 | 0.325 | 0.319 | 0.327 | LSB | extracted, 40 samples |
| DNL, stretch | at most 0.25 | 0.325 | 0.319 | 0.327 | LSB | extracted, 40 samples, missed |
| INL, endpoint line of codes 8 and 255 | at most 1 | 0.202 | 0.205 | 0.202 | LSB | extracted, 40 samples |
| offset, out minus lad at codes 8, 128 and 255 | at most 10 | 2.79 | 2.76 | 3.28 | mV | extracted, 40 samples |
| settling, code 127 to 128 into 20 pF | at most 20 | 5.13 | 7.42 | 2.99 | us | extracted |
| phase margin into 20 pF, codes 8, 128 and 255 | at least 55 | 88.5 | 90.6 | 79.0 | deg | extracted |
| start-up from a 20 us supply ramp | at most 100 | 21.0 | 32.9 | 20.3 | us | extracted |
| code walk from power-up | at most 5 | 0.104 | 0.139 | 0.209 | LSB | extracted |
| supply plus reference current, settled, worst code of the walk | at most 7 (tt) | 4.61 | | | uA | extracted |
| model against transistors, codes 8 to 255 | at most 0.25 | 0.042 | | | LSB | model against extracted, 2 samples |
| ladder alone, DNL at lad | at most 0.5 | 0.289 | 0.291 | 0.285 | LSB | extracted ladder alone, 40 samples |

The stretch DNL row is printed and gates nothing. It misses, as expected from the unit's mismatch (0.10 % sigma for the drawn 3/840 um unit). The linearity yield below puts the fraction of draws over 0.25 LSB at 3.4 % at tt.

Two rows of our own bound the buffer more tightly: the code-walk error is at most 0.25 LSB (0.104, 0.139 and 0.209 LSB) and the loop gain at codes 128 and 255 is at least 60 dB (78.9, 77.9 and 75.1 dB), from the same run.

## Figures for an ECG front end

These figures come from `make datasheet`, which runs `benches/datasheet.toml` at the three corners on the extracted ladder with the other blocks from their schematics, without mismatch. They are records, not rows of the specification.

| figure | tt | slow | fast | unit | how it was obtained |
|---|---|---|---|---|---|
| output noise, 0.05 to 150 Hz, worst of codes 8, 128, 255 | 18.3 | 17.6 | 32.0 | uV rms | ngspice `.noise` on out, 50 points a decade, integrated by ngspice (Sparse solver, KLU off) |
| output noise density at 1 Hz, code 128 | 6.42 | 6.18 | 11.3 | uV/sqrt(Hz) | same run |
| output noise density at 100 Hz, code 128 | 0.673 | 0.657 | 1.15 | uV/sqrt(Hz) | same run |
| supply rejection at 50 Hz, worst code | 79.1 | 73.8 | 88.5 | dB | `.ac` with 1 V on vdd, high code pins following vdd, vref clean |
| supply rejection at 1 kHz, worst code | 69.4 | 66.1 | 73.9 | dB | same run |
| glitch peak, code 127 to 128 | 30.0 | 26.6 | 30.6 | mV | settling bench, largest \|out - final level\| after the code edge |
| glitch impulse, code 127 to 128 | 53.5 | 68.6 | 37.4 | nV s | area of \|out - final level\| from the code edge to the settle instant |
| supply plus reference current, worst of codes 0 to 255 | 4.61 | 2.88 | 9.85 | uA | DC sweep of the code from a settled operating point |

- The noise in the ECG band is flicker noise of the buffer's input pair and mirror. A one-off `.noise` run to 1 MHz and a per-device breakdown at tt, code 128, outside `make datasheet`, put the white floor above 3 kHz at about 0.2 uV/sqrt(Hz), so the flicker corner lies near 1 kHz, and the ladder's share of the noise power under 2 %. Before these runs we checked that the kit's rhigh makes thermal noise in `.noise`: one unit reads sqrt(4kTR) to within 1e-6 at all three corners (row rhigh_noise_ratio of the same configuration).
- 18 uV rms is 0.009 LSB, so the offset level moves far less than one step over an ECG record.
- The glitch impulse is the absolute area and includes the ordinary 1 LSB approach to the new level.
- The current at fast reaches 9.85 uA at code 85, against 4.61 uA at tt. The specification binds the current at tt only. The beta multiplier's current rises at ff, 70 C and with the low rhigh of bcs.

## Model

`model/ginra.va` is a Verilog-A model with the DAC's pins, compiled by `make model` with OpenVAF into `build/model/ginra.osdi`. It holds the ladder level at code 0, the eight bit weights, the buffer offset at codes 8, 128 and 255 with a quadratic in the output level between them, and one pole at the closed-loop bandwidth (148 kHz, the loop's unity gain at code 128 at tt from the stability bench). Bits are read with a tanh threshold at half the supply. The levels scale with V(vref). The model uses only continuous expressions and ddt, and draws a constant supply current of 4.6 uA.

The model bench takes the parameters from block runs of the unchanged `ginra` netlist at the corner and seed of the run: lad at code 0 and at the eight one-hot codes, and out minus lad at codes 8, 128 and 255. A second deck sweeps the transistors over codes 8 to 255 at the same seed, and the model is then swept with the parameters just taken. The bench refuses to print a figure unless lad at code 128 agrees within 1 uV between the block runs and the sweep. In the release run the two samples read 0.042 and 0.035 LSB of worst difference (model against extracted) and the draw check 0 uV and -0.0007 uV.

## Linearity yield

`make yield` runs the block runs over 1000 fixed seeds at tt and 200 at slow and fast, and takes DNL and INL from the model with each seed's parameters. Its record `doc/yield.md` gives the distributions. No draw exceeds 0.5 LSB of DNL or 1 LSB of INL, and the worst draw reads 0.396 LSB of DNL and 0.250 LSB of INL, at tt. These figures come from the model with block-run parameters, not from transistor sweeps.

## Curves

Each plot is made by `make datasheet` (`python3 -m ginra.datasheet`) from runs at tt, on the extracted ladder with the other blocks from their schematics.

![Transfer, DNL and INL at tt, mismatch sample 1](transfer.png)

![Code 127 to 128 step with its glitch](step_glitch.png)

![Loop gain and phase at codes 8, 128 and 255](loop_gain.png)

![Start-up from the supply ramp](startup.png)

![Supply plus reference current against code](supply_current.png)

![Code 127 to 128 step of the Verilog-A model against the transistors at tt, mismatch sample 1 of the model bench run by make datasheet (signoff sim signoff/ginra.toml model --corner tt), extracted ladder](model_step.png)

## Layout

The ladder is drawn by `layout/ladder.py` as 25 rhigh units and a dummy at each end, in one row of stripes with a substrate-tie ring. It has zero DRC errors in the kit's KLayout deck, matches its schematic in LVS, and is extracted for every whole-DAC row (`signoff run signoff/ladder.toml --release`: SIGNOFF PASS). The bit switches, buffer and bias are not drawn.

![Ladder layout](ladder_layout.png)
