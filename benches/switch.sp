ginra bit switch on-resistance and off-leakage

.include ../cells/bitswitch.spice

* SUPPLY, REFERENCE, CODE AND PD
* The reference is held stiff, so its current is the switch's alone. pd stays low through the
* operating points and rises at 1 us in the transient.
Vdd vdd 0 {vdd}
Vpd pd_drive 0 PWL(0 0 1u 0 1.005u {vdd})
Rpd pd_drive pd 1k
Vref vref 0 {vref}
Vcode code_drive 0 0
Rcode code_drive code 1k

* LEG
* Ileg pushes 1 uA into the leg for the on-resistance, about the ladder's leg current, and is 0 for leakage.
Ileg 0 leg 0
Xsw code pd leg vref vdd 0 bitswitch

.control
set num_threads=1

* Each on-resistance is the leg voltage at 1 uA less that at 0 A, over 1 uA. The off gate leaks
* about 55 nA from the leg at fast, and a single point at 1 uA would read about 5 % low there.
* Every op starts a new plot (op1 to op4 in order), so the idle leg voltage is read from its own plot
* at full precision. A variable would keep six digits, 1 uV or 1 ohm at 1 uA.

* CODE LOW
alter ileg dc = 0
op
let leak = -i(vref)*1e9
set leak_low = $&leak
alter ileg dc = 1u
op
let ron = (v(leg) - op1.v(leg))/1u
set ron_vss = $&ron

* CODE HIGH
alter vcode dc = $&v(vdd)
alter ileg dc = 0
op
let leak = -i(vref)*1e9
set leak_high = $&leak
alter ileg dc = 1u
op
let ron = (v(leg) - op3.v(leg))/1u
set ron_vref = $&ron

* POWER-DOWN
* With code high and the leg unloaded, pd rises at 1 us, and the currents are averaged over the last
* 10 us of 21 us. The vdd current holds the gate current of the vss-side nMOS, which is held on.
alter ileg dc = 0
tran 10n 21u
meas tran pd_vref avg i(vref) from=11u to=21u
meas tran pd_vdd avg i(vdd) from=11u to=21u
meas tran pd_leg find v(leg) at=21u
let pd_vref_na = -pd_vref*1e9
let pd_vdd_na = -pd_vdd*1e9
let pd_leg_mv = pd_leg*1e3

echo "ron_vss_ohm = $ron_vss"
echo "ron_vref_ohm = $ron_vref"
echo "leak_low_na = $leak_low"
echo "leak_high_na = $leak_high"
echo "pd_vref_na = $&pd_vref_na"
echo "pd_vdd_na = $&pd_vdd_na"
echo "pd_leg_mv = $&pd_leg_mv"
.endc
.end
