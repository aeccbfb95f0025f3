ginra model reference sweep over codes 8 to 255

* ginra/model.py fills in <lad> and <rb> from its probe table before the run, and cells.spice
* is signoff's netlist, which defines ginra.
.include header.spice
.include cells.spice
.include checks.inc
.include codes.inc

.option reltol=1e-7 vntol=1e-9 rshunt=1e14

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 100

Vcode code 0 8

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
save v(code) v(out) v(<lad>) v(<rb>) v(check_rblo) v(check_rbhi)
dc vcode 8 255 1

let code = v(code)
let out = v(out)
let lad = v(<lad>)
let rb = v(<rb>)
let alive = (rb gt v(check_rblo)) and (rb lt v(check_rbhi))
wrdata sweep.dat code out lad alive
.endc
.end
