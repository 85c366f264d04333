vcm_divider taps, power and decoupling

* reference from the bench
Vref vref_src 0 {vref}
Rref vref_src vref 100
Vvss vss 0 0
Vvdd vdd 0 {vdd}
Vkick kick 0 DC 0 AC 1

Xdivider vref vcm vrp vrn vtp vtn vss vcm_divider

* loads: replica and trim inputs, wiring on VCM, and the twenty bottom-plate switches parked on
* VCM, whose off VREF and VSS switches leak into it
Cvrp vrp 0 5f
Cvrn vrn 0 5f
Cvtp vtp 0 5f
Cvtn vtn 0 5f
Cvcm vcm 0 30f
Xswitch0 bottom0 vss vss vss vref vcm vdd vss dac_switch
Xswitch1 bottom1 vss vss vss vref vcm vdd vss dac_switch
Xswitch2 bottom2 vss vss vss vref vcm vdd vss dac_switch
Xswitch3 bottom3 vss vss vss vref vcm vdd vss dac_switch
Xswitch4 bottom4 vss vss vss vref vcm vdd vss dac_switch
Xswitch5 bottom5 vss vss vss vref vcm vdd vss dac_switch
Xswitch6 bottom6 vss vss vss vref vcm vdd vss dac_switch
Xswitch7 bottom7 vss vss vss vref vcm vdd vss dac_switch
Xswitch8 bottom8 vss vss vss vref vcm vdd vss dac_switch
Xswitch9 bottom9 vss vss vss vref vcm vdd vss dac_switch
Xswitch10 bottom10 vss vss vss vref vcm vdd vss dac_switch
Xswitch11 bottom11 vss vss vss vref vcm vdd vss dac_switch
Xswitch12 bottom12 vss vss vss vref vcm vdd vss dac_switch
Xswitch13 bottom13 vss vss vss vref vcm vdd vss dac_switch
Xswitch14 bottom14 vss vss vss vref vcm vdd vss dac_switch
Xswitch15 bottom15 vss vss vss vref vcm vdd vss dac_switch
Xswitch16 bottom16 vss vss vss vref vcm vdd vss dac_switch
Xswitch17 bottom17 vss vss vss vref vcm vdd vss dac_switch
Xswitch18 bottom18 vss vss vss vref vcm vdd vss dac_switch
Xswitch19 bottom19 vss vss vss vref vcm vdd vss dac_switch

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
