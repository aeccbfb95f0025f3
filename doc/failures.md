# Design failures

Each entry is a failure met while building ginra, with its cause and the fix.

## gm/ID sweep wrote no table

The first sweep deck computed the drain current as `let id = -1i(vd)`, which ngspice parses as an imaginary constant, so the vector was never made and wrdata wrote nothing. The product is now written `-1*i(vd)`, and the script fails when the data file is missing rather than writing an empty table.

## Buffer loop gain at code 8

The first buffer had a 5/0.26 um output device. At code 8 it runs in triode with 15.6 mV across it and needs about 60 mV more VGS than in saturation, which lifted the first stage's drain to 0.357 V. With the tail at 0.485 V the input pair was left 0.128 V of VSD, and the loop gain at code 8 fell to 26 dB (0.33 LSB of error) at tt. Widening the output device to 15/0.26 um lowers its VGS and gives 38.7 dB there (0.13 LSB). The error falls smoothly over the next codes, so it adds little to DNL.

## Buffer cascodes starved at fast

Widening the output device further (30/0.26 um) gave 42.9 dB at code 8 but left the first stage's drain at 0.15 V at fast (ff, 1.32 V, 70 C), only 10 mV above the source of the mirror cascode. The cascode fell into triode, the loop gain at codes 128 and 255 dropped to 48 dB and the output sat 1.4 LSB below lad. The cause is that the output device is in weak inversion, so its VGS falls with temperature much faster than the mirror's gate voltage. We settled on 15/0.26 um with 8/2 um cascodes, which gives 55 dB at fast and 73 dB at tt and slow. The stability bench still reads an output error of up to 0.7 LSB at fast, so the mirror and output stage must be reworked so that their levels track before the fast corner can close. The entry "Walk error at the fast corner" below gives the fix.

## False operating points in the linearity sweep

At reltol=1e-4 one mismatch sample (seed 28) gave code 96 1.5 mV low at lad, with the legs switched correctly, so one point of the DC sweep had stopped at a false solution and the DNL read 0.79 LSB. Tightening reltol to 1e-5 alone then left another sample (seed 25) without an operating point, because the rhigh model made the ladder's matrix singular on a wild Newton step. The linearity deck now sets reltol=1e-5 and rshunt=1e14, which cures both at no cost in time, and 40 samples at tt give a worst DNL of 0.32 LSB.

## Supply current over budget

The first bias resistor (325 um, 460 kohm) gave 115 nA in the core and a little more at the output sink, whose drain sits 0.7 V above the diode's. The settled current at code 85 was 4.92 uA against the 4.5 uA budget. The resistor is now 375 um (530 kohm), which brings the core to 100 nA and the current to 4.46 uA.

## No min() in ngspice control

The stability deck took the worst margin with min(), which ngspice control does not have, so the run stopped with an error and no figure. The worst of the three margins is now taken with vecmin() over a composed vector.

## Start-up fault that the start-up row cannot see

The first start-up fault tied the gate of the start-up pull-down (XMS3) to vss. The core still left its zero-current state, because the leakage of the mirror and the pair at VGS = 0 is enough to set the beta multiplier's loop gain above one. During the 20 us supply ramp the ramp itself and this leakage pull the core out of the dead state whether or not the start-up device acts, so the start-up row read the clean figures (20.7, 30.8 and 20.3 us) and could not see the slip.

The row startup_dead now catches it. Its bench `benches/deadstate.sp` holds the core at zero current by `.ic` (n2 at vdd, n1 and rb at vss) with the supply settled and code 128 on the pins, and runs its transient without `uic`, so the operating point holds the dead state and the clamp is released at t = 0. The figure is the time from release until the RB drop stays inside the alive window, and the row bounds it at 5 us at every corner. The clean core first enters the window about 5 ns after release, but the RB drop then overshoots to 0.20 to 0.26 V, above the window's top of 0.1325 V, and comes back for good after 42 to 54 ns, which sets the clean figure. The figures below come from the whole-DAC configuration, with the ladder extracted and the bit switches, buffer and bias from their schematics.

| circuit | tt | slow | fast | run |
|---|---|---|---|---|
| clean | 0.046 us | 0.042 us | 0.054 us | `signoff sim signoff/ginra.toml deadstate --corner tt,slow,fast` |
| XMS3 gate at vss | 6.83 us | no figure, not alive at 60 us | 0.53 us | faults check of `signoff run signoff/ginra.toml --only faults` |

With the slip the row fails at tt and at slow, so sign-off counts the fault as caught. The slip that the ramp row catches is still the sense device's gate (XMS2) tied to vss, which leaves the start-up device on for good and pulls the mirror gate down, so the bias never reaches its level at any corner. The design was not changed to make either slip visible.

## Walk error at the fast corner

The walk error at each code is close to the first stage's output swing divided by its gain. At fast (ff, 70 C) the first stage's output moves 84 mV between code 8, where the output device is in triode, and code 255, and the first stage's gain there was only 36 to 39 dB. Three designs were tried:

1. Cascode gates fed from a replica stack of the output device's type and length, every other size as before. The loop gain at fast stayed at 55 to 58 dB and the walk error at -0.68 to -0.94 LSB, because the first stage's output of 0.171 V at fast cannot hold both the mirror and its cascode in saturation.
2. The replica stack with the pair, mirror, cascodes and output device resized by grid and optimizer searches over every corner and crossing. The best candidate read 60.5 dB and 0.34 LSB.
3. Regulated cascodes: a 7/4 um nMOS on each mirror drain drives its cascode's gate, with one 2/2 um pMOS unit as its load. The mirror drains sit at the regulator's VGS, which falls with temperature as the output device's does, and the cascodes' output resistance rises by 27 to 32 dB. This is kept. In the CI run of `signoff/ginra.toml` (extracted ladder, the other blocks from their schematics) the loop gain at fast is 75.1 dB and the walk error 0.209 LSB.

A first regulator of 20/1 um pulled the mirror drain to 4 mV at fast and railed the output, so it is 7/4 um. At fast the mirror runs in triode at 56 to 72 mV with both drains held equal, which costs no gain but lets its mismatch reach the input in full. An operating point of the schematic buffer at codes 128 and 255 gives the output-side cascode at least 109 mV of VDS at every corner and at the crossings fast_hot_low, ss_passives_bcs and ff_passives_wcs, and the diode-side cascode 100 mV at slow. At fast the 109 mV lies up to 16 mV below the model's saturation voltage, so the cascode is at the edge of saturation there, and the loop gain rows hold with that.

## Walk error at the sf crossing

With the first buffer the sf crossing (slow nMOS, fast pMOS) read 0.256 LSB of walk error at code 8, because slow nMOS raises the first stage's output while fast pMOS lowers the tail, and the pair ran out of VSD. The pair is now 4/10.5 um instead of 7/6 um (the same area), which adds VSG, and sf reads 0.209 LSB.

## Model output NaN at the first operating point

The first model placed the offset's three nodes at the scaled ladder levels of codes 8, 128 and 255. While ngspice ramps the sources to find the operating point, vref sits at 0 V, all three nodes fall on 0 V, and the Lagrange terms divide by zero, so the output read NaN. The nodes now sit at the levels taken at `vref_cal`, which are parameters and never coincide, and the offset is evaluated at the scaled level.

## Model step settled late with lags matched by area

The first fit of the ladder lags took each leg's time constant as the area between lad and its final level after a one-hot step, over the step, so that the model's lad carries the ladder's signed impulse at any code step. On the 4.7/1329 um ladder the model's 127 to 128 step then settled in 9.18 us against the transistors' 7.38 and 7.47 us (model bench at tt, mismatch samples 1 and 2, extracted ladder), a ratio of 1.23 and 1.25 against the row's bound of 1.4. The far legs reach lad mostly after a delay through the ladder, and a first-order lag of the same area spreads that delay into a long tail. Five microseconds after the edge the model's lad was still 2.4 LSB from its final level, the transistors' 0.35 LSB. Each lag is now matched at the instant where its leg's step enters a band of 10 % of the step for good, and the same samples read a ratio of 1.03 and 1.04. The price is the glitch. A first-order lag cannot hold a delay, so the model's glitch peak at the output is about half the transistors' (25 against 48 mV).

## Bit switch implants too close

The first drawing of the bit switch gave each code inverter's pMOS its own pSD, 0.23 um apart, and KLayout's DRC flagged pSD.b (0.31 um). One pSD box now covers both devices.

## Metal3 and Metal4 pads under their minimum area

The first buffer drawing reached Cc's top plate through single-cut via stacks whose Metal3 and Metal4 pads were 0.058 um² against the kit's 0.144 um² minimum, and DRC failed. The pads are now 0.4 by 0.4 um.

## Loop bench of the buffer printed no figure

The buffer's loop bench read `v(check_lsb)` before any analysis had run, so the vector did not exist, the run printed no figure and the row failed. The bench now runs one operating point first.

## Inner-loop bench held its output off level

The first inner-loop bench held the feedback node through 1 Gohm from the output. About 23 pA of gate and junction leakage then moved fb by 23 mV, and the alive check failed with 7 LSB of output error. The hold is now 1 Mohm.

## Inner-loop figure blind to ringing

The first figure of the regulated-cascode loops was the overshoot after a 5 mV step at the buffer's input. That step reaches the inner loops only through the mirror's slow diode node, so on a copy with 1 pF added at d3 and n4, which cuts the loops' margins to 21 and 31 deg, it still read under 1 %. The step is now 1 mV on ibias through 1 nF, which moves XMPR3 and XMPR4 within a nanosecond, and the same degraded copy reads 87 % (schematic, tt).

## Coupling between paired buffer nets

In the first buffer drawing d3c and out1, and cascode3 and cascode4, ran on neighbouring trunks and tracks, with 15.7 and 16.3 fF between them in the extracted netlist. The tracks and trunks were reordered so that no paired net has a neighbour of its pair, and the phase margin of the buffer alone at fast went from 79.38 to 79.54 deg (extracted).

## Kit PCell library collided with itself

In the first release run of the whole DAC on the four drawn blocks, two planted faults rebuilt the bias and the switch layouts at the same moment, and both builds stopped with `FileNotFoundError` for `/tmp/via_stack_code_pre.py`. The kit's PCell library writes each PCell module to a fixed name in the temporary folder while importing it and deletes it after, so two imports at once remove each other's file. signoff counted both faults as errors, not catches. `layout/kit.py` now points the temporary folder to one of its own for the import, and twelve layout scripts started together all wrote their GDS.

## No-fill boxes hid the macro's capacitance

The first macro draws the no-fill datatype (23) of Metal1 to TopMetal2 over its whole outline, so that the chip's fill keeps off the ladder. Magic reads these boxes as obstruction types on the metal planes, and its extraction then takes them as shields, so nearly all wiring capacitance of the macro vanished. In the whole DAC's netlist (`signoff extract signoff/ginra.toml ginra`, `c`) the buffer's out1 carried 2.7 fF and the bias's n2 5.5 fF, against 46.9 and 20.6 fF in the leaf extractions. With the boxes taken out of a copy of the GDS, the same extraction gives the leaf figures again inside the leaves, and the routing adds 33 to 53 fF on each leg, 66 fF on lad, 99 fF on out and 269 fF on the code line b0. The first runs on the macro looked healthy for this reason, and startup_dead fell from 0.050 to 0.045 us at tt. On the copy without the boxes it reads 0.050 us. The extracted GDS must not carry the boxes, while the LEF still needs its obstructions, and that fix belongs to the macro's layout script.

## Code-line feedthrough broke the model's lag fit

With the macro's real capacitance, the model bench stopped with "lad has not settled within 1 % of the step" (tt, both samples). The code lines couple 9.4 fF from b3 onto lad and 11.7 fF from b1 onto b3, so the first nanoseconds of each 5 ns code ramp kick lad by about 40 uV, before the bench judges the code changed at half the supply. The check of a settled hold and the lag's band search looked at those nanoseconds as part of the hold. Both now stop 10 ns before each edge. The lags then read 0.62 to 1.82 us, and model_agreement and model_settling read 0.043 LSB and 1.047 (extracted macro without the no-fill boxes, `signoff sim` of the model bench at tt).
