.subckt buffer inp inn out ibias pd vdd vss

* BIAS DIODE AND MIRRORS
* Unit 2/2 um, VSG 0.34 V. It carries about 74 nA at tt rather than the bias core's 50 nA a unit,
* because the bias sink's drain sits 0.7 V above its diode's.
* Ratios are whole units: 2 in the diode, 3 in the tail, 26 in the output load, 1 in each regulator.
* 26 output units rather than 34 keep the current at fast within 7 uA once the switch leaks less.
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

* INPUT PAIR
* 4/10.5 um (42 um2, about 0.34 mV of VT sigma) at 110 nA: gm/ID 17.6 at tt, 12.8 at fast.
* The narrow pair and its bulk on vdd both add VSG, which the pair needs at code 8, where its
* drain sits at XM6's triode VGS. 7/6 um left it 0.12 V of VSD and 0.30 LSB of error at code 8
* in the sf corner. At code 255 in the ss corners the tail sources keep 0.11 V.
* Each side is two 2/10.5 um halves, drawn in common centroid with a dummy at each end of the row.
XM1a out1 inp tail vdd sg13_lv_pmos w=2u l=10.5u
XM1b out1 inp tail vdd sg13_lv_pmos w=2u l=10.5u
XM2a d3c inn tail vdd sg13_lv_pmos w=2u l=10.5u
XM2b d3c inn tail vdd sg13_lv_pmos w=2u l=10.5u

* MIRROR LOAD
* 2/20 um (40 um2) at 55 nA/um: gm/ID 17.5 at tt, the pair's own, so its 0.62 mV of VT sigma
* reaches the input almost in full. At fast it runs in triode with 72 mV across it, which costs
* no gain because the regulators hold both drains at the same level.
* Mirror and cascodes are split in halves, interdigitated in the layout (3, 4, 4, 3).
XM3a d3 d3c vss vss sg13_lv_nmos w=1u l=20u
XM3b d3 d3c vss vss sg13_lv_nmos w=1u l=20u
XM4a n4 d3c vss vss sg13_lv_nmos w=1u l=20u
XM4b n4 d3c vss vss sg13_lv_nmos w=1u l=20u
XM3Ca d3c cascode3 d3 vss sg13_lv_nmos w=4u l=3u     ; gm/gds about 30 at 0.13 V, gm/ID 31 at tt
XM3Cb d3c cascode3 d3 vss sg13_lv_nmos w=4u l=3u
XM4Ca out1 cascode4 n4 vss sg13_lv_nmos w=4u l=3u
XM4Cb out1 cascode4 n4 vss sg13_lv_nmos w=4u l=3u

* CASCODE REGULATION
* Each regulator holds its mirror drain at its own VGS and drives the cascode gate, which lifts
* the cascode's output resistance by 27 dB at fast and 32 dB at slow. The VGS falls with
* temperature as XM6's does (0.16 V at slow, 0.12 V at tt, 0.07 V at fast), so XM4C keeps more
* than 0.1 V while out1 falls to 0.17 V at ff.
* Opened at the regulator's gate, each loop crosses unity at 2.9 to 4.8 MHz with at least 72 deg of
* margin (loop 3 at fast), far above the buffer's 0.23 MHz, so it needs no capacitor.
XMPR3 cascode3 ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPR4 cascode4 ibias vdd vdd sg13_lv_pmos w=2u l=2u
* 7/4 um sets the mirror's VDS. Narrower lifts it and starves XM4C at fast, wider lets it
* collapse (20/1 um pulled n4 to 4 mV at fast and railed the output). A regulator's VT mismatch
* moves the output by 0.7 mV per mV at fast, so each keeps 28 um2 (0.74 mV sigma).
XMR3 cascode3 d3 vss vss sg13_lv_nmos w=7u l=4u
XMR4 cascode4 n4 vss vss sg13_lv_nmos w=7u l=4u

* OUTPUT STAGE
* 9.18/0.26 um in three fingers at 1.93 uA, scaled with the 26 output units from 12 um at 34 so that
* its current density and VGS stay: gm/ID 28 at tt, so gm2 is about 54 uS.
* Its VGS is the first stage's drain level, 0.26 V at tt, 0.18 V at fast (code 255) and 0.38 V at
* code 8 in the ss crossings, where the device is in triode. Wider leaves XM4C under 0.1 V at
* fast, narrower leaves the pair too little VSD at code 8 in the slow corners.
XM6 out out1 vss vss sg13_lv_nmos w=9.18u l=0.26u ng=3

* COMPENSATION
* Cc is 1.22 pF (1.33 at slow). After a full-scale step out1 must climb back to XM6's VGS at
* I_tail/Cc while the output keeps rising at the output stage's current over 20 pF, so a smaller Cc
* cuts the overshoot that ends the wake-up at slow: 18.4 us with 28 um against 20.1 us with 34 um.
* Rz is rppd of the bias resistor's width, so it tracks 1/gm2. It scales with (1 + CL/Cc) to about
* 460 kohm in 28 segments of the former 32.17 um.
XRZ1 out1 rz1 vss rppd w=0.5u l=32.17u b=0
XRZ2 rz1 rz2 vss rppd w=0.5u l=32.17u b=0
XRZ3 rz2 rz3 vss rppd w=0.5u l=32.17u b=0
XRZ4 rz3 rz4 vss rppd w=0.5u l=32.17u b=0
XRZ5 rz4 rz5 vss rppd w=0.5u l=32.17u b=0
XRZ6 rz5 rz6 vss rppd w=0.5u l=32.17u b=0
XRZ7 rz6 rz7 vss rppd w=0.5u l=32.17u b=0
XRZ8 rz7 rz8 vss rppd w=0.5u l=32.17u b=0
XRZ9 rz8 rz9 vss rppd w=0.5u l=32.17u b=0
XRZ10 rz9 rz10 vss rppd w=0.5u l=32.17u b=0
XRZ11 rz10 rz11 vss rppd w=0.5u l=32.17u b=0
XRZ12 rz11 rz12 vss rppd w=0.5u l=32.17u b=0
XRZ13 rz12 rz13 vss rppd w=0.5u l=32.17u b=0
XRZ14 rz13 rz14 vss rppd w=0.5u l=32.17u b=0
XRZ15 rz14 rz15 vss rppd w=0.5u l=32.17u b=0
XRZ16 rz15 rz16 vss rppd w=0.5u l=32.17u b=0
XRZ17 rz16 rz17 vss rppd w=0.5u l=32.17u b=0
XRZ18 rz17 rz18 vss rppd w=0.5u l=32.17u b=0
XRZ19 rz18 rz19 vss rppd w=0.5u l=32.17u b=0
XRZ20 rz19 rz20 vss rppd w=0.5u l=32.17u b=0
XRZ21 rz20 rz21 vss rppd w=0.5u l=32.17u b=0
XRZ22 rz21 rz22 vss rppd w=0.5u l=32.17u b=0
XRZ23 rz22 rz23 vss rppd w=0.5u l=32.17u b=0
XRZ24 rz23 rz24 vss rppd w=0.5u l=32.17u b=0
XRZ25 rz24 rz25 vss rppd w=0.5u l=32.17u b=0
XRZ26 rz25 rz26 vss rppd w=0.5u l=32.17u b=0
XRZ27 rz26 rz27 vss rppd w=0.5u l=32.17u b=0
XRZ28 rz27 nz vss rppd w=0.5u l=32.17u b=0
XCC nz out cap_cmim w=28u l=28u

* POWER-DOWN
* Holds out at vss on its load while the bias pulls ibias to vdd.
XMDO out pd vss vss sg13_lv_nmos w=0.5u l=2u       ; long, so it leaks pA at fast

.ends buffer
