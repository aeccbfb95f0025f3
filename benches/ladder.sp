ginra ladder alone over codes 8 to 255

.include ../cells/ladder.spice

* The linearity deck's settings for the same sweep. At looser reltol a point where many legs flip
* can stop at a false solution, and the shunt keeps the rhigh matrix from going singular.
.option reltol=1e-5 rshunt=1e14

* REFERENCE
Vref vref_source 0 {vref}
Rref vref_source vref 100

* CODE BITS
* One swept level sets the code, and each bit node reads 0 or 1 from it.
Vcode code 0 8
Bbit0 bit0 0 V = floor(v(code)/1 + 0.01/1) - 2*floor(v(code)/2 + 0.01/2)
Bbit1 bit1 0 V = floor(v(code)/2 + 0.01/2) - 2*floor(v(code)/4 + 0.01/4)
Bbit2 bit2 0 V = floor(v(code)/4 + 0.01/4) - 2*floor(v(code)/8 + 0.01/8)
Bbit3 bit3 0 V = floor(v(code)/8 + 0.01/8) - 2*floor(v(code)/16 + 0.01/16)
Bbit4 bit4 0 V = floor(v(code)/16 + 0.01/16) - 2*floor(v(code)/32 + 0.01/32)
Bbit5 bit5 0 V = floor(v(code)/32 + 0.01/32) - 2*floor(v(code)/64 + 0.01/64)
Bbit6 bit6 0 V = floor(v(code)/64 + 0.01/64) - 2*floor(v(code)/128 + 0.01/128)
Bbit7 bit7 0 V = floor(v(code)/128 + 0.01/128) - 2*floor(v(code)/256 + 0.01/256)

* LEG CONNECTIONS
* Each leg is joined to vref or to ground through 1 ohm, about 1e-6 of a leg, so the reference
* current still flows through Rref.
.param gon = 1
Bhigh0 leg0 vref I = gon * v(bit0) * v(leg0, vref)
Bhigh1 leg1 vref I = gon * v(bit1) * v(leg1, vref)
Bhigh2 leg2 vref I = gon * v(bit2) * v(leg2, vref)
Bhigh3 leg3 vref I = gon * v(bit3) * v(leg3, vref)
Bhigh4 leg4 vref I = gon * v(bit4) * v(leg4, vref)
Bhigh5 leg5 vref I = gon * v(bit5) * v(leg5, vref)
Bhigh6 leg6 vref I = gon * v(bit6) * v(leg6, vref)
Bhigh7 leg7 vref I = gon * v(bit7) * v(leg7, vref)
Blow0 leg0 0 I = gon * (1 - v(bit0)) * v(leg0)
Blow1 leg1 0 I = gon * (1 - v(bit1)) * v(leg1)
Blow2 leg2 0 I = gon * (1 - v(bit2)) * v(leg2)
Blow3 leg3 0 I = gon * (1 - v(bit3)) * v(leg3)
Blow4 leg4 0 I = gon * (1 - v(bit4)) * v(leg4)
Blow5 leg5 0 I = gon * (1 - v(bit5)) * v(leg5)
Blow6 leg6 0 I = gon * (1 - v(bit6)) * v(leg6)
Blow7 leg7 0 I = gon * (1 - v(bit7)) * v(leg7)

* LADDER
Xlad leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 0 lad 0 ladder

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(code) v(lad)
dc vcode 8 255 1

let code = v(code)
let lad = v(lad)
wrdata ladder.dat code lad
.endc
.end
