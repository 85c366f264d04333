sample_switch differential hold droop and its cause

* supplies and the bottom plates' common mode
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vvcm vcm 0 {vref/2}

* inputs: +1.0 V differential full scale while tracking, swapped within 100 ns of the sampling
* edge, so each switch holds 1.0 V across it for the rest of the run
Vinp vinp_src 0 PWL(0 {vcm_in} 0.2u {vcm_in} 0.4u {vcm_in + 0.5} 2.05u {vcm_in + 0.5} 2.15u {vcm_in - 0.5})
Vinn vinn_src 0 PWL(0 {vcm_in} 0.2u {vcm_in} 0.4u {vcm_in - 0.5} 2.05u {vcm_in - 0.5} 2.15u {vcm_in + 0.5})
Rsourcep vinp_src vinp 1k
Rsourcen vinn_src vinn 1k

* TRACK from clock_gate: one 1.5 us sampling phase, falling at 2 us; the run starts in hold so the
* bootstrap caps are charged from the operating point
Vtrack track_src 0 PULSE(0 {vdd} 0.5u 0.2n 0.2n 1.5u 100u 1)
Rtrack track_src track 500

Xswitchp vinp topp track vdd vss sample_switch
Xswitchn vinn topn track vdd vss sample_switch
Xarrayp topp vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm dac_array
Xarrayn topn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm dac_array
Ccomparatorp topp 0 10f
Ccomparatorn topn 0 10f

* circuit leakage: the same switches in hold, tops forced to the held values through sense sources
Vleakinp leak_inp 0 {vcm_in - 0.5}
Vleakinn leak_inn 0 {vcm_in + 0.5}
Vleaktopp leak_topp_src 0 {vcm_in + 0.5}
Vleaktopn leak_topn_src 0 {vcm_in - 0.5}
Vsensep leak_topp_src leak_topp 0
Vsensen leak_topn_src leak_topn 0
Xleakp leak_inp leak_topp vss vdd vss sample_switch
Xleakn leak_inn leak_topn vss vdd vss sample_switch

* start the held tops at the common mode: in hold they reach the supplies only through the off
* switches (pA), which the operating point cannot resolve at ff_hot; its fallback would then keep
* gmin on every node for the whole run, 513 nodes on each top plate
.ic v(topp)={vcm_in} v(topn)={vcm_in}

.tran 2n 8u
.control
set num_threads=1
save v(topp) v(topn) i(vsensep) i(vsensen)

* read the feedthrough of the input swap, then the droop up to the last decision, 5.5 us after the
* sampling edge at 2 us
let lsb = 2.0 / 1024
let c_top = 512 * 2.13e-15 + 35e-15
let t_start = 2.2u
let t_end = 7.5u

run
let diff = v(topp) - v(topn)
meas tran held_edge find diff at=2.04u
meas tran held_start find diff at=2.2u
meas tran held_end find diff at=7.5u
let feedthrough_lsb = (held_start - held_edge) / lsb
let droop_lsb = abs(held_end - held_start) / lsb
let droop_signed_lsb = (held_end - held_start) / lsb

* leakage of the held tops in hold, and the droop it alone would make
meas tran leak_p avg i(vsensep) from=2.2u to=7.5u
meas tran leak_n avg i(vsensen) from=2.2u to=7.5u
let leak_p_pa = leak_p * 1e12
let leak_n_pa = leak_n * 1e12
let droop_leakage_lsb = ((leak_p - leak_n) / c_top) * (t_end - t_start) / lsb
print feedthrough_lsb droop_lsb droop_signed_lsb leak_p_pa leak_n_pa droop_leakage_lsb
.endc
.end
