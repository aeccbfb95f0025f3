ginra buffer loop gain into 20 pF at codes 8, 128 and 255

.include ../cells/ginra.spice
.include checks.inc

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 100

* CODE PINS
* Each bit level is 0 or 1 and is scaled by vdd, so the control block sets a code with alter alone.
Vbit0 bit0 0 0
Vbit1 bit1 0 0
Vbit2 bit2 0 0
Vbit3 bit3 0 0
Vbit4 bit4 0 0
Vbit5 bit5 0 0
Vbit6 bit6 0 0
Vbit7 bit7 0 0
Bb0 b0_drive 0 V = v(vdd) * v(bit0)
Bb1 b1_drive 0 V = v(vdd) * v(bit1)
Bb2 b2_drive 0 V = v(vdd) * v(bit2)
Bb3 b3_drive 0 V = v(vdd) * v(bit3)
Bb4 b4_drive 0 V = v(vdd) * v(bit4)
Bb5 b5_drive 0 V = v(vdd) * v(bit5)
Bb6 b6_drive 0 V = v(vdd) * v(bit6)
Bb7 b7_drive 0 V = v(vdd) * v(bit7)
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

* DAC WITH THE LOOP OPENED AT FB
* The injection source sits in front of a gate, so the voltage ratio alone gives the loop gain.
Xdut vdd 0 vref pd b0 b1 b2 b3 b4 b5 b6 b7 fb out ginra
Vinj fb out dc 0 ac 1
Cload out 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set passed = 1

* CODES 8, 128 AND 255
* The loop gain figure leaves out code 8, where the output device is in triode and A2 is below 1.
* Each code gets fresh defaults before its measures, because a failed measure keeps its old value.
set margins = ( )
set gains = ( )
foreach code 8 128 255
  foreach bit 0 1 2 3 4 5 6 7
    let level = floor($code/2^$bit) - 2*floor($code/2^($bit+1))
    alter vbit$bit dc = $&level
  end
  op
  let rb = v(xdut.xbias.rb)
  let error = abs(v(out) - $code*v(check_lsb))/v(check_lsb)
  let alive = (rb gt v(check_rblo)) and (rb lt v(check_rbhi)) and (error lt 5)
  echo "code $code operating point: rb $&rb V, output error $&error LSB, alive $&alive"
  if alive = 0
    set passed = 0
  end
  ac dec 40 10 100meg
  let loop = -v(out)/v(fb)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  * The braces end the variable name, because ngspice reads $code.dat as a variable called code.dat.
  wrdata stability_{$code}.dat loop_db loop_phase
  let unity = -1
  let phase = -999
  meas ac unity when loop_db=0 fall=1
  meas ac phase find loop_phase when loop_db=0 fall=1
  let dc_gain = loop_db[0]
  if (unity le 0) or (dc_gain le 0)
    set passed = 0
  end
  let margin = 180 + phase
  set margins = ( $margins $&margin )
  if $code > 8
    set gains = ( $gains $&dc_gain )
  end
  echo "code $code loop: dc gain $&dc_gain dB, unity gain at $&unity Hz, margin $&margin deg"
end

* WORST MARGIN AND LOOP GAIN
* A code whose operating point or measure failed leaves the figure unprinted, so the row fails.
if $passed = 1
  compose margin_list values $margins
  let pm_deg = vecmin(margin_list)
  print pm_deg
  compose gain_list values $gains
  let loop_db = vecmin(gain_list)
  print loop_db
else
  echo "stability: a code failed its checks, no figure printed"
end
.endc
.end
