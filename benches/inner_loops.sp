ginra buffer schematic, loop gain of each regulated cascode, opened at its regulator's gate

* signoff runs no deck that leaves its listed cells out, so this one runs under ngspice by hand, with
* the corner's model, temperature and parameter lines of a signoff run deck put after the title.
* `make inner-loops` writes the opened copy of the buffer from its schematic first.
.include ../cells/bias.spice
.include checks.inc

* SUPPLY, BIAS AND INPUT
Vdd vdd 0 {vdd}
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Xbias ibias pd vdd 0 bias
Vlevel inp 0 0

* BUFFER IN UNITY GAIN, BOTH REGULATOR GATES OPENED
* The opened copy takes XMR3's and XMR4's gates from ports. Each injection source sits in front of
* a gate, so the voltage ratio alone gives the loop gain, and at DC both loops stay closed.
.include ../build/inner_loops/buffer_open.spice
Xdut inp out out ibias pd vdd 0 gate3 d3 gate4 n4 buffer_open
Vinj3 gate3 d3 dc 0 ac 0
Vinj4 gate4 n4 dc 0 ac 0
Cload out 0 20p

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
