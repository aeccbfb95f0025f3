ginra code walk from power-up

.include ../cells/ginra.spice
.include checks.inc

* SUPPLY AND REFERENCE
* vdd ramps up over 10 us, and every high code pin ramps with it.
Vdd vdd 0 PWL(0 0 10u {vdd})
Vref vref_source 0 {vref}
Rref vref_source vref 100

* CODE WALK 8 64 85 127 128 171 255, 5 NS EDGES
Vb0 b0_drive 0 PWL(0 0 10u 0 100u 0 100.005u {vdd} 180u {vdd} 180.005u 0 220u 0 220.005u {vdd})
Vb1 b1_drive 0 PWL(0 0 10u 0 140u 0 140.005u {vdd} 180u {vdd} 180.005u 0 220u 0 220.005u {vdd})
Vb2 b2_drive 0 PWL(0 0 10u 0 100u 0 100.005u {vdd} 180u {vdd} 180.005u 0 260u 0 260.005u {vdd})
Vb3 b3_drive 0 PWL(0 0 10u {vdd} 60u {vdd} 60.005u 0 140u 0 140.005u {vdd} 180u {vdd} 180.005u 0 220u 0 220.005u {vdd})
Vb4 b4_drive 0 PWL(0 0 10u 0 100u 0 100.005u {vdd} 180u {vdd} 180.005u 0 260u 0 260.005u {vdd})
Vb5 b5_drive 0 PWL(0 0 10u 0 140u 0 140.005u {vdd} 180u {vdd} 180.005u 0 220u 0 220.005u {vdd})
Vb6 b6_drive 0 PWL(0 0 10u 0 60u 0 60.005u {vdd} 180u {vdd} 180.005u 0 260u 0 260.005u {vdd})
Vb7 b7_drive 0 PWL(0 0 10u 0 180u 0 180.005u {vdd})
Rb0 b0_drive b0 1k
Rb1 b1_drive b1 1k
Rb2 b2_drive b2 1k
Rb3 b3_drive b3 1k
Rb4 b4_drive b4 1k
Rb5 b5_drive b5 1k
Rb6 b6_drive b6 1k
Rb7 b7_drive b7 1k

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
save v(vdd) v(out) v(xdut.xbias.rb) i(vdd) i(vref) v(check_rblo) v(check_rbhi)
+ v(b0_drive) v(b1_drive) v(b2_drive) v(b3_drive) v(b4_drive) v(b5_drive) v(b6_drive) v(b7_drive)
tran 20n 300u uic

* CODE, CURRENT AND ALIVE FLAG
let half = 0.5*v(vdd)
let code = (v(b0_drive) gt half) + 2*(v(b1_drive) gt half) + 4*(v(b2_drive) gt half) + 8*(v(b3_drive) gt half)
let code = code + 16*(v(b4_drive) gt half) + 32*(v(b5_drive) gt half) + 64*(v(b6_drive) gt half) + 128*(v(b7_drive) gt half)
let out = v(out)
let itotal = -i(vdd) - i(vref)
let rb = v(xdut.xbias.rb)
let alive = (rb gt v(check_rblo)) and (rb lt v(check_rbhi))
wrdata function.dat code out itotal alive
wrdata current.dat code out itotal alive
.endc
.end
