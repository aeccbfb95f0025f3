ginra buffer, regulated-cascode loops after a 1 mV step on ibias at the levels of codes 8, 128 and 255

.include ../cells/bias.spice
.include checks.inc

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Xbias ibias pd vdd 0 bias

* INPUT LEVEL
Vlevel inp 0 0

* STEP ON IBIAS
* 1 nF holds the step on ibias for far longer than the run (the diode's conductance is a few uS),
* so every current source steps by about 3 % within its 1 ns edge and then stays. The step reaches
* cascode3 and cascode4 through XMPR3 and XMPR4 at once, inside the regulated-cascode loops.
Vkick kick 0 dc 0 pulse(0 1m 1u 1n 1n 1 2)
Ckick kick ibias 1n

* BUFFER IN UNITY GAIN
Xdut inp out out ibias pd vdd 0 buffer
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
* Overshoot is the peak beyond the settled level over the settled move, in percent. Each level gets
* fresh defaults before its measures, because a failed measure keeps its old value.
set overshoots = ( )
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
  tran 2n 3u 0 2n
  wrdata buffer_inner_{$code}.dat v(xdut.cascode3) v(xdut.cascode4)
  foreach node cascode3 cascode4
    let before = -1
    let settled = -1
    let high = -1
    let low = -1
    meas tran before find v(xdut.$node) at=0.99u
    meas tran settled avg v(xdut.$node) from=2.8u to=3u
    meas tran high max v(xdut.$node) from=1u to=3u
    meas tran low min v(xdut.$node) from=1u to=3u
    let move = settled - before
    * A move under 0.1 mV is no step to judge, so the level fails rather than reading a ratio of noise.
    * A peak inside the settled level means that a measure failed.
    if (before le 0) or (settled le 0) or (abs(move) lt 1e-4) or (high lt settled) or (low gt settled)
      set passed = 0
      let overshoot = 0
    else
      if move gt 0
        let overshoot = 100*(high - settled)/move
      else
        let overshoot = 100*(settled - low)/(-move)
      end
    end
    set overshoots = ( $overshoots $&overshoot )
    echo "code $code $node: move $&move V, overshoot $&overshoot %"
  end
end

* WORST OVERSHOOT
if $passed = 1
  compose overshoot_list values $overshoots
  let overshoot_pct = vecmax(overshoot_list)
  print overshoot_pct
else
  echo "buffer_inner: a level failed its checks, no figure printed"
end
.endc
.end
