rhigh ladder unit thermal noise against 4kTR

* ONE LADDER UNIT
* The unit carries no DC, so its flicker term is zero and only thermal noise is left at v(n).
Itest 0 n dc 0 ac 1
XRunit n 0 0 rhigh w=4.7u l=1329u b=0

* The circuit temperature is read back from the simulator, so the expected noise follows the corner.
Btemp celsius 0 V = temper

* ngspice refuses .noise under KLU.
.option sparse

.control
set num_threads=1

* RESISTANCE AT 10 HZ
* The unit's own capacitance only bends its impedance above a few kHz.
op
let celsius = v(celsius)
set celsius = $&celsius
ac lin 1 10 10
let r_ohm = real(v(n))
set r_ohm = $&r_ohm

* NOISE DENSITY AT 10 HZ
* Two points, because a one-point run leaves no totals plot and setplot previous then lands elsewhere.
noise v(n) itest lin 2 10 20
setplot previous
let density = onoise_spectrum[0]

let thermal = sqrt(4*boltz*($celsius + 273.15)*$r_ohm)
let rhigh_r_kohm = $r_ohm/1e3
let rhigh_noise_nv = density*1e9
let rhigh_thermal_nv = thermal*1e9
echo "rhigh unit at $celsius C: R $&rhigh_r_kohm kohm, noise $&rhigh_noise_nv nV/rtHz, 4kTR gives $&rhigh_thermal_nv nV/rtHz"

if ($r_ohm gt 0) and (density ge 0)
  let rhigh_noise_ratio = density/thermal
  print rhigh_r_kohm
  print rhigh_noise_nv
  print rhigh_thermal_nv
  print rhigh_noise_ratio
else
  echo "rhigh_noise: no resistance or no noise read, no figure printed"
end
.endc
.end
