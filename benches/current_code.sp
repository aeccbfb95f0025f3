ginra supply plus reference current over codes 0 to 255

.include ../cells/ginra.spice
.include checks.inc

* The same tight reltol and node shunt as the linearity sweep, for the same false solutions where
* many legs flip. The shunt adds about 1e-14 A a node, far below the pA resolution of the figure.
.option reltol=1e-5 rshunt=1e14

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 100

* CODE PINS
Vcode code 0 0
.include codes.inc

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
save v(code) v(out) i(vdd) i(vref) v(xdut.xbias.rb) v(check_rblo) v(check_rbhi)
dc vcode 0 255 1

let code = v(code)
let out = v(out)
let itotal = -i(vdd) - i(vref)
let rb = v(xdut.xbias.rb)
let alive = (rb gt v(check_rblo)) and (rb lt v(check_rbhi))
wrdata current_code.dat code out itotal alive

* WORST AND SPREAD
* A dead bias at any code, or a current that is not positive, leaves the figures unprinted.
let sound = vecmin(alive) * (vecmin(itotal) gt 0) * (length(code) eq 256)
if sound = 1
  let total_ua = 1e6*vecmax(itotal)
  let spread_ua = 1e6*(vecmax(itotal) - vecmin(itotal))
  let worst_code = vecmax(code * (itotal ge vecmax(itotal)))
  print total_ua
  print spread_ua
  print worst_code
else
  echo "current_code: bias not alive or current not positive at some code, no figure printed"
end
.endc
.end
