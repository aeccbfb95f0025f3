.include ladder.spice
.include bitswitch.spice
.include buffer.spice
.include bias.spice

.subckt ginra_open vdd vss vref b0 b1 b2 b3 b4 b5 b6 b7 fb out

* BIT SWITCHES
Xsw0 b0 leg0 vref vdd vss bitswitch
Xsw1 b1 leg1 vref vdd vss bitswitch
Xsw2 b2 leg2 vref vdd vss bitswitch
Xsw3 b3 leg3 vref vdd vss bitswitch
Xsw4 b4 leg4 vref vdd vss bitswitch
Xsw5 b5 leg5 vref vdd vss bitswitch
Xsw6 b6 leg6 vref vdd vss bitswitch
Xsw7 b7 leg7 vref vdd vss bitswitch

* The terminating leg gets the same cell with its code held low, so its Ron equals every other leg's.
Xswt vss term vref vdd vss bitswitch

* LADDER
Xlad leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 term lad vss ladder

* BUFFER AND BIAS
Xbuf lad fb out ibias vdd vss buffer
Xbias ibias vdd vss bias

* WIRE LOADS
* The blocks are extracted, the routing between them is not drawn yet. The floorplan puts five
* switches at the ladder's top end and four at its bottom end, the buffer and bias beside the
* bottom end, and vref on a 10 um Metal2 rail to both ends. With Magic's Metal2 figures (18.2 aF/um2
* and 34.8 aF/um of edge, 88 mohm/sq) the 1.4 mm rail is 255 + 97 fF and 12 ohm, a leg of up to
* 50 um at 0.5 um is 0.5 + 3.5 fF and 9 ohm, and lad, out and ibias run about 100, 100 and 30 um.
* The resistances are left out, because the rail's is in series with the reference's own 100 ohm
* and a leg's is 2 % of the switch's Ron budget.
XCw_vref vref vss cparasitic c=350f
XCw_leg0 leg0 vss cparasitic c=4f
XCw_leg1 leg1 vss cparasitic c=4f
XCw_leg2 leg2 vss cparasitic c=4f
XCw_leg3 leg3 vss cparasitic c=4f
XCw_leg4 leg4 vss cparasitic c=4f
XCw_leg5 leg5 vss cparasitic c=4f
XCw_leg6 leg6 vss cparasitic c=4f
XCw_leg7 leg7 vss cparasitic c=4f
XCw_term term vss cparasitic c=4f
XCw_lad lad vss cparasitic c=8f
XCw_out out vss cparasitic c=8f
XCw_ibias ibias vss cparasitic c=3f
.ends ginra_open

.subckt ginra vdd vss vref b0 b1 b2 b3 b4 b5 b6 b7 out
Xcore vdd vss vref b0 b1 b2 b3 b4 b5 b6 b7 out out ginra_open
.ends ginra
