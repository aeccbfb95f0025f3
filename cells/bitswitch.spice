.subckt bitswitch code leg vref vdd vss

* CODE BUFFER
* The code line to a switch can run 1.5 mm and otherwise ends on gates alone, so a protection diode
* lifts its antenna limit from Ant.b to Ant.e.
XDcode vss code dantenna w=0.48u l=0.48u
XMn1 codeb code vss vss sg13_lv_nmos w=1u l=0.13u       ; drives 180 fF of gates in a few ns
XMp1 codeb code vdd vdd sg13_lv_pmos w=2u l=0.13u
XMn2 codep codeb vss vss sg13_lv_nmos w=1u l=0.13u
XMp2 codep codeb vdd vdd sg13_lv_pmos w=2u l=0.13u

* GATE TO VREF
* L = 0.3 um sits where the kit's threshold is lower than at 0.13 um, and one 30 um finger escapes the
* narrow-width rise of VT. The switch's bench on this schematic gives 149 ohm at 0.5 V at slow (76 at tt),
* against 222 ohm with six 5 um fingers and 1.37 kohm for 10/0.13 um, so Ron stays below 0.05 % of R
* at wcs. The off gate leaks about three times as much as with six fingers (388 nA at fast).
XMnr leg codep vref vss sg13_lv_nmos w=30u l=0.3u ng=1
XMpr leg codeb vref vdd sg13_lv_pmos w=30u l=0.3u ng=1

* GATE TO VSS
* Same devices as the vref side, so every leg sees one Ron whichever way it is switched.
XMns leg codeb vss vss sg13_lv_nmos w=30u l=0.3u ng=1
XMps leg codep vss vdd sg13_lv_pmos w=30u l=0.3u ng=1
.ends bitswitch
