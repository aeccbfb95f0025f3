.subckt buffer inp inn out ibias vdd vss

* BIAS DIODE AND MIRRORS
* Unit 2/2 um carries 50 nA (25 nA/um): gm/ID 27.5, VSG 0.32 V at L = 2 um, tt.
* Ratios are whole units, 2 in the diode, 3 in the tail, 34 in the output load.
XMPB1 ibias ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPB2 ibias ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPT1 tail ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPT2 tail ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPT3 tail ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO1 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO2 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO3 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO4 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO5 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO6 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO7 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO8 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO9 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO10 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO11 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO12 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO13 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO14 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO15 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO16 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO17 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO18 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO19 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO20 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO21 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO22 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO23 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO24 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO25 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO26 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO27 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO28 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO29 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO30 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO31 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO32 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO33 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO34 out ibias vdd vdd sg13_lv_pmos w=2u l=2u

* INPUT PAIR
* 7/6 um (42 um2, about 0.35 mV of VT sigma) at 75 nA, weak inversion: gm/ID 27.5 at L = 4 um, tt,
* and 25.8 in the operating point. The bulk is tied to vdd so that the body effect adds VSG near code 8,
* where the pair would otherwise run out of VSD.
XM1 out1 inp tail vdd sg13_lv_pmos w=7u l=6u
XM2 d3c inn tail vdd sg13_lv_pmos w=7u l=6u

* MIRROR LOAD
* 2/20 um (40 um2) at 37.5 nA/um, moderate inversion: gm/ID 19.8 in the tt operating point,
* below the pair's 25.8, so the mirror adds less than the pair to the offset.
XM3 d3 d3c vss vss sg13_lv_nmos w=2u l=20u
XM4 n4 d3c vss vss sg13_lv_nmos w=2u l=20u
* Self-biased cascodes 8/2 um at 9.4 nA/um, gm/ID 32 at L = 2 um, tt. Weak-inversion nMOS gm/gds
* is only about 50 here, so the first stage needs them to reach 55 dB. Their gates share the mirror
* gate, which leaves the mirror about 0.11 V of VDS and needs no bias branch.
XM3C d3c d3c d3 vss sg13_lv_nmos w=8u l=2u
XM4C out1 d3c n4 vss sg13_lv_nmos w=8u l=2u

* OUTPUT STAGE
* 15/0.26 um at 1.7 uA (113 nA/um): gm/ID 30 at L = 0.26 um, tt, so gm2 is about 50 uS.
* The width sets VGS, and with it the first stage's drain. At code 8 the device is in triode and
* needs about 50 mV more VGS, which the pair's VSD pays for. Wider starves the cascodes at fast,
* narrower costs loop gain at code 8.
XM6 out out1 vss vss sg13_lv_nmos w=15u l=0.26u ng=3

* COMPENSATION
* Cc about 2 pF. Rz of 241 kohm is near (1 + CL/Cc)/gm2 and has the bias resistor's width,
* so it tracks 1/gm2.
XRZ out1 nz vss rhigh w=1u l=170u b=0
XCC nz out cap_cmim w=36.5u l=36.5u

* WIRE LOADS
XCW1 ibias vss cparasitic c=10f
XCW2 out vss cparasitic c=10f
XCW3 out1 vss cparasitic c=5f
XCW4 tail vss cparasitic c=2f
XCW5 d3c vss cparasitic c=3f
.ends buffer
