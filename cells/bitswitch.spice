.subckt bitswitch code pd leg vref vdd vss

* INPUT PROTECTION
* The code and pd lines to a switch can run 1.5 mm and otherwise end on gates alone. An nMOS held off
* protects each in place of the kit's dantenna, whose model stalls ngspice's transient once its reverse
* bias passes about 78 mV. The antenna deck counts each drain's 0.34 um² of Activ as a diode, so both
* lines are held to Ant.e instead of Ant.b. L = 0.13 um leaks least in the kit's model.
XMantenna code vss vss vss sg13_lv_nmos w=1u l=0.13u
XMpdantenna pd vss vss vss sg13_lv_nmos w=1u l=0.13u

* POWER-DOWN INVERTER
XMn1 pdb pd vss vss sg13_lv_nmos w=1u l=0.13u          ; drives two small gates
XMp1 pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u

* CODE AND NOT PD
* A pass gate carries code to codeg and an nMOS holds codeg at vss in power-down, so the leg goes to
* vss whatever the code. No device is stacked, so each point of the whole DAC's linearity sweep
* converges in Newton as with a plain inverter chain, where a NAND of code and pdb sent every point
* to gmin stepping.
XMnt codeg pdb code vss sg13_lv_nmos w=1u l=0.13u       ; pass gate, loaded by the codeb inverter alone
XMpt codeg pd code vdd sg13_lv_pmos w=1u l=0.13u        ; lifts codeg the last VT to vdd
XMnh codeg pd vss vss sg13_lv_nmos w=1u l=0.13u         ; holds codeg, and so the leg, at vss in power-down
XMn2 codeb codeg vss vss sg13_lv_nmos w=1u l=0.13u
XMp2 codeb codeg vdd vdd sg13_lv_pmos w=2u l=0.13u
XMn4 codep codeb vss vss sg13_lv_nmos w=1u l=0.13u      ; drives 100 fF of gates in a few ns
XMp4 codep codeb vdd vdd sg13_lv_pmos w=2u l=0.13u

* GATE TO VREF
* One 30 um finger escapes the narrow-width rise of VT, and in the kit's model VT rises again as L falls
* from 0.3 um towards 0.13 um, so the off gates leak least at the minimum length. At L = 0.13 um the
* switch's bench on this schematic gives a vref-side Ron of 298 ohm at slow and 55 nA of leakage from
* vref at fast, against 192 ohm and 128 nA at 0.17 um.
XMnr leg codep vref vss sg13_lv_nmos w=30u l=0.13u ng=1
XMpr leg codeb vref vdd sg13_lv_pmos w=30u l=0.13u ng=1

* GATE TO VSS
* Same devices as the vref side, so every leg sees one Ron whichever way it is switched.
XMns leg codeb vss vss sg13_lv_nmos w=30u l=0.13u ng=1
XMps leg codep vss vdd sg13_lv_pmos w=30u l=0.13u ng=1
.ends bitswitch
