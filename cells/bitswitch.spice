.subckt bitswitch code pd leg vref vdd vss

* CODE BUFFER
* The code line to a switch can run 1.5 mm and otherwise ends on gates alone. An nMOS held off protects
* it in place of the kit's dantenna, whose model stalls ngspice's transient once its reverse bias passes
* about 78 mV. The antenna deck counts the drain's 0.34 um² of Activ as a diode, so the line is held to
* Ant.e instead of Ant.b. An op of this schematic at fast gives 1.08 nA from code into it, and
* L = 0.13 um leaks least in the kit's model.
XMantenna code vss vss vss sg13_lv_nmos w=1u l=0.13u
XMn1 codeb code vss vss sg13_lv_nmos w=1u l=0.13u       ; drives 180 fF of gates in a few ns
XMp1 codeb code vdd vdd sg13_lv_pmos w=2u l=0.13u
XMn2 codep codeb vss vss sg13_lv_nmos w=1u l=0.13u
XMp2 codep codeb vdd vdd sg13_lv_pmos w=2u l=0.13u

* GATE TO VREF
* One 30 um finger escapes the narrow-width rise of VT, and in the kit's model VT rises again as L falls
* from 0.3 um towards 0.13 um, so the off gates leak less at a shorter L. L = 0.17 um is the longest
* length on the 10 nm grid whose leakage from vref at fast stays below that of six 5/0.3 um fingers.
* The switch's bench on this schematic (signoff sim --schematic) gives a vref-side Ron of 192 ohm at
* slow, 65 at tt and 43 at fast, and 128 nA of leakage from vref at fast, against 222 ohm and 142 nA
* with six fingers and 149 ohm and 390 nA with one 30/0.3 um finger.
XMnr leg codep vref vss sg13_lv_nmos w=30u l=0.17u ng=1
XMpr leg codeb vref vdd sg13_lv_pmos w=30u l=0.17u ng=1

* GATE TO VSS
* Same devices as the vref side, so every leg sees one Ron whichever way it is switched.
XMns leg codeb vss vss sg13_lv_nmos w=30u l=0.17u ng=1
XMps leg codep vss vdd sg13_lv_pmos w=30u l=0.17u ng=1
.ends bitswitch
