* CODE PINS
* Each pin takes its bit of the level on node code, through the 1 kohm of a driver.
Bb0 b0_drive 0 V = {vdd} * (floor(v(code)/1 + 0.01) - 2*floor(v(code)/2 + 0.01/2))
Bb1 b1_drive 0 V = {vdd} * (floor(v(code)/2 + 0.01/2) - 2*floor(v(code)/4 + 0.01/4))
Bb2 b2_drive 0 V = {vdd} * (floor(v(code)/4 + 0.01/4) - 2*floor(v(code)/8 + 0.01/8))
Bb3 b3_drive 0 V = {vdd} * (floor(v(code)/8 + 0.01/8) - 2*floor(v(code)/16 + 0.01/16))
Bb4 b4_drive 0 V = {vdd} * (floor(v(code)/16 + 0.01/16) - 2*floor(v(code)/32 + 0.01/32))
Bb5 b5_drive 0 V = {vdd} * (floor(v(code)/32 + 0.01/32) - 2*floor(v(code)/64 + 0.01/64))
Bb6 b6_drive 0 V = {vdd} * (floor(v(code)/64 + 0.01/64) - 2*floor(v(code)/128 + 0.01/128))
Bb7 b7_drive 0 V = {vdd} * (floor(v(code)/128 + 0.01/128) - 2*floor(v(code)/256 + 0.01/256))
Rb0 b0_drive b0 1k
Rb1 b1_drive b1 1k
Rb2 b2_drive b2 1k
Rb3 b3_drive b3 1k
Rb4 b4_drive b4 1k
Rb5 b5_drive b5 1k
Rb6 b6_drive b6 1k
Rb7 b7_drive b7 1k
