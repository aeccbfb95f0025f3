.include ladder.spice
.include bitswitch.spice
.include buffer.spice
.include bias.spice

* fb is the buffer's inverting input, joined to out at the load so that the wire to the load sits
* inside the loop.
.subckt ginra vdd vss vref pd b0 b1 b2 b3 b4 b5 b6 b7 fb out

* BIT SWITCHES
Xsw0 b0 pd leg0 vref vdd vss bitswitch
Xsw1 b1 pd leg1 vref vdd vss bitswitch
Xsw2 b2 pd leg2 vref vdd vss bitswitch
Xsw3 b3 pd leg3 vref vdd vss bitswitch
Xsw4 b4 pd leg4 vref vdd vss bitswitch
Xsw5 b5 pd leg5 vref vdd vss bitswitch
Xsw6 b6 pd leg6 vref vdd vss bitswitch
Xsw7 b7 pd leg7 vref vdd vss bitswitch

* The terminating leg gets the same cell with its code held low, so its Ron equals every other leg's.
Xswt vss pd term vref vdd vss bitswitch

* LADDER
Xlad leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 term lad vss ladder

* BUFFER AND BIAS
Xbuf lad fb out ibias pd vdd vss buffer
Xbias ibias pd vdd vss bias

.ends ginra

