ginra transfer over codes 8 to 255

.include ../cells/ginra.spice
.include checks.inc

* A point of the sweep where many legs flip can stop at a false solution 1.5 mV off at reltol=1e-4,
* and the rhigh model can leave the ladder's matrix singular on a wild Newton step. A tighter reltol
* and a 1e14 ohm shunt at every node cure both at no cost in time. The shunt moves a ladder node by
* about 4e-9 of its value.
.option reltol=1e-5 rshunt=1e14

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 100

* CODE PINS
* One swept level sets the code, and each pin takes its bit of it. A DC sweep carries each operating
* point over to the next code, which keeps the 248 points cheap.
Vcode code 0 8
.include codes.inc

* POWER-DOWN HELD LOW
Vpd pd_drive 0 0
Rpd pd_drive pd 1k

* DAC AND LOAD, FB JOINED TO OUT AT THE LOAD
Xdut vdd 0 vref pd b0 b1 b2 b3 b4 b5 b6 b7 out out ginra
Cload out 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(code) v(out) v(xdut.lad) v(xdut.xbias.rb) v(check_rblo) v(check_rbhi)
dc vcode 8 255 1

let code = v(code)
let out = v(out)
let lad = v(xdut.lad)
let rb = v(xdut.xbias.rb)
let alive = (rb gt v(check_rblo)) and (rb lt v(check_rbhi))
wrdata linearity.dat code out lad alive
.endc
.end
