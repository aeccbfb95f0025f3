ginra model parameters from block runs at ten codes

* ginra/model.py fills in <lad> and <rb> from its probe table before the run, and cells.spice
* is signoff's netlist, which defines ginra.
.include header.spice
.include cells.spice
.include checks.inc
.include codes.inc

* The draw check compares lad at code 128 with the sweep's to 1 uV, so both decks solve to 1 nV.
.option reltol=1e-7 vntol=1e-9 rshunt=1e14

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 100

* CODES 0, 1, 2, 4 ... 128 AND 255
Vindex index 0 0
Bcode code 0 V = pwl(v(index), 0,0, 1,1, 2,2, 3,4, 4,8, 5,16, 6,32, 7,64, 8,128, 9,255)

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
dc vindex 0 9 1

let code = v(code)
let out = v(out)
let lad = v(<lad>)
let rb = v(<rb>)
let alive = (rb gt v(check_rblo)) and (rb lt v(check_rbhi))
wrdata blocks.dat code out lad alive
.endc
.end
