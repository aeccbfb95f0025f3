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

Every ratio comes from matched units. The ladder is 25 identical rhigh units (3/840 um, 2520 um² each) plus a dummy at each end, with R as one unit and 2R as two in series. Every leg, the terminating one too, is switched by the same transmission-gate cell, so every leg sees the same Ron. The bias is a weak-inversion beta multiplier whose resistor is rhigh of 1 um width, and the buffer's Miller nulling resistor is the same rhigh, so Rz tracks 1/gm2 over process and temperature.

## Results

All figures come from the schematic (no block is drawn yet), in the run `signoff run signoff/ginra.toml` of 2026-12-25 on this commit's circuit. Each is the worst over the corner's runs, and linearity and offset are the worst of 40 fixed mismatch seeds.

| row | limit | tt | slow | fast | unit |
|---|---|---|---|---|---|
| DNL, codes 8 to 255 | at most 0.5 | 0.321 | 0.327 | 0.318 | LSB |
| DNL, stretch | at most 0.25 | 0.321 | 0.327 | 0.318 | LSB |
| INL, endpoint line of codes 8 and 255 | at most 1 | 0.238 | 0.242 | 0.298 | LSB |
| offset, out minus lad at codes 8, 128, 255 | at most 10 | 2.09 | 2.27 | 2.84 | mV |
| settling, code 127 to 128 | at most 20 | 4.41 | 6.50 | 2.70 | us |
| phase margin, codes 8, 128, 255 | at least 55 | 89.0 | 91.0 | 84.6 | deg |
| start-up, 20 us supply ramp | at most 100 | 20.7 | 30.8 | 20.3 | us |
| code walk from power-up | at most 5 | 0.129 | 0.216 | 0.664 | LSB |
| settled supply plus reference current | at most 7 | 4.46 | | | uA |
| model against transistors | at most 0.25 | not built | | | LSB |

The stretch DNL row is printed and gates nothing. It misses, as the plan expected at a unit sigma of 0.10 %. The rows for DNL and INL are met on the schematic ladder only, while the specification binds them on the extracted ladder, so they are still open (see the pending list).

Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 70 C, passives bcs), all with vref at 0.5 V.

The walk at tt settles as follows (`make`, schematic).

| code | ideal (mV) | out (mV) | error (LSB) | current (uA) |
|---|---|---|---|---|
| 8 | 15.625 | 15.878 | +0.129 | 3.632 |
| 64 | 125.000 | 125.031 | +0.016 | 3.601 |
| 85 | 166.016 | 166.001 | -0.008 | 4.462 |
| 127 | 248.047 | 248.020 | -0.014 | 3.913 |
| 128 | 250.000 | 249.980 | -0.010 | 3.514 |
| 171 | 333.984 | 333.881 | -0.053 | 4.448 |
| 255 | 498.047 | 497.972 | -0.039 | 3.571 |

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
| ladder | `cells/ladder.spice` | 25 rhigh units and 2 dummies, typed out by `cells/ladder.py` |
| bitswitch | `cells/bitswitch.spice` | two inverters, a 30/0.3 um transmission gate to vref and one to vss |
| buffer | `cells/buffer.spice` | PMOS pair 7/6 um, cascoded NMOS mirror, NMOS output 15/0.26 um, Cc of 2 pF in cap_cmim, Rz in rhigh |
| bias | `cells/bias.spice` | NMOS beta multiplier with K = 4 and 530 kohm of rhigh, NMOS output sink, start-up that acts in DC |
| ginra | `cells/ginra.spice` | the top cell, nine bit switches, ladder, buffer at unity gain, bias |

The device comments cite the gm/ID tables that `make tables` writes to `build/gmid/` (sg13_lv_nmos and sg13_lv_pmos, L from 0.13 to 4 um, tt at 27 C and ss at 0 C). Long nets carry estimated wire loads as the kit's `cparasitic`. No project subcircuit uses `m=`.

## Use

Two commands do all the set-up on a fresh machine. Each installs what it needs.

```
make          # the whole DAC at tt through its code walk: prints the rows it meets and the transfer
make test     # pytest suite, then signoff run on every configuration in signoff/, then the pending list
```

`make tables` writes the gm/ID tables. `make clean` removes `build/`. The tools are ngspice, Python 3 with pytest (installed by `make test` when missing) and `signoff`, with the IHP SG13G2 kit under `PDK_ROOT`. The Makefile sets `PDK=ihp-sg13g2`.

## Sign-off

The project needs the command `signoff`, the sign-off tool installed on this machine. It judges the benches in `benches/` against the rows of `signoff/ginra.limits.toml`, an exact copy of the locked limits, which `signoff/ginra.toml` includes. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list `signoff/pending`, which CI prints. The list holds the rows not yet met and, under keys with no colon, the parts that are not built yet: the ladder's layout and its configuration, the extracted-ladder linearity, our own layout-rule script, the model and its bench, the crossings run, the datasheet and the three planted faults.

ginra has no logic. The code pins are static, and the IP has no clock, register or reset, so no OpenROAD flow, Icarus reset test or logic fault applies.

## Run time

The whole `signoff run signoff/ginra.toml` above spent 154 s in its spec check on 8 cores. The linearity bench alone, 40 mismatch samples a corner run by `signoff sim`, took 37 s at tt, 20 s at slow and 67 s at fast on 8 cores. One sample of 248 operating points takes about 7 s on one thread at tt, that is 28 ms an operating point.

## Records

- `doc/design_review.rst` holds the review of the plan, with each case's fix and the run that covers it.
- `doc/failures.md` keeps each design failure met so far, with its cause and fix.
