* operating point of the tdc and clock_gate leaves at full supply

vdd vdd 0 {vdd}
vss vss 0 0

* idle inputs: CLK low, comparators reset, TRIM_TDC at 5
vclk clk 0 0
vse sample_en 0 0
ven cmp_en 0 {vdd}
vstart start 0 0
vstop stop 0 0
vt0 trim0 0 {vdd}
vt1 trim1 0 0
vt2 trim2 0 {vdd}
vt3 trim3 0 0

xcg clk sample_en cmp_en ck_cmp track track_bot track_bot_b tdc_clr vdd vss clock_gate
xtdc start stop tdc_clr trim0 trim1 trim2 trim3 t1 t2 t3 t4 t5 t6 t7 t8 vdd vss tdc

.control
set num_threads=1
op

* report the idle levels: both lines ready, no T set, clear low
let vh = v(vdd) / 2
let lines_idle = (v(xtdc.sg0) gt vh) * (v(xtdc.pg0) gt vh) * (v(xtdc.sg9) gt vh) * (v(xtdc.pg9) gt vh)
let t_set = (v(t1) gt vh) + (v(t2) gt vh) + (v(t3) gt vh) + (v(t4) gt vh)
let t_set = t_set + (v(t5) gt vh) + (v(t6) gt vh) + (v(t7) gt vh) + (v(t8) gt vh)
let clr_v = v(tdc_clr)
echo "tdc_lines_idle = $&lines_idle"
echo "tdc_t_set_at_op = $&t_set"
echo "tdc_clr_at_op_v = $&clr_v"
.endc
.end
