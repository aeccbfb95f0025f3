ginra buffer alone, loop gain into 20 pF at the levels of codes 8, 128 and 255

.include ../cells/bias.spice
.include checks.inc

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Xbias ibias pd vdd 0 bias

* LADDER AS SEEN FROM LAD
* One ladder unit is the ladder's output resistance and tracks the rhigh corner. Half of the
* ladder's 16 pF is taken to sit at lad.
Vlevel level 0 0
XRlad level inp 0 rhigh w=4.7u l=1329u b=0
Clad inp 0 8p

* BUFFER WITH THE LOOP OPENED AT FB
* The injection source sits in front of a gate, so the voltage ratio alone gives the loop gain.
Xdut inp fb out ibias pd vdd 0 buffer
Vinj fb out dc 0 ac 1
Cload out 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set passed = 1

* The reference levels exist only once an analysis has run.
op
let lsb_value = v(check_lsb)
set lsb = "$&lsb_value"

* LEVELS OF CODES 8, 128 AND 255
* Each level gets fresh defaults before its measures, because a failed measure keeps its old value.
set margins = ( )
foreach code 8 128 255
  let level = $code*$lsb
  alter vlevel dc = $&level
  op
  let rb = v(xbias.rb)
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
  wrdata buffer_loop_{$code}.dat loop_db loop_phase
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
  echo "code $code loop: dc gain $&dc_gain dB, unity gain at $&unity Hz, margin $&margin deg"
end

* WORST MARGIN
if $passed = 1
  compose margin_list values $margins
  let pm_deg = vecmin(margin_list)
  print pm_deg
else
  echo "buffer_loop: a level failed its checks, no figure printed"
end
.endc
.end
