.subckt bias ibias pd vdd vss

* PMOS MIRROR
* 2/2 um units at 50 nA, the same unit as the buffer's current sources, two a branch.
XMP1a n1 n2 vdd vdd sg13_lv_pmos w=2u l=2u
XMP1b n1 n2 vdd vdd sg13_lv_pmos w=2u l=2u
XMP2a n2 n2 vdd vdd sg13_lv_pmos w=2u l=2u
XMP2b n2 n2 vdd vdd sg13_lv_pmos w=2u l=2u

* NMOS PAIR, K = 4
* 4/4 um units at 100 nA (25 nA/um): gm/ID 29.7 at L = 4 um, tt, so deep in weak inversion.
* L = 4 um gives the best gm/gds of the table (61), because MN2 sees about 0.7 V more VDS than MN1.
XMN1 n1 n1 vss vss sg13_lv_nmos w=4u l=4u
XMN2a n2 n1 rb vss sg13_lv_nmos w=4u l=4u
XMN2b n2 n1 rb vss sg13_lv_nmos w=4u l=4u
XMN2c n2 n1 rb vss sg13_lv_nmos w=4u l=4u
XMN2d n2 n1 rb vss sg13_lv_nmos w=4u l=4u
XMD1 vss vss vss vss sg13_lv_nmos w=4u l=4u        ; dummies at both ends of the row
XMD2 vss vss vss vss sg13_lv_nmos w=4u l=4u

* RB
* The drop n UT ln(4) measured 53 mV at tt, so 100 nA needs 530 kohm. Width 1 um is shared with the buffer's Rz.
* Four equal straight segments, as drawn, so that their heads are simulated too.
XRB1 rb rb1 vss rhigh w=1u l=93.75u b=0
XRB2 rb1 rb2 vss rhigh w=1u l=93.75u b=0
XRB3 rb2 rb3 vss rhigh w=1u l=93.75u b=0
XRB4 rb3 vss vss rhigh w=1u l=93.75u b=0

* OUTPUT SINK
* One NMOS unit pulls ibias out of the buffer's PMOS diode.
XMN3 ibias n1 vss vss sg13_lv_nmos w=4u l=4u

* START-UP
* Two 0.15/100 um PMOS in series leak 28 nA into node s at tt (19 at ss, 35 at ff). While the
* core is off, s is high and MS3 pulls the mirror gate down. Once n1 rises, MS2 holds s near vss.
* The dead state has no DC solution, so an operating point finds the running state too.
XMS1a s1 vss vdd vdd sg13_lv_pmos w=0.15u l=100u
XMS1b s vss s1 vdd sg13_lv_pmos w=0.15u l=100u
XMS2 s n1 vss vss sg13_lv_nmos w=4u l=4u
XMS3 n2 s vss vss sg13_lv_nmos w=0.5u l=2u          ; long, so its leakage at VGS = 0 stays in pA
.ends bias
