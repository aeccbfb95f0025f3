# Crossings

The sign-off corners put slow process with low supply and cold, and fast process with high supply and hot. These notes record the whole DAC at the crossings of process, supply, temperature and passives that the specification's ranges (1.08 to 1.32 V, 0 to 70 C) also allow. They were made by

```
make crossings JOBS=8   # signoff run benches/crossings.toml -j 8 --out build/crossings
```

on the circuit of this commit, outside CI. Every bench ran once a crossing, on the nominal circuit with no mismatch sample. The whole DAC is the macro extracted as one cell with capacitance alone (`parasitics = "c"`), as in the whole DAC's configuration, and the switch bench holds the drawn bit switch alone, extracted the same way. The run took 3 min 46 s on 8 cores and ended in SIGNOFF PASS, with every row met at every crossing.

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
| DNL (LSB) | at most 0.5 | 0.014 | 0.028 | 0.024 | 0.017 | 0.018 | 0.024 | 0.030 | 0.019 |
| INL (LSB) | at most 1 | 0.084 | 0.084 | 0.109 | 0.069 | 0.109 | 0.064 | 0.152 | 0.054 |
| offset (mV) | at most 10 | 0.296 | 0.186 | 0.323 | 0.184 | 0.315 | 0.142 | 0.448 | 0.124 |
| settling (us) | at most 20 | 7.96 | 3.73 | 4.82 | 6.63 | 7.11 | 4.72 | 6.02 | 5.99 |
| phase margin (deg) | at least 55 | 80.8 | 66.4 | 72.3 | 77.2 | 80.3 | 74.6 | 78.7 | 77.3 |
| start-up (us) | at most 100 | 28.4 | 20.3 | 25.3 | 21.2 | 21.2 | 20.7 | 20.9 | 20.9 |
| start-up from the held dead state (us) | own bound, at most 5 | 0.048 | 0.067 | 0.045 | 0.074 | 0.074 | 0.045 | 0.055 | 0.055 |
| code walk (LSB) | at most 5, own bound 0.25 | 0.152 | 0.180 | 0.164 | 0.139 | 0.162 | 0.080 | 0.235 | 0.066 |
| loop gain at codes 128 and 255 (dB) | own bound, at least 60 | 80.5 | 75.1 | 80.6 | 75.1 | 78.9 | 81.0 | 79.4 | 80.8 |
| settled current, worst code of the walk (uA) | own bound, at most 7 | 2.85 | 6.06 | 3.89 | 5.24 | 3.62 | 4.71 | 3.97 | 3.99 |
| current in power-down (uA) | own bound, at most 1 | 0.002 | 0.659 | 0.002 | 0.747 | 0.024 | 0.103 | 0.018 | 0.069 |
| out in power-down (mV) | own bound, at most 2 | 0.002 | 0.052 | 0.002 | 0.068 | 0.007 | 0.015 | 0.005 | 0.007 |
| wake-up at code 255 (us) | own bound, at most 20 | 18.7 | 8.5 | 15.0 | 10.5 | 16.1 | 10.7 | 13.2 | 13.1 |

The DNL, INL and offset here are those of one nominal circuit. The specification's figures over the 40 mismatch samples are in the README. The worst crossing of the new rows is slow_cold for the wake-up, the same as the sign-off corner slow, and ff_passives_wcs for the current in power-down, where the nine off gates leak from vref. The code walk at sf reads 0.235 LSB against the own bound of 0.25, the least margin of the record. Against the record on the landed macro, the settling at slow_cold fell from 10.40 to 7.96 us and the phase margin at fast_hot_low from 75.9 to 66.4 deg, both from the smaller Cc that the wake-up needed.

## Bit switch

The switch bench holds one bit switch alone (30/0.13 um gates of one finger, extracted with capacitance alone), with vref stiff at 0.5 V. Each on-resistance is the leg voltage with 1 uA pushed into the leg (about the ladder's leg current) minus the leg voltage with no leg current, over 1 uA, so the off gate's leakage does not pull it low. The leakage is the current drawn from vref with no leg current. The power-down figures are the currents from vref and vdd with pd high and code high, from a transient.

| crossing | Ron to vss (ohm) | Ron to vref (ohm) | leakage, code low (nA) | leakage, code high (nA) | vref in power-down (nA) | vdd in power-down (nA) |
|---|---|---|---|---|---|---|
| slow_cold | 21.6 | 297.7 | 0.019 | 0.019 | 0.019 | 0.131 |
| fast_hot_low | 23.3 | 98.2 | 55.0 | 55.0 | 55.0 | 11.7 |
| ss_passives_bcs | 21.6 | 297.7 | 0.019 | 0.019 | 0.019 | 0.131 |
| ff_passives_wcs | 19.4 | 39.2 | 55.0 | 54.4 | 55.0 | 21.4 |
| slow_hot | 24.7 | 219.9 | 1.13 | 1.08 | 1.13 | 0.466 |
| fast_cold | 16.7 | 36.9 | 2.91 | 2.54 | 2.91 | 7.93 |
| sf | 19.1 | 80.3 | 0.455 | 0.459 | 0.455 | 1.18 |
| fs | 19.0 | 62.5 | 4.24 | 4.16 | 4.24 | 2.48 |

The worst on-resistance is the vref-side gate at slow, 297.7 ohm, which is 0.078 % of the 380 kohm unit and 0.039 % of a 2R leg. The extracted switch with wire resistance adds about 1.2 ohm to it (`signoff/bitswitch.toml`). Because every leg and the terminating leg use the same cell, a common Ron scales the whole ladder and leaves DNL alone. Only the difference between the vss and vref sides (276 ohm at slow) acts on the bit weights, about 0.036 % of a leg, below the unit's 0.064 % mismatch.

The worst off-leakage of a leg is 55.0 nA at ff and 70 C, through the gate that is off. It does not flow through the 380 kohm units. It runs between vref and vss through the off gate and the on gate of the same leg, so it moves the leg node by the leakage times the on gate's resistance, 55.0 nA times 23.3 ohm or 1.3 uV at fast_hot_low. The nine legs together draw up to 0.50 uA of leakage from vref, which drops 0.05 mV across the 100 ohm reference source and acts as a common gain error. In power-down the same nine gates set most of the current at fast.

## Before the buffer repair

The same command on the first buffer (self-biased cascodes), on the schematic ladder, ended in SIGNOFF FAIL. Two of the buffer's own bounds were missed:

| row | slow_cold | fast_hot_low | ss_passives_bcs | ff_passives_wcs | slow_hot | fast_cold | sf | fs |
|---|---|---|---|---|---|---|---|---|
| code walk (LSB) | 0.216 | 0.652 | 0.239 | 0.626 | 0.228 | 0.084 | 0.256 | 0.082 |
| loop gain (dB) | 73.1 | 55.3 | 72.6 | 55.0 | 70.4 | 74.7 | 72.2 | 73.1 |

The regulated cascodes and the narrower input pair mended both, as the design failures record. The two bounds are now rows of our own in the whole DAC's configuration at tt, slow and fast, and in this record at every crossing.
