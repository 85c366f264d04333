dac_array weight ratios from small-signal charge

* top plate driven at the input common mode with a 1 V test signal
Vtop top_src 0 DC {vcm_in} AC 1
Rtop top_src top 10

* each bottom plate held at VCM, its current read from its own source
VB0 b0_src 0 DC {vref/2}
RB0 b0_src b0 10
VB1 b1_src 0 DC {vref/2}
RB1 b1_src b1 10
VB2 b2_src 0 DC {vref/2}
RB2 b2_src b2 10
VB3 b3_src 0 DC {vref/2}
RB3 b3_src b3 10
VB4 b4_src 0 DC {vref/2}
RB4 b4_src b4 10
VB5 b5_src 0 DC {vref/2}
RB5 b5_src b5 10
VB6 b6_src 0 DC {vref/2}
RB6 b6_src b6 10
VB7 b7_src 0 DC {vref/2}
RB7 b7_src b7 10
VB8 b8_src 0 DC {vref/2}
RB8 b8_src b8 10
VB9 b9_src 0 DC {vref/2}
RB9 b9_src b9 10
VBD bd_src 0 DC {vref/2}
RBD bd_src bd 10

Xarray top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bd dac_array

.ac lin 1 1meg 1meg
.control
set num_threads=1
run

* capacitance of each weight from its charge per volt
let omega = 2 * pi * 1e6
let c_b0 = abs(imag(i(vb0))) / omega
let c_b1 = abs(imag(i(vb1))) / omega
let c_b2 = abs(imag(i(vb2))) / omega
let c_b3 = abs(imag(i(vb3))) / omega
let c_b4 = abs(imag(i(vb4))) / omega
let c_b5 = abs(imag(i(vb5))) / omega
let c_b6 = abs(imag(i(vb6))) / omega
let c_b7 = abs(imag(i(vb7))) / omega
let c_b8 = abs(imag(i(vb8))) / omega
let c_b9 = abs(imag(i(vb9))) / omega
let c_bd = abs(imag(i(vbd))) / omega

* ratio to the one-unit weight, and the worst deviation from its count
let ratio_240 = c_b0 / c_b9
let ratio_128 = c_b1 / c_b9
let ratio_64 = c_b2 / c_b9
let ratio_36 = c_b3 / c_b9
let ratio_20 = c_b4 / c_b9
let ratio_11 = c_b5 / c_b9
let ratio_6 = c_b6 / c_b9
let ratio_3 = c_b7 / c_b9
let ratio_2 = c_b8 / c_b9
let ratio_1 = c_b9 / c_b9
let ratio_dummy = c_bd / c_b9
let unit_ff = c_b9 * 1e15
let array_pf = (c_b0 + c_b1 + c_b2 + c_b3 + c_b4 + c_b5 + c_b6 + c_b7 + c_b8 + c_b9 + c_bd) * 1e12
let worst = abs(ratio_dummy - 1)
let error = abs(ratio_240 / 240 - 1)
if error > worst
  let worst = error
end
let error = abs(ratio_128 / 128 - 1)
if error > worst
  let worst = error
end
let error = abs(ratio_64 / 64 - 1)
if error > worst
  let worst = error
end
let error = abs(ratio_36 / 36 - 1)
if error > worst
  let worst = error
end
let error = abs(ratio_20 / 20 - 1)
if error > worst
  let worst = error
end
let error = abs(ratio_11 / 11 - 1)
if error > worst
  let worst = error
end
let error = abs(ratio_6 / 6 - 1)
if error > worst
  let worst = error
end
let error = abs(ratio_3 / 3 - 1)
if error > worst
  let worst = error
end
let error = abs(ratio_2 / 2 - 1)
if error > worst
  let worst = error
end
let ratio_error_pct = worst * 100
print ratio_240 ratio_128 ratio_64 ratio_36 ratio_20 ratio_11 ratio_6 ratio_3 ratio_2 ratio_1 ratio_dummy unit_ff array_pf ratio_error_pct
.endc
.end
