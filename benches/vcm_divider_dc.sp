vcm_divider taps, power and decoupling

* reference from the bench, with the array and switch loads on VCM
Vref vref_src 0 {vref}
Rref vref_src vref 100
Vvss vss 0 0
Vkick kick 0 DC 0 AC 1

Xdivider vref vcm vrp vrn vtp vtn vss vcm_divider

* loads: replica and trim inputs, 40 switch junctions and wiring on VCM
Cvrp vrp 0 5f
Cvrn vrn 0 5f
Cvtp vtp 0 5f
Cvtn vtn 0 5f
Cvcm vcm 0 50f

* AC probe: 1 A into VCM reads its impedance
Gkick 0 vcm kick 0 1

.control
set num_threads=1

* read the taps from the operating point
op
let vcm_v = v(vcm)
let vcm_error_mv = (v(vcm) - v(vref) / 2) * 1000
let vtop_mv = (v(vrp) - v(vrn)) * 1000
let vtop_error_pct = (vtop_mv / (v(vref) * 1000 / 16) - 1) * 100
let vtrim_mv = (v(vtp) - v(vtn)) * 1000
let vtrim_error_pct = (vtrim_mv / (v(vref) * 1000 / 40) - 1) * 100
let vrp_v = v(vrp)
let vrn_v = v(vrn)
let vtp_v = v(vtp)
let vtn_v = v(vtn)
let power_uw = -i(vref) * v(vref_src) * 1e6
print vcm_v vcm_error_mv vrp_v vrn_v vtp_v vtn_v vtop_mv vtop_error_pct vtrim_mv vtrim_error_pct power_uw

* decoupling on VCM at 10 MHz, and the move from a 2 mV kick behind 2.15 pF of top plate
ac dec 1 10meg 10meg
let vcm_decoupling_pf = 1 / (2 * pi * 10e6 * abs(v(vcm))) * 1e12
let kick_move_mv = 2 * 2.15 / (2.15 + vcm_decoupling_pf)
print vcm_decoupling_pf kick_move_mv
.endc
.end
