ginra start-up of the bias core from its zero-current state, supply settled, code 128

.include ../cells/ginra.spice
.include checks.inc

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 100

* CODE 128
Vhigh high_drive 0 {vdd}
Rb0 0 b0 1k
Rb1 0 b1 1k
Rb2 0 b2 1k
Rb3 0 b3 1k
Rb4 0 b4 1k
Rb5 0 b5 1k
Rb6 0 b6 1k
Rb7 high_drive b7 1k

* DAC AND LOAD
Xdut vdd 0 vref b0 b1 b2 b3 b4 b5 b6 b7 out ginra
Cload out 0 20p

* DEAD STATE
* The transient runs without uic, so the operating point clamps these nodes, solves every other node
* around them, and releases the clamp at t = 0. With uic every other node would start at 0 V.
.ic v(xdut.xcore.xbias.n2)={vdd} v(xdut.xcore.xbias.n1)=0 v(xdut.xcore.xbias.rb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(out) v(xdut.xcore.xbias.rb) v(check_rblo) v(check_rbhi) v(high_drive)
tran 5n 60u

let code = 128*(v(high_drive) gt 0.5*v(vdd))
let out = v(out)
let rb = v(xdut.xcore.xbias.rb)
let rb_low = v(check_rblo)
let rb_high = v(check_rbhi)
wrdata deadstate.dat code out rb rb_low rb_high
.endc
.end
