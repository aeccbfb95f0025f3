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
* rppd, whose sheet rises 0.9 to 1.1 over the corners and whose TC1 is +170 ppm/K, so the core
* current moves less than on rhigh. The model takes the width as w + 12 nm, so eight 0.5/136.3 um
* segments give the 555 kohm that the four rhigh segments gave at tt. Width 0.5 um is shared with
* the buffer's Rz, and the segments are drawn straight so that their heads are simulated too.
XRB1 rb rb1 vss rppd w=0.5u l=136.3u b=0
XRB2 rb1 rb2 vss rppd w=0.5u l=136.3u b=0
XRB3 rb2 rb3 vss rppd w=0.5u l=136.3u b=0
XRB4 rb3 rb4 vss rppd w=0.5u l=136.3u b=0
XRB5 rb4 rb5 vss rppd w=0.5u l=136.3u b=0
XRB6 rb5 rb6 vss rppd w=0.5u l=136.3u b=0
XRB7 rb6 rb7 vss rppd w=0.5u l=136.3u b=0
XRB8 rb7 vss vss rppd w=0.5u l=136.3u b=0

* OUTPUT SINK
* One NMOS unit pulls ibias out of the buffer's PMOS diode.
XMN3 ibias n1 vss vss sg13_lv_nmos w=4u l=4u

* START-UP
* Two 0.15/100 um PMOS in series leak 28 nA into node s at tt (19 at ss, 35 at ff). While the
* core is off, s is high and MS3 pulls the mirror gate down. Once n1 rises, MS2 holds s near vss.
* The dead state has no DC solution, so an operating point finds the running state too.
XMS1a s1 pd vdd vdd sg13_lv_pmos w=0.15u l=100u     ; gate on pd, so power-down cuts the leak from vdd
XMS1b s vss s1 vdd sg13_lv_pmos w=0.15u l=100u
XMS2 s n1 vss vss sg13_lv_nmos w=4u l=4u
XMS3 n2 s vss vss sg13_lv_nmos w=0.5u l=2u          ; long, so its leakage at VGS = 0 stays in pA
* While s is high MS4 pulls ibias down beside the sink, so the buffer's sources wake with the core.
* It takes the wake-up at slow from 18.4 to 17.7 us on the schematic, and its leakage at fast adds
* about 60 nA to the whole DAC's current through the buffer's mirrors.
XMS4 ibias s vss vss sg13_lv_nmos w=0.5u l=2u

* POWER-DOWN
* Every clamp is off in normal operation with its gate at its own rail. A thin-oxide clamp on n1
* leaked 2.9 nA at fast, 2 % of MN1's current, and lowered every buffer current by as much, so that
* one is a thick-oxide device, which leaks 0.3 pA there.
XMIP run pd vdd vdd sg13_lv_pmos w=0.5u l=1u
XMIN run pd vss vss sg13_lv_nmos w=0.5u l=1u
XMC1 n1 pd vss vss sg13_hv_nmos w=0.5u l=1u         ; core stops with n1 at vss
XMC2 n2 run vdd vdd sg13_lv_pmos w=0.5u l=1u        ; and n2 at vdd
XMC3 s pd vss vss sg13_lv_nmos w=0.5u l=1u          ; start-up held off
XMC4 ibias run vdd vdd sg13_lv_pmos w=0.5u l=1u     ; every buffer current source off
.ends bias
