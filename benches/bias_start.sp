ginra bias start-up from its zero-current state, supply settled, sinking from the buffer at mid-scale

.include ../cells/bias.spice
.include ../cells/buffer.spice
.include checks.inc

* SUPPLY AND MID-SCALE INPUT
Vdd vdd 0 {vdd}
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Vmid mid 0 {vref/2}

* BIAS AND ITS LOAD
* The buffer runs at unity gain into its 20 pF, and its diode feeds ibias through the ammeter.
Xdut ibias pd vdd 0 bias
Vsink diode ibias 0
Xload mid out out diode pd vdd 0 buffer
Cload out 0 20p

* SINK WINDOW
.param sink_typical = 145n                     ; sunk current at tt, 1.2 V, 27 C
Vcheck_sinklo check_sinklo 0 {0.5*sink_typical}
Vcheck_sinkhi check_sinkhi 0 {2.5*sink_typical}

* DEAD STATE
* Held as in the whole DAC's dead-state bench: no uic, so the operating point clamps these nodes and
* the clamp is released at t = 0.
.ic v(xdut.n2)={vdd} v(xdut.n1)=0 v(xdut.rb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.rb) i(vsink) v(check_rblo) v(check_rbhi) v(check_sinklo) v(check_sinkhi)
tran 5n 20u

let rb = v(xdut.rb)
let rb_low = v(check_rblo)
let rb_high = v(check_rbhi)
let sink = i(vsink)
let sink_low = v(check_sinklo)
let sink_high = v(check_sinkhi)
wrdata bias_start.dat rb rb_low rb_high sink sink_low sink_high
.endc
.end
