# Design failures

Each entry is a failure met while building ginra, with its cause and the fix.

## gm/ID sweep wrote no table

The first sweep deck computed the drain current as `let id = -1i(vd)`, which ngspice parses as an imaginary constant, so the vector was never made and wrdata wrote nothing. The product is now written `-1*i(vd)`, and the script fails when the data file is missing rather than writing an empty table.

## Buffer loop gain at code 8

The first buffer had a 5/0.26 um output device. At code 8 it runs in triode with 15.6 mV across it and needs about 60 mV more VGS than in saturation, which lifted the first stage's drain to 0.357 V. With the tail at 0.485 V the input pair was left 0.128 V of VSD, and the loop gain at code 8 fell to 26 dB (0.33 LSB of error) at tt. Widening the output device to 15/0.26 um lowers its VGS and gives 38.7 dB there (0.13 LSB). The error falls smoothly over the next codes, so it adds little to DNL.

## Buffer cascodes starved at fast

Widening the output device further (30/0.26 um) gave 42.9 dB at code 8 but left the first stage's drain at 0.15 V at fast (ff, 1.32 V, 70 C), only 10 mV above the source of the mirror cascode. The cascode fell into triode, the loop gain at codes 128 and 255 dropped to 48 dB and the output sat 1.4 LSB below lad. The cause is that the output device is in weak inversion, so its VGS falls with temperature much faster than the mirror's gate voltage. We settled on 15/0.26 um with 8/2 um cascodes, which gives 55 dB at fast and 73 dB at tt and slow. The stability bench still reads an output error of up to 0.7 LSB at fast, so the mirror and output stage must be reworked so that their levels track before the fast corner can close.

## False operating points in the linearity sweep

At reltol=1e-4 one mismatch sample (seed 28) gave code 96 1.5 mV low at lad, with the legs switched correctly, so one point of the DC sweep had stopped at a false solution and the DNL read 0.79 LSB. Tightening reltol to 1e-5 alone then left another sample (seed 25) without an operating point, because the rhigh model made the ladder's matrix singular on a wild Newton step. The linearity deck now sets reltol=1e-5 and rshunt=1e14, which cures both at no cost in time, and 40 samples at tt give a worst DNL of 0.32 LSB.

## Supply current over budget

The first bias resistor (325 um, 460 kohm) gave 115 nA in the core and a little more at the output sink, whose drain sits 0.7 V above the diode's. The settled current at code 85 was 4.92 uA against the 4.5 uA budget. The resistor is now 375 um (530 kohm), which brings the core to 100 nA and the current to 4.46 uA.

## No min() in ngspice control

The stability deck took the worst margin with min(), which ngspice control does not have, so the run stopped with an error and no figure. The worst of the three margins is now taken with vecmin() over a composed vector.

## Start-up fault that the start-up row cannot see

The first start-up fault tied the gate of the start-up pull-down (XMS3) to vss. The core still left its zero-current state, because the leakage of the mirror and the pair at VGS = 0 is enough to set the beta multiplier's loop gain above one. Held in the dead state by an initial condition, the core started by itself after 6.8 us at tt, 84 us at slow and 0.53 us at fast, and from the supply ramp the start-up row read the clean figures (20.7, 30.8 and 20.3 us). No row can catch this slip, so it stays in the fault list as a listed miss. The slip that the row does catch is the sense device's gate (XMS2) tied to vss, which leaves the start-up device on for good and pulls the mirror gate down, so the bias never reaches its level at any corner. The design was not changed to make the first slip visible.
