ginra supply rejection over 1 Hz to 100 kHz at codes 8, 128 and 255

.include ../cells/ginra.spice
.include checks.inc

* SUPPLY AND REFERENCE
Vdd vdd 0 dc {vdd} ac 1
Vref vref_source 0 {vref}
Rref vref_source vref 100

* CODE PINS
* Each bit level is 0 or 1 and is scaled by vdd, so the control block sets a code with alter alone.
* The high pins carry the supply's ac as well, as logic on the same supply would.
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

* DAC AND LOAD, FB JOINED TO OUT AT THE LOAD
Xdut vdd 0 vref pd b0 b1 b2 b3 b4 b5 b6 b7 out out ginra
Cload out 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set passed = 1

* CODES 8, 128 AND 255
* Rejection is -20 log |v(out)/v(vdd)| with 1 V of ac on the supply, so a positive figure is rejected.
* Each code gets fresh defaults before its measures, because a failed measure keeps its old value.
set rejections_50hz = ( )
set rejections_1khz = ( )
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
  else
    ac dec 50 1 100k
    let rejection = -db(v(out)/v(vdd))
    let at_50hz = -999
    let at_1khz = -999
    meas ac at_50hz find rejection at=50
    meas ac at_1khz find rejection at=1k
    if (at_50hz gt -999) and (at_1khz gt -999)
      set rejections_50hz = ( $rejections_50hz $&at_50hz )
      set rejections_1khz = ( $rejections_1khz $&at_1khz )
      let psrr_db_50hz_$code = at_50hz
      let psrr_db_1khz_$code = at_1khz
      print psrr_db_50hz_$code
      print psrr_db_1khz_$code
    else
      set passed = 0
    end
    wrdata psrr_{$code}.dat rejection
  end
end

* WORST CODE
if $passed = 1
  compose list_50hz values $rejections_50hz
  let psrr_db_50hz = vecmin(list_50hz)
  print psrr_db_50hz
  compose list_1khz values $rejections_1khz
  let psrr_db_1khz = vecmin(list_1khz)
  print psrr_db_1khz
else
  echo "psrr: a code failed its checks, no worst figure printed"
end
.endc
.end
