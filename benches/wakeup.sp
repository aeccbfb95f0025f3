ginra wake-up from power-down at code 255

.include ../cells/ginra.spice
.include checks.inc

* SUPPLY AND REFERENCE
Vdd vdd 0 PWL(0 0 10u {vdd})
Vref vref_source 0 {vref}
Rref vref_source vref 100

* CODE 255, EVERY PIN RAMPS WITH VDD
Vhigh high_drive 0 PWL(0 0 10u {vdd})
Rb0 high_drive b0 1k
Rb1 high_drive b1 1k
Rb2 high_drive b2 1k
Rb3 high_drive b3 1k
Rb4 high_drive b4 1k
Rb5 high_drive b5 1k
Rb6 high_drive b6 1k
Rb7 high_drive b7 1k

* POWER-DOWN FROM 40 TO 90 US, 5 NS EDGES
Vpd pd_drive 0 PWL(0 0 40u 0 40.005u {vdd} 90u {vdd} 90.005u 0)
Rpd pd_drive pd 1k

* DAC AND LOAD, FB JOINED TO OUT AT THE LOAD
Xdut vdd 0 vref pd b0 b1 b2 b3 b4 b5 b6 b7 out out ginra
Cload out 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(out) v(xdut.xbias.rb) v(check_rblo) v(check_rbhi) v(high_drive) v(pd_drive)
tran 20n 140u uic

let half = 0.5*v(vdd)
let code = 255*(v(high_drive) gt half)
let pd = v(pd_drive) gt half
let out = v(out)
let rb = v(xdut.xbias.rb)
let alive = (rb gt v(check_rblo)) and (rb lt v(check_rbhi))
wrdata wakeup.dat code pd out alive
.endc
.end
