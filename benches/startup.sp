ginra start-up from a 20 us supply ramp at code 128

.include ../cells/ginra.spice
.include checks.inc

* SUPPLY AND REFERENCE
Vdd vdd 0 PWL(0 0 20u {vdd})
Vref vref_source 0 {vref}
Rref vref_source vref 100

* CODE 128, THE MSB RAMPS WITH VDD
Vhigh high_drive 0 PWL(0 0 20u {vdd})
Rb0 0 b0 1k
Rb1 0 b1 1k
Rb2 0 b2 1k
Rb3 0 b3 1k
Rb4 0 b4 1k
Rb5 0 b5 1k
Rb6 0 b6 1k
Rb7 high_drive b7 1k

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
save v(vdd) v(out) v(xdut.xbias.rb) v(check_rblo) v(check_rbhi) v(high_drive)
tran 20n 150u uic

let vdd = v(vdd)
let code = 128*(v(high_drive) gt 0.5*v(vdd))
let out = v(out)
let rb = v(xdut.xbias.rb)
let alive = (rb gt v(check_rblo)) and (rb lt v(check_rbhi))
wrdata startup.dat vdd code out alive
.endc
.end
