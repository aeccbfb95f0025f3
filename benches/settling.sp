ginra code 127 to 128 step into 20 pF

.include ../cells/ginra.spice
.include checks.inc

* SUPPLY AND REFERENCE
Vdd vdd 0 PWL(0 0 10u {vdd})
Vref vref_source 0 {vref}
Rref vref_source vref 100

* CODE 127 FROM POWER-UP, 128 AT 60 US
Vlow low_drive 0 PWL(0 0 10u {vdd} 60u {vdd} 60.005u 0)
Vhigh high_drive 0 PWL(0 0 60u 0 60.005u {vdd})
Rb0 low_drive b0 1k
Rb1 low_drive b1 1k
Rb2 low_drive b2 1k
Rb3 low_drive b3 1k
Rb4 low_drive b4 1k
Rb5 low_drive b5 1k
Rb6 low_drive b6 1k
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
save v(vdd) v(out) v(xdut.xbias.rb) v(check_rblo) v(check_rbhi) v(low_drive) v(high_drive)
tran 10n 100u uic

let half = 0.5*v(vdd)
let code = 127*(v(low_drive) gt half) + 128*(v(high_drive) gt half)
let out = v(out)
let rb = v(xdut.xbias.rb)
let alive = (rb gt v(check_rblo)) and (rb lt v(check_rbhi))
wrdata settling.dat code out alive
.endc
.end
