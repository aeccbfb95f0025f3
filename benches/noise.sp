ginra output noise over 0.05 to 150 Hz at codes 8, 128 and 255

.include ../cells/ginra.spice
.include checks.inc

* ngspice refuses .noise under KLU, so Sparse is set here whatever the site's default.
.option sparse

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
* The ac value only names vref as the noise input, and the figures are all output noise.
Vref vref_source 0 dc {vref} ac 1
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

* DAC AND LOAD, FB JOINED TO OUT AT THE LOAD
Xdut vdd 0 vref pd b0 b1 b2 b3 b4 b5 b6 b7 out out ginra
Cload out 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set passed = 1

* CODES 8, 128 AND 255
set totals = ( )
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
    noise v(out) vref dec 50 0.05 150
    let total_uv = onoise_total*1e6
    echo "code $code: output noise $&total_uv uV rms over 0.05 to 150 Hz"
    if total_uv gt 0
      set totals = ( $totals $&total_uv )
      let noise_uv_$code = total_uv
      print noise_uv_$code
    else
      set passed = 0
    end
    setplot previous
    let density = onoise_spectrum
    wrdata noise_{$code}.dat density

    * DENSITY AT 1 HZ AND 100 HZ
    if $code = 128
      noise v(out) vref dec 1 1 100
      setplot previous
      let density_nv_1hz = onoise_spectrum[0]*1e9
      let density_nv_100hz = onoise_spectrum[2]*1e9
      print density_nv_1hz
      print density_nv_100hz
    end
  end
end

* WORST CODE
if $passed = 1
  compose total_list values $totals
  let noise_uv = vecmax(total_list)
  print noise_uv
else
  echo "noise: a code failed its checks, no worst figure printed"
end
.endc
.end
