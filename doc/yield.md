# Linearity yield

Each draw is one fixed mismatch seed of the whole DAC. Its block runs take lad at code 0 and at the
eight one-hot codes and out minus lad at codes 8, 128 and 255 from the `ginra` netlist. The compiled
Verilog-A model is then swept over codes 8 to 255 with those parameters, and DNL and INL are taken
from the model's output against the endpoint line of those codes. Every figure below therefore comes
from the model with block-run parameters, not from a transistor sweep. The row model_agreement bounds
the gap between the two.

The block runs were simulated on the ladder extracted from its layout with wire resistance and
capacitance (`rc`) and on the schematic bit switches, buffer and bias, before those three were drawn.
The record has not been taken on the macro yet.

It was made by `make yield`.

| corner | figure | draws | median | 99 % of draws below | worst | over 0.25 LSB | over 0.5 LSB | over 1 LSB |
|---|---|---|---|---|---|---|---|---|
| tt | DNL | 1000 | 0.056 | 0.178 | 0.203 | 0.0% | 0.0% |  |
| slow | DNL | 200 | 0.055 | 0.164 | 0.193 | 0.0% | 0.0% |  |
| fast | DNL | 200 | 0.054 | 0.165 | 0.189 | 0.0% | 0.0% |  |
| tt | INL | 1000 | 0.073 | 0.134 | 0.150 |  |  | 0.0% |
| slow | INL | 200 | 0.077 | 0.133 | 0.148 |  |  | 0.0% |
| fast | INL | 200 | 0.069 | 0.120 | 0.139 |  |  | 0.0% |

![DNL and INL histograms](yield.png)
