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

## Antenna diode stalled the transient and Magic's rc extraction

The redrawn switch first protected its code input with the kit's dantenna (w = l = 0.48 um), because a code line of about 1.5 mm that ends on gates alone fails Ant.b. The diode broke two things:

- ngspice stopped with "Timestep too small" as soon as the dantenna's reverse bias passed about 78 mV (3nkT/q), so every transient of the whole DAC stopped once a code pin ramped up from 0. A deck of the diode alone (1 kohm from a 0 to 1.2 V ramp in 10 us, `tran 20n 20u uic`, reltol=1e-4, gear) stalled at 0.653 us. It ran when either the breakdown parameters (bv, ibv, nbv) or the transit time tt were taken out of the models darea and dperim, so the fault lies in the kit's diode model. No simulator option got past it (trap, chgtol, trtol, reltol 1e-3, abstol, gmin, maxord, xmu, cshunt, rshunt).
- Magic stopped with a segmentation fault in `extract all` whenever resistance extraction was on, at 0.48 and 0.78 um squares, while the same layout without the diode extracted with `rc`. The switch's configuration had to extract capacitance alone.

The dantenna is now replaced by a 1/0.13 um nMOS held off (gate, source and bulk on vss) with its drain on code, drawn in the inverter nMOS row. The kit's antenna deck counts any contacted N+ or P+ Activ off gate poly as a protection diode, and the drain's 0.34 um² is above Ant.g's 0.16 um². The junction is the same N+ to substrate one, but the MOS model simulates it without trouble. We checked the change as follows:

| check | dantenna | off nMOS |
|---|---|---|
| switch schematic at tt, code through 1 kohm and vdd both ramped from 0 to 1.2 V in 10 us, `tran 20n 20u uic` | runs to the end | runs to the end |
| the same with vdd held at 1.2 V | stalls at 0.653 us, code at 78 mV | runs to the end, also at slow and fast |
| the same with both ramped in 20 us, `tran 20n 30u uic` | stalls at 1.305 us, code at 78 mV | runs to the end |
| kit's antenna deck (`run_drc.py --antenna_only`) with 1.5 mm of 0.2 um Metal2 on the code pin | | passes, and fails Ant.b with the nMOS's Activ removed |
| `signoff run signoff/bitswitch.toml` with `rc` | pex fails | passes |

In the kit's model the off nMOS leaks least at the minimum length. An op at fast (ff, 1.32 V, 70 C) with 1.32 V on its drain gives 1.08 nA at L = 0.13 um, 3.07 nA at 0.2 um and 7.68 nA at 0.5 um (W = 1 um). In the switch schematic code then draws 1.37 nA at fast, the rest being the inverters' gate leakage. The whole DAC's transient benches then ran to the end on this switch in the macro, at every corner of their rows (`signoff run signoff/ginra.toml`).

## One wide finger leaks more

Redrawn with one 30 um finger a device in place of six 5 um fingers at L = 0.3 um, the switch had a lower threshold in the kit's model, because a wide finger escapes the narrow-width rise of VT. On the schematic the leakage that an off gate draws from vref rose from 142 to 390 nA at fast, so the nine switches would have drawn about 3.5 uA from vref there instead of 1.3 uA. The leakage does not depend on the code and adds no DNL, but it works against a flat supply current.

A longer gate does not cut the leakage in the kit's model. From 0.3 to 0.8 um the leakage at fast keeps rising, to 587 nA, and it falls only as L goes below 0.3 um towards 0.13 um. The sweep below is the switch's bench on the schematic with all four devices at W = 30 um, ng = 1 (`signoff sim --schematic`, one configuration a length).

| L (um) | Ron vref, tt (ohm) | Ron vref, slow (ohm) | Ron vref, fast (ohm) | leakage from vref, tt (nA) | leakage from vref, fast (nA) |
|---|---|---|---|---|---|
| 0.13 | 70.8 | 297.7 | 39.0 | 1.74 | 55.0 |
| 0.15 | 67.0 | 229.5 | 41.4 | 2.82 | 87.0 |
| 0.16 | 65.9 | 207.7 | 41.5 | 3.51 | 106.6 |
| 0.17 | 65.3 | 191.8 | 42.6 | 4.29 | 127.6 |
| 0.18 | 65.0 | 179.9 | 44.6 | 5.12 | 149.6 |
| 0.20 | 65.4 | 164.4 | 46.6 | 6.93 | 194.7 |
| 0.25 | 70.4 | 150.1 | 53.4 | 11.67 | 302.0 |
| 0.30 | 76.3 | 149.4 | 61.2 | 16.13 | 390.1 |
| 0.40 | 91.2 | 161.1 | 75.8 | 23.14 | 505.4 |
| 0.50 | 107.3 | 178.7 | 91.3 | 27.76 | 562.6 |

The leakage is the larger of code low and code high, which differ by about 1 %. The switch now uses L = 0.17 um, the longest length on the 10 nm grid whose leakage at fast stays below the six fingers' 142 nA. Its Ron at slow (192 ohm) is also below the six fingers' 222 ohm, at the cost of 42 ohm against the 0.3 um finger.

## Macro LEF smaller than its layout and open over the ladder

Magic gave the first LEF of the macro a size of 183.86 by 1578.79 um, taken from the shapes that it knows, while the GDS outline reached 184.2 by 1578.96 um with the tie ring's pSD. With `lef write -hide` it also obstructed each layer only over the box of that layer's own shapes, which left most of TopMetal1, TopMetal2 and Metal5 open over the ladder, and it made each code pin the whole 1.5 mm Metal4 column. The macro now draws the kit's boundary layer (189/4), and `-pinonly` keeps each pin to its pin shape on the bottom edge. The obstructions come from the no-fill layers, as described in the next section.

## No-fill over the whole macro hid its wiring capacitance

The macro first drew the no-fill layers of Metal1 to TopMetal2 (datatype 23) over its whole outline, so that the LEF would obstruct every routing layer. Magic reads those boxes as its obstruction types on each metal plane, and an obstruction shields the metal above it from the substrate without adding a capacitance of its own. The macro's `c` extraction therefore lost most of its wiring capacitance. We compared the total capacitance of each net in signoff's extracted netlist (`signoff run --only pex`, `c`) for three drawings of the same macro, and with each leaf's own configuration:

| net | leaf alone | no-fill over the outline | no-fill over the ladder | no no-fill | unit |
|---|---|---|---|---|---|
| buffer out1 | 46.7 | 2.7 | 46.9 | 46.9 | fF |
| bias n1 | 34.5 | 20.0 | 34.5 | 34.5 | fF |
| bias n2 | 20.6 | 5.5 | 20.6 | 20.6 | fF |
| bias rb | 7.7 | 0.7 | 7.7 | 7.7 | fF |
| lad | | 12.0 | 50.3 | 67.9 | fF |
| leg0 to leg7 | | 4.3 to 9.1 | 33.6 to 51.3 | 39.7 to 72.9 | fF |
| term | | 4.2 | 33.6 | 37.1 | fF |
| ladder nodes n0 to n6 | | 2.2 to 2.6 | 2.2 to 2.6 | 8.5 to 20.7 | fF |

The outline column was taken before the lad shield below was drawn, which adds 12 fF to vss on lad alone. The other columns are of the signed-off drawing.

The no-fill layers now cover the ladder's outline alone, where the chip's fill would break the units' matching, and the buffer's and bias's inner nets carry the capacitance of their own extractions again. Under the boxes Magic still drops the ladder's own wiring capacitance, 3.5 to 21.6 fF on a leg or term and 6.3 to 18.2 fF on a ladder node. The kit's rhigh model puts 0.63 pF of each unit at its two ends (0.31 pF at each), so the dropped part is at most 7 % of the single unit end on a leg and at most 3 % of the two or more unit ends on a ladder node. It does not change the DC transfer. A unit of about 385 kohm with about 1 pF at a node gives a ladder time constant near 0.4 us (an estimate, not a run), small against the settling of several microseconds, so the dropped part is left as it is.

A no-fill frame 0.3 um wide runs on every metal outside the tie ring, because `lef write -hide` obstructs each layer only over the box of its own shapes. With the frame, each routing layer's obstruction reaches the whole outline, except the access gaps that Magic leaves beside the pins within 4 um of the bottom edge. `make lef` checks that with `python3 -m ginra.wiring lef`, which fails when any part of a routing layer above the pins' 5 um band is left open.

## Code tracks coupled into lad

The bottom row's code tracks run on Metal3 beside the lad track toward their columns, and the nearest one (b3) ran 0.6 um from lad over about 140 um. The extraction gave 9.55 fF from b3 to lad, so a code edge kicked lad before the switches acted. The code tracks now start 1 um further up, and a vss line on Metal3 runs between them and lad, from the vss rail to past the end of the lad track. The b3 to lad capacitance fell to 0.018 fF, and lad gained 12 fF to vss. The 10.5 fF from lad to fb lies between the buffer's inp and inn trunks inside the buffer cell (10.49 fF in the buffer's own extraction). Both inputs follow each other in the closed loop, so it was left as it is.

## No-fill on Activ and GatPoly broke the macro's LVS

Drawing the no-fill layers of Activ and GatPoly over the outline as well made Magic read them as its obstruction types on those planes, and LVS then found no rhigh and three times the MOS devices of the schematic. Only the metal no-fill layers are drawn.

## Rail via stacks on the redrawn switch

The redrawn bit switch has Metal1 rails 1.14 um high, under the 1.26 um that a TopVia1 cut needs with its TopMetal1 enclosure, so the macro script stopped with no room for TopVia1 in the first rail stack. The pads above Metal1 in each rail's stack now grow to 2.4 um high. The three rails' stacks stand in their own columns, so the taller pads meet nothing.

## Resistance extraction and the code walk of the macro stopped on the antenna diodes

While the switch carried the kit's dantenna on its code input, signoff's `rc` extraction of the macro stopped with signal 11 in Magic's `extresist all`, and the code walk stopped at 0.6526 us with "Timestep too small" where the ramp on b3 reached 78.3 mV. The macro was extracted with capacitance alone (`c`) in that time, and the row macro_function_tt gave no value. With the switch protected by the off nMOS (see above), the macro extracts with `rc` again (89 s in `signoff run signoff/macro.toml --release`), and the walk on that netlist gives 0.0998 LSB at tt, the figure of the macro before the switch was redrawn. `tests/test_layout_ginra.py` still computes the drawn resistance of the vref and vss rails and of every leg route from the GDS and holds them to their budgets.

## Code-line feedthrough broke the model's lag fit

With the macro's real capacitance, the model bench stopped with "lad has not settled within 1 % of the step" (tt, both samples). The code lines coupled 9.4 fF from b3 onto lad and 11.7 fF from b1 onto b3 in the first drawing, so the first nanoseconds of each 5 ns code ramp kick lad by about 40 uV, before the bench judges the code changed at half the supply. The check of a settled hold and the lag's band search looked at those nanoseconds as part of the hold. Both now stop 10 ns before each edge. The lags then read 0.62 to 1.82 us, and model_agreement and model_settling read 0.043 LSB and 1.047 (extracted macro without the no-fill boxes, `signoff sim` of the model bench at tt). The lad shield (above) has since taken the b3 coupling down to 0.018 fF. The guard stays, and the model bench was not run without it on the shielded drawing.

## Fewer switch fingers barely shortened the linearity run

The plan expected one-finger switch gates to cut the whole DAC's runs by up to half, since the nine switches held 252 of the 370 extracted transistors. With one finger they hold 72 of 190, and the linearity run of two samples at tt (`signoff sim signoff/ginra.toml linearity --corner tt --samples 2 -j 1`, on the four extracted leaves) went from 41.7 to 37.3 s, about 11 %. The 248 operating points of the DC sweep are not bound by the switches' device count. The CI time is kept inside its budget by running the configurations side by side instead (see the README's run time).

## Macro LEF unfit for a chip flow

The landed macro's LEF gave no pin a DIRECTION or USE, so OpenROAD read vdd and vss as signal nets, and the vdd pin was 2.0 um wide, TopMetal2's minimum, with the three supply pins at the minimum space of 2.0 um. The review's trial stopped on `DRT-0073 No access point` for vdd. In our own top cell (`layout/lef_route.tcl`) the same LEF did not reach DRT-0073, but it gave `DRT-0419` on the 2.0 um tall vref pin at a 20 um margin and FastRoute congestion at 20.8 um. The supply and reference pins are now 3.5 um wide and 3.0 um tall at 2.5 um spacing, every pin gets its class and use as a Magic port property before `lef write`, and `make lef` fails unless OpenROAD reads vdd and vss as power and ground from their USE and routes every signal pin cleanly.

## FastRoute stopped on the vref pin at some placements

With the vref pin on TopMetal2 alone, the global router put it in the cell row above the macro's edge, where the obstructions leave no capacity, and stopped with GRT-0116 at 3 of 10 vertical offsets of the macro (margins 20.0 to 27.2 um in steps of 0.8 um, 3.5 um tall pins). The pin can only be reached by a TopMetal2 stub against that layer's direction. Each supply and reference pin now has a TopMetal1 shape with a TopVia2 under its TopMetal2 shape, so the router comes in on TopMetal1's vertical tracks, and all 10 offsets routed with no congestion and no violation.

## Magic gave one pin's properties to another

`goto NAME` to a label that did not exist printed a message and left the previous pin selected, so the following `port class` and `port use` went to that pin (out came out as INPUT SIGNAL in a trial). With a TopMetal1 and a TopMetal2 label on one pin, `port class` after `goto` then refused to act, because two labels stood under the box. The script from `python3 -m ginra.wiring magic` now sets a box and calls `port NAME class` and `port NAME use` by name, exits with status 1 when `port NAME name` does not return the name, and `python3 -m ginra.wiring lef` checks every pin's DIRECTION and USE and the SYMMETRY in the written LEF.

## Two TopVia2 cuts overlapped on the vss pin

The vss pin's new TopMetal1 to TopMetal2 stack and the tie ring's stack to the vss rail each put a TopVia2 cut at the same place with a small offset, and the kit's deck reported TV2.a on the merged cut. The ring's stack now ends on TopMetal1 and the pin's stack provides the TopVia2.

## Off-gate leakage against a flat current

At L = 0.17 um each switch leaked 128 nA from vref at fast through its off gates, about 1.15 uA for the nine switches, and the whole DAC could not reach a flat current over the corners. The four transmission-gate devices now use L = 0.13 um, the end of the length sweep above. On the cell extracted with `rc` (`signoff sim signoff/bitswitch.toml switch --corner tt,slow,fast`) the vref-side Ron is 72.2, 298.9 and 40.4 ohm at tt, slow and fast, against switch_ron's 380 ohm at slow, and the leakage from vref with pd and code low is 55.0 nA at fast.

## Via on the pd protection's drain strip

The first drawing of the pd input dropped a Via1 straight onto the drain strip of the pd protection nMOS. The strip's Metal1 is too narrow for the Via1 endcap enclosure, so KLayout's DRC flagged V1.c1. A 0.3 um Metal1 pad now sits under that via.

## Thinned drain plate cut loose in the layout test

The layout test removes all but one strap's Via1 cuts from a drain plate to show that the wiring figure follows the worse device. At L = 0.13 um the codeb column's via on the left stands at 4.73 um, within 10 nm of the lower plate's cuts at 4.74 um, so the test took it for the plate's first cut and removed every plate cut, and the wiring figure found no drain on the leg. The test now counts only the cuts over the plate's row of contacts.

## RB on rppd sized from the wrong resistance

The plan sized the rppd RB for 531 kohm, about 2040 squares. That figure is the rhigh RB worked out by hand with a width of w - 0.04 um, but the kit's rhigh model takes a further -0.04 um (its xw) inside the R3 model, so the four 1/93.75 um rhigh segments simulate at 555.0 kohm at tt and 27 C (an operating point of the resistor alone). An RB of 531 kohm would have raised the core current and every buffer current by 4.5 %. The rppd model likewise widens the body twice, by 6 nm each time, so RB is eight 0.5/136.3 um rppd segments, 2132 squares and 554.8 kohm at tt, and Rz is twenty 0.5/32.17 um segments.

## rppd segments at 1 um pitch failed DRC

The first rppd RB stood at a 1 um pitch. Each segment's pSD, EXTBlock and SalBlock then stood 0.1 to 0.14 um from its neighbour's, under pSD.b and EXTB.b (0.31 um) and Sal.b (0.42 um). At a 0.8 um pitch the three layers of neighbouring segments overlap and merge, the poly bodies keep 0.3 um between them, and the bias and buffer pass DRC.

## Power-down clamp on n1 moved the running currents at fast

The first n1 clamp was a thin-oxide 0.5/1 um nMOS. Off with 0.22 V across it at fast (ff, 1.32 V, 70 C), it leaked 2.3 to 2.9 nA, about 2 % of MN1's current, and MN3 mirrors MN1, so the buffer's output stage lost 2.1 % and the whole DAC's current 1.1 % at code 85 against the same circuit without clamps. A thin-oxide device's leakage there hardly depends on L (1.5 nA at 0.5/4 um) and two in series halve it only. The clamp is now the kit's thick-oxide sg13_hv_nmos, 0.5/1 um, which leaks 0.25 pA at fast. With it and the thin-oxide clamps on n2, s and ibias, the current at fast differs from the clampless circuit by 4 nA (7.234 against 7.238 uA) and at tt by 1 nA. The out clamp (0.5/2 um thin oxide) leaks 2.3 nA at fast at the code 255 level, which only moves part of the output stage's 2.95 uA from XM6 to the clamp, so it adds no supply current.

## Slew at slow below 75 mV/us

The plan expected a slew of about 79 mV/us at slow, but the tail's 128 nA into Cc, which is 2.20 pF at the wcs corner of cap_cmim, gave 57.9 mV/us on the landed buffer. With rppd the tail carries 154 nA at slow, still only 69.7 mV/us. Cc then became a 34 um cmim (1.74 pF at tt, 1.91 pF at slow), so the slew at slow was 80.4 mV/us. It is 28 um since the wake-up entry below. The figures come from an operating point of the bias and buffer schematics with an ammeter in the tail sources, and an AC run on the capacitor alone. The phase margin at fast fell from 82.9 to 78.4 deg on the schematic DAC and the settling at slow went from 9.91 to 9.11 us.

## Current over the corners

The bias core's current rose by 1.68 from tt to fast on rhigh, and every buffer current with it. With RB and Rz on rppd and the output stage cut from 34 to 26 units (XM6 from 12 to 9.18 um, so its current density stays), the current at fast fell from 9.60 to 7.24 uA and at tt from 4.59 to 4.00 uA. The split by branch comes from a deck of the whole DAC's schematic at code 85 with an ammeter on each branch's supply (a transient from power-up, the mean over 50 to 60 us). The before column is the landed schematic (67b7782), the after column this one with today's switch.

| branch (uA) | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| output stage | 2.526 | 1.932 | 1.472 | 1.358 | 4.995 | 2.953 |
| buffer diode, tail and regulators | 0.514 | 0.514 | 0.299 | 0.361 | 1.016 | 0.786 |
| bias core | 0.193 | 0.193 | 0.122 | 0.149 | 0.361 | 0.275 |
| start-up leak | 0.029 | 0.029 | 0.019 | 0.019 | 0.038 | 0.038 |
| ladder | 1.277 | 1.277 | 0.961 | 0.961 | 1.881 | 1.881 |
| off-gate leakage from vref | 0.038 | 0.038 | 0.001 | 0.001 | 1.143 | 1.143 |
| switch inverters from vdd | 0.013 | 0.013 | 0.001 | 0.001 | 0.157 | 0.157 |
| total | 4.589 | 3.995 | 2.875 | 2.850 | 9.591 | 7.234 |

The row's own bench (`current`, schematic, no KLU) reads 4.590, 2.875 and 9.597 uA before and 3.996, 2.850 and 7.240 uA after. At fast the row still misses 7 uA with today's switch. A switch at L = 0.13 um saves about 0.66 uA of the off-gate leakage, which would bring it to about 6.6 uA.

The same deck on the final schematic (switch at L = 0.13 um with its pass gate, 26 output units, 28 um Cc, the ibias kick) splits as follows at code 85.

| branch (uA) | tt | slow | fast |
|---|---|---|---|
| output stage | 1.934 | 1.359 | 3.003 |
| buffer diode, tail and regulators | 0.514 | 0.361 | 0.799 |
| bias core | 0.193 | 0.149 | 0.275 |
| start-up leak | 0.029 | 0.019 | 0.038 |
| ladder | 1.277 | 0.961 | 1.881 |
| off-gate leakage from vref | 0.016 | 0.000 | 0.492 |
| switch logic from vdd | 0.008 | 0.001 | 0.127 |
| total | 3.971 | 2.849 | 6.616 |

## Wake-up at slow over 20 us

With the bias and buffer above and the L = 0.13 um switch, the whole DAC's schematic woke in 20.11 us at slow (14.0 us at tt, 8.8 us at fast), over the 20 us of the row wakeup. A probe of the slow run showed where the time went. The core comes alive 1.5 us after pd falls and ibias reaches its level 1 us later. The output then rises at 62 mV/us, which is the output stage's 1.36 uA into 20 pF and Cc, not the tail's slew. During that rise the first stage holds out1 near 75 mV and the regulator pulls cascode4 to vdd, and once out passes its level out1 has to climb back to XM6's VGS of 0.33 V at I_tail/Cc. The output keeps rising meanwhile and overshoots by 137 mV, and the last 6 us of the figure are its decay.

Each variant below is the whole DAC's schematic at slow (`signoff sim` without KLU, wakeup and stability benches).

| variant | wake-up at slow | phase margin at fast |
|---|---|---|
| 34 um Cc, 26 output units (the first cut) | 20.11 us | 78.4 deg |
| start-up leak cut by a small series pMOS in place of XMS1a's gate | 20.12 us | |
| 28 output units | 19.42 us | 79.8 deg |
| four tail units | 19.08 us | 76.2 deg |
| 30 um Cc, Rz as it was | 18.25 us | 69.3 deg |
| 32 um Cc, Rz scaled with (1 + CL/Cc) | 19.55 us | 76.6 deg |
| 30 um Cc, Rz scaled | 18.96 us | 74.1 deg |
| 28 um Cc, Rz scaled | 18.39 us | 71.3 deg |

A smaller s clamp (0.15/0.13 um) left the bias dead after the supply ramp at slow and was dropped. The buffer now takes the 28 um Cc with Rz in 28 segments, which keeps every pin and the outline. The tail stays at three units, because a fourth would change the current-source array and add 0.11 uA at fast.

The macro extracted with capacitance then woke in 19.55 us at slow, 1.2 us slower than its schematic, which left 2 % of margin. The bias's start-up now also pulls ibias down through MS4 (0.5/2 um, gate on s) while s is high, beside the sink, so the buffer's sources come on with the core instead of 1 us after it. On the schematic that gave 17.74 us at slow, and on the macro 18.72 us (`signoff sim signoff/ginra.toml wakeup --corner slow`). MS4 leaks a few nA into ibias at fast with s near vss, which the buffer's mirrors turn into 64 nA more current there (6.652 against 6.588 uA on the macro). A 0.5/6 um MS4 leaked half as much but gave back the gain (18.32 us on the schematic), so it stays at 2 um.

## Linearity sweep slowed by the pd NAND

The bit switch first formed code and not pd with a NAND of code and pdb. Its two series nMOS made every point of the whole DAC's linearity DC sweep fail Newton and fall back to dynamic gmin stepping, and the sweep on the extracted macro at tt took 155 s against about 17 s before. On the whole DAC's schematic, codes 100 to 140 at tt, the NAND stepped gmin at 41 of 41 points (22.7 s), a NOR of the inverted code and pd at 11 of 41 (7.7 s) and the inverter-only switch at 4 of 41 (3.2 s).

The code now reaches codeg through a CMOS pass gate (nMOS on pdb, pMOS on pd), an nMOS on pd holds codeg at vss in power-down, and codeg drives the two inverters as before. No device is stacked, so the sweep converges as with the inverter-only switch, at 4 of 41 points on the schematic. On the rebuilt macro the linearity bench (`signoff sim signoff/ginra.toml linearity --corner tt --samples 0 -j 1`) stepped gmin at 31 of 248 points and ran in 27 s, about 5 s of it the macro's extraction. The switch times and power-down currents on the schematic are below, with a 100 fF leg and 1 kohm in the code and pd lines.

| figure | tt | slow | fast |
|---|---|---|---|
| code to leg, rising | 0.48 ns | 0.78 ns | 0.33 ns |
| code to leg, falling | 0.27 ns | 0.39 ns | 0.20 ns |
| pd rising to leg at vss | 0.27 ns | 0.39 ns | 0.20 ns |
| pd falling to leg at vref | 0.51 ns | 0.82 ns | 0.36 ns |
| vdd current in power-down, code high | 1.44 nA | 0.14 nA | 21.8 nA |
| vref current in power-down, code high | 1.74 nA | 0.02 nA | 55.0 nA |
| code pin current in power-down, code high | 0.10 nA | 0.001 nA | 4.71 nA |

The code pin now sees an off pass gate in power-down, so at fast it draws 4.71 nA against 1.08 nA with the NAND.
