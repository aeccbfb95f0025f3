# Crossings

The sign-off corners put slow process with low supply and cold, and fast process with high supply and hot. These notes record the whole DAC at the crossings of process, supply, temperature and passives that the specification's ranges (1.08 to 1.32 V, 0 to 70 C) also allow. They were made by

```
make crossings JOBS=8   # signoff run benches/crossings.toml -j 8 --out build/crossings
```

on the circuit of this commit, outside CI. Every bench ran once a crossing, on the nominal circuit with no mismatch sample. The ladder is the netlist extracted from its drawn array (`parasitics = "rc"`), and the bit switches, buffer and bias are simulated from their schematics. The ladder unit is 4.7/1329 um. The run took 1 min 41 s on 8 cores and ended in SIGNOFF PASS, with every row met at every crossing.

| crossing | process | vdd (V) | temp (C) | res, cap |
|---|---|---|---|---|
| slow_cold | ss | 1.08 | 0 | wcs |
| fast_hot_low | ff | 1.08 | 70 | bcs |
| ss_passives_bcs | ss | 1.08 | 0 | bcs |
| ff_passives_wcs | ff | 1.32 | 70 | wcs |
| slow_hot | ss | 1.08 | 70 | wcs |
| fast_cold | ff | 1.32 | 0 | bcs |
| sf | sf | 1.2 | 27 | typical |
| fs | fs | 1.2 | 27 | typical |

Note that slow_cold has the same supply, temperature and passives as the sign-off corner slow. It is kept so that the record has the slow and cold case of the specification's list beside the others. slow_hot, fast_cold, sf and fs go beyond that list. sf and fs bear on the transmission gates, whose nMOS and pMOS then differ.

## Results

| row | limit | slow_cold | fast_hot_low | ss_passives_bcs | ff_passives_wcs | slow_hot | fast_cold | sf | fs |
|---|---|---|---|---|---|---|---|---|---|
| DNL (LSB) | at most 0.5 | 0.014 | 0.027 | 0.023 | 0.016 | 0.017 | 0.023 | 0.023 | 0.018 |
| INL (LSB) | at most 1 | 0.070 | 0.083 | 0.102 | 0.070 | 0.098 | 0.066 | 0.128 | 0.056 |
| offset (mV) | at most 10 | 0.268 | 0.205 | 0.330 | 0.208 | 0.294 | 0.133 | 0.394 | 0.119 |
| settling (us) | at most 20 | 10.49 | 4.51 | 5.89 | 7.97 | 8.97 | 5.51 | 7.35 | 7.35 |
| phase margin (deg) | at least 55 | 90.8 | 77.5 | 83.7 | 88.6 | 89.7 | 86.4 | 89.3 | 88.2 |
| start-up (us) | at most 100 | 32.9 | 20.4 | 26.1 | 21.5 | 22.3 | 20.7 | 21.3 | 21.2 |
| start-up from the held dead state (us) | own bound, at most 5 | 0.042 | 0.052 | 0.036 | 0.063 | 0.062 | 0.036 | 0.046 | 0.046 |
| code walk (LSB) | at most 5, own bound 0.25 | 0.139 | 0.218 | 0.169 | 0.185 | 0.152 | 0.078 | 0.209 | 0.064 |
| loop gain at codes 128 and 255 (dB) | own bound, at least 60 | 77.9 | 74.7 | 79.4 | 73.5 | 77.3 | 79.9 | 78.4 | 79.4 |

The DNL, INL and offset here are those of one nominal circuit. The specification's figures over the 40 mismatch samples are in the README.

## Bit switch

The switch bench holds one bit switch alone, with vref stiff at 0.5 V. The on-resistance is taken with 1 uA pushed into the leg (about the ladder's leg current) and the leakage with no leg current, as the current drawn from vref.

| crossing | Ron to vss (ohm) | Ron to vref (ohm) | leakage, code low (nA) | leakage, code high (nA) |
|---|---|---|---|---|
| slow_cold | 37.6 | 221.5 | 0.128 | 0.117 |
| fast_hot_low | 51.3 | 103.2 | 144.6 | 144.3 |
| ss_passives_bcs | 37.6 | 221.5 | 0.128 | 0.117 |
| ff_passives_wcs | 43.9 | 57.1 | 144.6 | 142.0 |
| slow_hot | 49.4 | 212.9 | 6.72 | 6.66 |
| fast_cold | 29.8 | 53.4 | 6.43 | 4.84 |
| sf | 36.1 | 100.0 | 1.90 | 1.85 |
| fs | 35.5 | 84.1 | 11.1 | 10.7 |

The worst on-resistance is the vref-side gate at slow, 221.5 ohm, which is 0.058 % of the 380 kohm unit and 0.029 % of a 2R leg. Because every leg and the terminating leg use the same cell, a common Ron scales the whole ladder and leaves DNL alone. Only the difference between the vss and vref sides (184 ohm at slow) acts on the bit weights, about 0.024 % of a leg, far below the unit's 0.064 % mismatch.

The worst off-leakage of a leg is 144.6 nA at ff and 70 C, through the gate that is off. It does not flow through the 380 kohm units. It runs between vref and vss through the off gate and the on gate of the same leg, so it moves the leg node by the leakage times the on gate's resistance, 144.6 nA times 51.3 ohm or 7.4 uV at fast_hot_low, 0.004 LSB. The nine legs together draw up to 1.3 uA of leakage from vref, which drops 0.13 mV across the 100 ohm reference source and acts as a common gain error.

## Before the buffer repair

The same command on the first buffer (self-biased cascodes), on the schematic ladder, ended in SIGNOFF FAIL. Two of the buffer's own bounds were missed:

| row | slow_cold | fast_hot_low | ss_passives_bcs | ff_passives_wcs | slow_hot | fast_cold | sf | fs |
|---|---|---|---|---|---|---|---|---|
| code walk (LSB) | 0.216 | 0.652 | 0.239 | 0.626 | 0.228 | 0.084 | 0.256 | 0.082 |
| loop gain (dB) | 73.1 | 55.3 | 72.6 | 55.0 | 70.4 | 74.7 | 72.2 | 73.1 |

The regulated cascodes and the narrower input pair mended both, as the design failures record. The two bounds are now rows of our own in the whole DAC's configuration at tt, slow and fast, and in this record at every crossing.
