# Crossings

The sign-off corners put slow process with low supply and cold, and fast process with high supply and hot. These notes record the whole DAC at the crossings of process, supply, temperature and passives that the specification's ranges (1.08 to 1.32 V, 0 to 70 C) also allow. They were made by

```
make crossings JOBS=8   # signoff run benches/crossings.toml -j 8 --out build/crossings
```

on the circuit of this commit, outside CI. Every bench ran once a crossing, on the nominal circuit with no mismatch sample. The whole DAC is the macro extracted as one cell with capacitance alone (`parasitics = "c"`), as in the whole DAC's configuration, and the switch bench holds the drawn bit switch alone, extracted the same way. The run took 1 min 45 s on 8 cores and ended in SIGNOFF PASS, with every row met at every crossing.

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
| DNL (LSB) | at most 0.5 | 0.014 | 0.028 | 0.024 | 0.017 | 0.017 | 0.024 | 0.025 | 0.019 |
| INL (LSB) | at most 1 | 0.068 | 0.082 | 0.097 | 0.066 | 0.097 | 0.064 | 0.133 | 0.053 |
| offset (mV) | at most 10 | 0.250 | 0.207 | 0.308 | 0.195 | 0.277 | 0.130 | 0.389 | 0.112 |
| settling (us) | at most 20 | 10.40 | 4.41 | 5.81 | 7.88 | 8.89 | 5.45 | 7.29 | 7.28 |
| phase margin (deg) | at least 55 | 89.6 | 75.9 | 82.2 | 87.0 | 88.4 | 85.0 | 88.0 | 86.9 |
| start-up (us) | at most 100 | 32.1 | 20.4 | 25.3 | 21.5 | 22.1 | 20.7 | 21.3 | 21.2 |
| start-up from the held dead state (us) | own bound, at most 5 | 0.046 | 0.056 | 0.040 | 0.068 | 0.067 | 0.039 | 0.050 | 0.049 |
| code walk (LSB) | at most 5, own bound 0.25 | 0.129 | 0.210 | 0.157 | 0.170 | 0.143 | 0.075 | 0.205 | 0.060 |
| loop gain at codes 128 and 255 (dB) | own bound, at least 60 | 78.0 | 75.0 | 79.5 | 74.4 | 77.5 | 80.1 | 78.5 | 79.5 |

The DNL, INL and offset here are those of one nominal circuit. The specification's figures over the 40 mismatch samples are in the README. Against the record on the four extracted leaf blocks with estimated routing, every figure moved by less than 10 %, and the code walk at fast_hot_low fell from 0.219 to 0.210 LSB.

## Bit switch

The switch bench holds one bit switch alone (30/0.17 um gates of one finger, extracted with capacitance alone), with vref stiff at 0.5 V. Each on-resistance is the leg voltage with 1 uA pushed into the leg (about the ladder's leg current) minus the leg voltage with no leg current, over 1 uA, so the off gate's leakage does not pull it low. The leakage is the current drawn from vref with no leg current.

| crossing | Ron to vss (ohm) | Ron to vref (ohm) | leakage, code low (nA) | leakage, code high (nA) |
|---|---|---|---|---|
| slow_cold | 24.0 | 191.8 | 0.073 | 0.070 |
| fast_hot_low | 27.4 | 89.7 | 127.7 | 127.5 |
| ss_passives_bcs | 24.0 | 191.8 | 0.073 | 0.070 |
| ff_passives_wcs | 23.2 | 43.1 | 127.6 | 126.5 |
| slow_hot | 29.2 | 165.8 | 4.04 | 3.98 |
| fast_cold | 19.1 | 37.5 | 6.33 | 5.60 |
| sf | 22.2 | 72.8 | 1.36 | 1.35 |
| fs | 22.0 | 59.4 | 9.94 | 9.75 |

The worst on-resistance is the vref-side gate at slow, 191.8 ohm, which is 0.050 % of the 380 kohm unit and 0.025 % of a 2R leg. The extracted switch with wire resistance adds about 1.2 ohm to it (`signoff/bitswitch.toml`). Because every leg and the terminating leg use the same cell, a common Ron scales the whole ladder and leaves DNL alone. Only the difference between the vss and vref sides (168 ohm at slow) acts on the bit weights, about 0.022 % of a leg, far below the unit's 0.064 % mismatch.

The worst off-leakage of a leg is 127.7 nA at ff and 70 C, through the gate that is off. It does not flow through the 380 kohm units. It runs between vref and vss through the off gate and the on gate of the same leg, so it moves the leg node by the leakage times the on gate's resistance, 127.7 nA times 27.4 ohm or 3.5 uV at fast_hot_low, 0.002 LSB. The nine legs together draw up to 1.15 uA of leakage from vref, which drops 0.12 mV across the 100 ohm reference source and acts as a common gain error.

## Before the buffer repair

The same command on the first buffer (self-biased cascodes), on the schematic ladder, ended in SIGNOFF FAIL. Two of the buffer's own bounds were missed:

| row | slow_cold | fast_hot_low | ss_passives_bcs | ff_passives_wcs | slow_hot | fast_cold | sf | fs |
|---|---|---|---|---|---|---|---|---|
| code walk (LSB) | 0.216 | 0.652 | 0.239 | 0.626 | 0.228 | 0.084 | 0.256 | 0.082 |
| loop gain (dB) | 73.1 | 55.3 | 72.6 | 55.0 | 70.4 | 74.7 | 72.2 | 73.1 |

The regulated cascodes and the narrower input pair mended both, as the design failures record. The two bounds are now rows of our own in the whole DAC's configuration at tt, slow and fast, and in this record at every crossing.
