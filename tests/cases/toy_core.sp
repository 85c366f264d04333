Behavioural stand-in for the comparator and TDC, used only to test the trim software
* Input offset 2.3 mV, trim step 0.4 mV a code, TDC reading error 0.9 code less 0.125 a code.
.param vdd=1.2 lsb={1.0/512}
vinp inp 0 dc 0.6
vinn inn 0 dc 0.6
vtrim_cmp0 c0 0 dc 0
vtrim_cmp1 c1 0 dc 0
vtrim_cmp2 c2 0 dc 0
vtrim_cmp3 c3 0 dc 0
vtrim_cmp4 c4 0 dc 0
vtrim_cmp5 c5 0 dc 0
vtrim_tdc0 d0 0 dc 0
vtrim_tdc1 d1 0 dc 0
vtrim_tdc2 d2 0 dc 0
vtrim_tdc3 d3 0 dc 0
btrim code 0 v = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) - 32*v(c5)) / {vdd}
bdelay dcode 0 v = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3)) / {vdd}
bres res 0 v = v(inp) - v(inn) - 2.3m + 0.4m * v(code)
bdec dec 0 v = v(res) > 0 ? {vdd} : 0
bmag mag 0 v = abs(v(res)) / {lsb} + 1e-9
.func tk(k) {vdd} * (v(mag) < 32 * pow(2, 0.9 - 0.125 * v(dcode) - (k - 1)) ? 1 : 0)
bt1 t1 0 v = tk(1)
bt2 t2 0 v = tk(2)
bt3 t3 0 v = tk(3)
bt4 t4 0 v = tk(4)
bt5 t5 0 v = tk(5)
bt6 t6 0 v = tk(6)
bt7 t7 0 v = tk(7)
bt8 t8 0 v = tk(8)
.end
