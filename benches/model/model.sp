ginra model over codes 8 to 255

.include parameters.spice
.include codes.inc

.option reltol=1e-7 vntol=1e-9

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 100

Vcode code 0 8

* POWER-DOWN HELD LOW
Vpd pd_drive 0 0
Rpd pd_drive pd 1k

* DAC AND LOAD
Ndut vdd 0 vref pd b0 b1 b2 b3 b4 b5 b6 b7 out dac
Cload out 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
pre_osdi ginra.osdi
dc vcode 8 255 1

let code = v(code)
let out = v(out)
wrdata model.dat code out
.endc
.end
