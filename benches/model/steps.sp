ginra one-hot steps at lad and the code 127 to 128 step into 20 pF

* ginra/model.py fills in <lad> and <rb> from its probe table before the run, and cells.spice
* is signoff's netlist, which defines ginra.
.include header.spice
.include cells.spice
.include checks.inc

.option rshunt=1e14

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 100

* CODE SEQUENCE
* Code 128 at t = 0, where the draw check's operating point is taken, then 0, then one more bit set
* every hold (1, 3, 7 ... 255), so that each of those edges moves one leg alone. Then 127 and the
* step to 128.
.param edge = 5n
.param hold = 20u
.param first = {2*hold}
.param down = {first + 8*hold}
.param major = {down + 1.5*hold}
.param stop = {major + 1.5*hold}
Vd0 d0 0 PWL(0 0 {first} 0 {first+edge} {vdd} {major} {vdd} {major+edge} 0)
Vd1 d1 0 PWL(0 0 {first+hold} 0 {first+hold+edge} {vdd} {major} {vdd} {major+edge} 0)
Vd2 d2 0 PWL(0 0 {first+2*hold} 0 {first+2*hold+edge} {vdd} {major} {vdd} {major+edge} 0)
Vd3 d3 0 PWL(0 0 {first+3*hold} 0 {first+3*hold+edge} {vdd} {major} {vdd} {major+edge} 0)
Vd4 d4 0 PWL(0 0 {first+4*hold} 0 {first+4*hold+edge} {vdd} {major} {vdd} {major+edge} 0)
Vd5 d5 0 PWL(0 0 {first+5*hold} 0 {first+5*hold+edge} {vdd} {major} {vdd} {major+edge} 0)
Vd6 d6 0 PWL(0 0 {first+6*hold} 0 {first+6*hold+edge} {vdd} {major} {vdd} {major+edge} 0)
Vd7 d7 0 PWL(0 {vdd} {hold} {vdd} {hold+edge} 0 {first+7*hold} 0 {first+7*hold+edge} {vdd}
+ {down} {vdd} {down+edge} 0 {major} 0 {major+edge} {vdd})
Rb0 d0 b0 1k
Rb1 d1 b1 1k
Rb2 d2 b2 1k
Rb3 d3 b3 1k
Rb4 d4 b4 1k
Rb5 d5 b5 1k
Rb6 d6 b6 1k
Rb7 d7 b7 1k

* POWER-DOWN HELD LOW
Vpd pd_drive 0 0
Rpd pd_drive pd 1k

* DAC AND LOAD, FB JOINED TO OUT AT THE LOAD
Xdut vdd 0 vref pd b0 b1 b2 b3 b4 b5 b6 b7 out out ginra
Cload out 0 20p

.tran 10n {stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(out) v(<lad>)
+ v(<rb>) v(check_rblo) v(check_rbhi)

* STEPS
run
let half = 0.5*v(vdd)
let code = (v(d0) gt half) + 2*(v(d1) gt half) + 4*(v(d2) gt half) + 8*(v(d3) gt half)
+ + 16*(v(d4) gt half) + 32*(v(d5) gt half) + 64*(v(d6) gt half) + 128*(v(d7) gt half)
let out = v(out)
let lad = v(<lad>)
let rb = v(<rb>)
let alive = (rb gt v(check_rblo)) and (rb lt v(check_rbhi))
wrdata steps.dat code out lad alive

* DRAW CHECK
* The operating point at code 128 is solved after the transient, to 1 nV as in the sweep, so that
* the transient keeps the header's tolerances.
option reltol=1e-7 vntol=1e-9
op
let half = 0.5*v(vdd)
let code = (v(d0) gt half) + 2*(v(d1) gt half) + 4*(v(d2) gt half) + 8*(v(d3) gt half)
+ + 16*(v(d4) gt half) + 32*(v(d5) gt half) + 64*(v(d6) gt half) + 128*(v(d7) gt half)
let lad = v(<lad>)
let rb = v(<rb>)
let alive = (rb gt v(check_rblo)) and (rb lt v(check_rbhi))
wrdata steps_op.dat code lad alive
.endc
.end
