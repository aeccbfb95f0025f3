ginra buffer schematic, loop gain of each regulated cascode, opened at its regulator's gate

* signoff runs no deck that leaves its listed cells out, so this one runs under ngspice by hand, with
* the corner's model, temperature and parameter lines of a signoff run deck put after the title.
.include ../cells/bias.spice
.include checks.inc

* SUPPLY, BIAS AND INPUT
Vdd vdd 0 {vdd}
Xbias ibias vdd 0 bias
Vlevel inp 0 0

* BUFFER IN UNITY GAIN, BOTH REGULATOR GATES OPENED
* A copy of the buffer's schematic with XMR3 and XMR4 taking their gates from ports. It must be
* kept equal to the cell's devices. Each injection source sits in front of a gate, so the voltage
* ratio alone gives the loop gain, and at DC both loops stay closed.
Xdut inp out out ibias vdd 0 gate3 d3 gate4 n4 buffer_open
Vinj3 gate3 d3 dc 0 ac 0
Vinj4 gate4 n4 dc 0 ac 0
Cload out 0 20p

.subckt buffer_open inp inn out ibias vdd vss gate3 d3 gate4 n4
XMPB1 ibias ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPB2 ibias ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPT1 tail ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPT2 tail ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPT3 tail ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO1 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO2 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO3 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO4 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO5 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO6 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO7 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO8 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO9 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO10 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO11 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO12 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO13 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO14 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO15 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO16 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO17 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO18 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO19 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO20 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO21 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO22 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO23 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO24 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO25 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO26 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO27 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO28 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO29 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO30 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO31 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO32 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO33 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPO34 out ibias vdd vdd sg13_lv_pmos w=2u l=2u
XM1a out1 inp tail vdd sg13_lv_pmos w=2u l=10.5u
XM1b out1 inp tail vdd sg13_lv_pmos w=2u l=10.5u
XM2a d3c inn tail vdd sg13_lv_pmos w=2u l=10.5u
XM2b d3c inn tail vdd sg13_lv_pmos w=2u l=10.5u
XM3a d3 d3c vss vss sg13_lv_nmos w=1u l=20u
XM3b d3 d3c vss vss sg13_lv_nmos w=1u l=20u
XM4a n4 d3c vss vss sg13_lv_nmos w=1u l=20u
XM4b n4 d3c vss vss sg13_lv_nmos w=1u l=20u
XM3Ca d3c cascode3 d3 vss sg13_lv_nmos w=4u l=3u
XM3Cb d3c cascode3 d3 vss sg13_lv_nmos w=4u l=3u
XM4Ca out1 cascode4 n4 vss sg13_lv_nmos w=4u l=3u
XM4Cb out1 cascode4 n4 vss sg13_lv_nmos w=4u l=3u
XMPR3 cascode3 ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMPR4 cascode4 ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMR3 cascode3 gate3 vss vss sg13_lv_nmos w=7u l=4u
XMR4 cascode4 gate4 vss vss sg13_lv_nmos w=7u l=4u
XM6 out out1 vss vss sg13_lv_nmos w=12u l=0.26u ng=3
XRZ1 out1 rz1 vss rhigh w=1u l=28.3u b=0
XRZ2 rz1 rz2 vss rhigh w=1u l=28.3u b=0
XRZ3 rz2 rz3 vss rhigh w=1u l=28.3u b=0
XRZ4 rz3 rz4 vss rhigh w=1u l=28.3u b=0
XRZ5 rz4 rz5 vss rhigh w=1u l=28.3u b=0
XRZ6 rz5 nz vss rhigh w=1u l=28.3u b=0
XCC nz out cap_cmim w=36.5u l=36.5u
.ends buffer_open

.control
set num_threads=1
op
let lsb_value = v(check_lsb)
set lsb = "$&lsb_value"

* LEVELS OF CODES 8, 128 AND 255, ONE LOOP AT A TIME
foreach code 8 128 255
  let level = $code*$lsb
  alter vlevel dc = $&level
  foreach loop 3 4
    if $loop = 3
      alter vinj3 ac = 1
      alter vinj4 ac = 0
    else
      alter vinj3 ac = 0
      alter vinj4 ac = 1
    end
    op
    let rb = v(xbias.rb)
    let error = abs(v(out) - $code*v(check_lsb))/v(check_lsb)
    echo "code $code operating point: rb $&rb V, output error $&error LSB"
    ac dec 40 10 1g
    if $loop = 3
      let gain = -v(d3)/v(gate3)
    else
      let gain = -v(n4)/v(gate4)
    end
    let gain_db = db(gain)
    let gain_phase = 180/pi*cph(gain)
    let unity = -1
    let phase = -999
    meas ac unity when gain_db=0 fall=1
    meas ac phase find gain_phase when gain_db=0 fall=1
    let dc_gain = gain_db[0]
    let margin = 180 + phase
    echo "code $code loop $loop: dc gain $&dc_gain dB, unity gain at $&unity Hz, margin $&margin deg"
  end
end
.endc
.end
