ginra model code 127 to 128 step into 20 pF

.include parameters.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 100

* CODE 127, THEN 128 AT 10 US
Vlow low_drive 0 PWL(0 {vdd} 10u {vdd} 10.005u 0)
Vhigh high_drive 0 PWL(0 0 10u 0 10.005u {vdd})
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

* DAC AND LOAD
Ndut vdd 0 vref pd b0 b1 b2 b3 b4 b5 b6 b7 out dac
Cload out 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
pre_osdi ginra.osdi
tran 10n 50u 0 20n

let half = 0.5*v(vdd)
let code = 127*(v(low_drive) gt half) + 128*(v(high_drive) gt half)
let out = v(out)
wrdata step.dat code out
.endc
.end
