ginra start-up of the bias core from its zero-current state, supply settled, code 128

.include ../cells/ginra.spice
.include checks.inc

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 100

* CODE 128
.include codes.inc
Vcode code 0 128

* POWER-DOWN HELD LOW
Vpd pd_drive 0 0
Rpd pd_drive pd 1k

* DAC AND LOAD, FB JOINED TO OUT AT THE LOAD
Xdut vdd 0 vref pd b0 b1 b2 b3 b4 b5 b6 b7 out out ginra
Cload out 0 20p

* DEAD STATE
* The transient runs without uic, so the operating point clamps these nodes, solves every other node
* around them, and releases the clamp at t = 0. With uic every other node would start at 0 V.
.ic v(xdut.xbias.n2)={vdd} v(xdut.xbias.n1)=0 v(xdut.xbias.rb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(code) v(out) v(xdut.xbias.rb) v(check_rblo) v(check_rbhi)
tran 5n 60u

let code = v(code)
let out = v(out)
let rb = v(xdut.xbias.rb)
let rb_low = v(check_rblo)
let rb_high = v(check_rbhi)
wrdata deadstate.dat code out rb rb_low rb_high
.endc
.end
