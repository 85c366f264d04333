dac top-plate scale, weights and tracking gain
.include $ROOT/spice/cm_units.spice

* supplies, reference and divider
vdd vdd 0 {vdd}
vss vss 0 0
vref_source vref_src 0 {vref}
rref vref_src vref 2
xdivider vref vcm vrp vrn vtp vtn vss vcm_divider

* bench buffers for the clock and the controller's enables
.subckt bench_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.19p ad=0.19p ps=2.38u pd=2.38u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=4.38u pd=4.38u
.ends

* CLK is held high: with CMP_EN low it reaches no net of the sampling path, and its edges would
* only cost timesteps. SAMPLE_EN keeps the controller's timing, frame n sampling at 2 us + 2n us.
vclk clk_n 0 0
xbclk clk_n clk vdd vss bench_inv

* SAMPLE_EN high for three 500 ns cycles a frame, switching 1 ns after a CLK edge as from the
* controller
vse se_n 0 pwl(0 {vdd}
+ 0.501u {vdd} 0.5011u 0 2.001u 0 2.0011u {vdd}
+ 2.501u {vdd} 2.5011u 0 4.001u 0 4.0011u {vdd}
+ 4.501u {vdd} 4.5011u 0 6.001u 0 6.0011u {vdd}
+ 6.501u {vdd} 6.5011u 0 8.001u 0 8.0011u {vdd}
+ 8.501u {vdd} 8.5011u 0 10.001u 0 10.0011u {vdd})
xbse se_n sample_en vdd vss bench_inv

* CMP_EN held low: the comparator stays idle in its reset phase, and its kick is measured by
* comparator_kick
ven en_n 0 {vdd}
xben en_n cmp_en vdd vss bench_inv

* inputs through a 200 ohm source, stepped in the hold phase after each reading
vinp inp_src 0 pwl(0 {vcm_in - 0.45}
+ 2.3u {vcm_in - 0.45} 2.4u {vcm_in - 0.225}
+ 4.3u {vcm_in - 0.225} 4.4u {vcm_in}
+ 6.3u {vcm_in} 6.4u {vcm_in + 0.225}
+ 8.3u {vcm_in + 0.225} 8.4u {vcm_in + 0.45})
vinn inn_src 0 pwl(0 {vcm_in + 0.45}
+ 2.3u {vcm_in + 0.45} 2.4u {vcm_in + 0.225}
+ 4.3u {vcm_in + 0.225} 4.4u {vcm_in}
+ 6.3u {vcm_in} 6.4u {vcm_in - 0.225}
+ 8.3u {vcm_in - 0.225} 8.4u {vcm_in - 0.45})
rinp inp_src vinp 200
rinn inn_src vinn 200

* clock gate
xclk clk sample_en cmp_en ck_cmp track track_bot track_bot_b tdc_clr vdd vss clock_gate

* top-plate sampling
xsp vinp topp track vdd vss sample_switch
xsn vinn topn track vdd vss sample_switch

* tracking bottom plates of the 64-, 20- and 6-unit weights
xbp2 vinp bp2 track_bot vdd vss sample_switch
xbn2 vinn bn2 track_bot vdd vss sample_switch
xbp4 vinp bp4 track_bot vdd vss sample_switch
xbn4 vinn bn4 track_bot vdd vss sample_switch
xbp6 vinp bp6 track_bot vdd vss sample_switch
xbn6 vinn bn6 track_bot vdd vss sample_switch

* common-mode units, as in adc_analog
xcm topp topn track_bot track_bot_b vref vcm vdd vss cm_units

* capacitor arrays
xarp topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bpd dac_array
xarn topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bnd dac_array

* VCM to each switch and dummy through its own sense source
vcp0 vcm_p0 vcm 0
vcp1 vcm_p1 vcm 0
vcp2 vcm_p2 vcm 0
vcp3 vcm_p3 vcm 0
vcp4 vcm_p4 vcm 0
vcp5 vcm_p5 vcm 0
vcp6 vcm_p6 vcm 0
vcp7 vcm_p7 vcm 0
vcp8 vcm_p8 vcm 0
vcp9 vcm_p9 vcm 0
vcp10 bpd vcm 0
vcn0 vcm_n0 vcm 0
vcn1 vcm_n1 vcm 0
vcn2 vcm_n2 vcm 0
vcn3 vcm_n3 vcm 0
vcn4 vcm_n4 vcm 0
vcn5 vcm_n5 vcm 0
vcn6 vcm_n6 vcm 0
vcn7 vcm_n7 vcm 0
vcn8 vcm_n8 vcm 0
vcn9 vcm_n9 vcm 0
vcn10 bnd vcm 0

* bottom-plate switches, every weight at VCM
xswp0 bp0 vss vss vss vref vcm_p0 vdd vss dac_switch
xswp1 bp1 vss vss vss vref vcm_p1 vdd vss dac_switch
xswp2 bp2 vss vss track_bot vref vcm_p2 vdd vss dac_switch
xswp3 bp3 vss vss vss vref vcm_p3 vdd vss dac_switch
xswp4 bp4 vss vss track_bot vref vcm_p4 vdd vss dac_switch
xswp5 bp5 vss vss vss vref vcm_p5 vdd vss dac_switch
xswp6 bp6 vss vss track_bot vref vcm_p6 vdd vss dac_switch
xswp7 bp7 vss vss vss vref vcm_p7 vdd vss dac_switch
xswp8 bp8 vss vss vss vref vcm_p8 vdd vss dac_switch
xswp9 bp9 vss vss vss vref vcm_p9 vdd vss dac_switch
xswn0 bn0 vss vss vss vref vcm_n0 vdd vss dac_switch
xswn1 bn1 vss vss vss vref vcm_n1 vdd vss dac_switch
xswn2 bn2 vss vss track_bot vref vcm_n2 vdd vss dac_switch
xswn3 bn3 vss vss vss vref vcm_n3 vdd vss dac_switch
xswn4 bn4 vss vss track_bot vref vcm_n4 vdd vss dac_switch
xswn5 bn5 vss vss vss vref vcm_n5 vdd vss dac_switch
xswn6 bn6 vss vss track_bot vref vcm_n6 vdd vss dac_switch
xswn7 bn7 vss vss vss vref vcm_n7 vdd vss dac_switch
xswn8 bn8 vss vss vss vref vcm_n8 vdd vss dac_switch
xswn9 bn9 vss vss vss vref vcm_n9 vdd vss dac_switch

* main comparator on the top plates, idle, trim code 0
xcmp topp topn ck_cmp vss vss vss vss vss vss vtp vtn dec done vdd vss comparator

* estimated wiring, as in adc_analog
cwbp0 bp0 vss 6f
cwbp1 bp1 vss 4f
cwbp2 bp2 vss 3f
cwbp3 bp3 vss 2f
cwbp4 bp4 vss 2f
cwbp5 bp5 vss 1.5f
cwbp6 bp6 vss 1.5f
cwbp7 bp7 vss 1f
cwbp8 bp8 vss 1f
cwbp9 bp9 vss 1f
cwbn0 bn0 vss 6f
cwbn1 bn1 vss 4f
cwbn2 bn2 vss 3f
cwbn3 bn3 vss 2f
cwbn4 bn4 vss 2f
cwbn5 bn5 vss 1.5f
cwbn6 bn6 vss 1.5f
cwbn7 bn7 vss 1f
cwbn8 bn8 vss 1f
cwbn9 bn9 vss 1f
cwvcm vcm vss 30f
cwtrk track vss 15f
cwtrkb track_bot vss 30f
cwclr tdc_clr vss 5f

* bias the floating top plates at the input common mode. In hold they reach the supplies only
* through the off switches and the idle comparator. 1 Mohm holds them for the transient's
* operating point, which under mismatch finds no solution with 1 Gohm, and the switch opens
* before the first sampling edge, because even 1 Tohm moves a held plate away from 27 C through
* the capacitor model (see the hold droop in the design notes). The .ac raises it to 1 Gohm,
* where it adds 1.4e-3 in quadrature.
vbias bias 0 {vcm_in}
vbias_hold bias_hold 0 pwl(0 1 0.1u 1 0.11u 0)
sbiasp bias topp bias_hold 0 bias_switch
sbiasn bias topn bias_hold 0 bias_switch
.model bias_switch sw vt=0.5 vh=0.1 ron=1e6 roff=1e16
.nodeset v(topp)={vcm_in} v(topn)={vcm_in}

* test current into the top plates for .ac, open in the transient
iacp 0 topp dc 0 ac 1
iacn topn 0 dc 0 ac 1

.control
set num_threads=1

* trapezoidal integration at reltol 1e-3 ran in 60% of the CPU of gear at 1e-4 and moved each
* pedestal by less than 0.08 mV at tt
option reltol=1e-3 method=trap

* tracking: five inputs in sequence, each read 245 ns after its sampling edge, just before the
* first decision's CLK falling edge
save v(topp) v(topn) v(track) v(track_bot) v(vref_src)
tran 10n 10.3u 0 250n
let diff = v(topp) - v(topn)
meas tran sampled_0 find diff at=2.246u
meas tran sampled_1 find diff at=4.246u
meas tran sampled_2 find diff at=6.246u
meas tran sampled_3 find diff at=8.246u
meas tran sampled_4 find diff at=10.246u

* top-plate common mode at the same readings, where the first decision starts: the tracking
* units' return to VCM, the common-mode units and the sampling edge set it, and the comparator
* sees it against the replica's taps at 0.6 VREF
let common = (v(topp) + v(topn)) / 2
meas tran top_cm_0 find common at=2.246u
meas tran top_cm_1 find common at=4.246u
meas tran top_cm_2 find common at=6.246u
meas tran top_cm_3 find common at=8.246u
meas tran top_cm_4 find common at=10.246u
let top_cm_v = (top_cm_0 + top_cm_1 + top_cm_2 + top_cm_3 + top_cm_4) / 5
print top_cm_v

* check that TRACK and TRACK_BOT are low at each reading
meas tran track_0 find v(track) at=2.246u
meas tran track_bot_0 find v(track_bot) at=2.246u
meas tran track_4 find v(track) at=10.246u
meas tran track_bot_4 find v(track_bot) at=10.246u
let track_low_v = max(max(track_0, track_bot_0), max(track_4, track_bot_4))
print track_low_v
if track_low_v > 0.1
  echo "sampling switches not open at the reading"
end

* gain from the least-squares line, pedestal as what is left at each input
let sampled = vector(5)
let sampled[0] = sampled_0
let sampled[1] = sampled_1
let sampled[2] = sampled_2
let sampled[3] = sampled_3
let sampled[4] = sampled_4
let input = (vector(5) - 2) * 0.45
let input_mean = mean(input)
let sampled_mean = mean(sampled)
let tracking_gain = mean((input - input_mean) * (sampled - sampled_mean)) / mean((input - input_mean)^2)
let pedestal = (sampled - tracking_gain * input) * 1000
print tracking_gain
let n = 0
while n < 5
  let value_in = input[n]
  let value_top = sampled[n] * 1000
  let value_ped = pedestal[n]
  echo "pedestal_input_v_$&n = $&value_in"
  echo "sampled_top_mv_$&n = $&value_top"
  echo "pedestal_mv_$&n = $&value_ped"
  let n = n + 1
end
let vref_level = v(vref_src)[0]
delete all

* weights in hold from one .ac at 100 kHz. SAMPLE_EN is low at the operating point, so the top-plate
* and tracking switches are off and every dac_switch has its VCM transmission gate on (P, N and
* TRACK low); that is the state linearised. By reciprocity, a weight's top-plate voltage per volt on
* its bottom plate equals the current that its bottom plate returns through its own switch and
* sense source per ampere put into the floating top plate. The P and N tops take opposite currents,
* which leaves the VCM net still.
altermod bias_switch ron=1e9
ac lin 1 100k 100k
let share = vector(11) * 0
let leak = vector(11) * 0
let k = 0
while k < 11
  let ip = i(vcp$&k)
  let in = i(vcn$&k)
  let share[k] = (abs(real(ip)) + abs(real(in))) / 2
  let leak[k] = max(abs(imag(ip)), abs(imag(in))) / share[k]
  let k = k + 1
end
* the quadrature part comes from the switch's own RC (0.4% for the 240-unit weight at ss_cold,
* where its VCM gate is weakest) and from the top-plate bias, and it moves the in-phase part only
* in the second order; more than 1% means a top plate that is not floating
let quadrature = vecmax(leak)
print quadrature
if quadrature > 1e-2
  echo "bottom-plate currents not capacitive"
end

* the array's total share is 1/(1 + p); a unit is the array's mean unit
let array_share = mean(share) * length(share)
let top_plate_parasitic_pct = (1 / array_share - 1) * 100
let unit_share = array_share / 512
let unit_step_mv = tran1.vref_level * unit_share * 1000
let weight_0_units = share[0] / unit_share
let weight_1_units = share[1] / unit_share
let weight_2_units = share[2] / unit_share
let weight_3_units = share[3] / unit_share
let weight_4_units = share[4] / unit_share
let weight_5_units = share[5] / unit_share
let weight_6_units = share[6] / unit_share
let weight_7_units = share[7] / unit_share
let weight_8_units = share[8] / unit_share
let weight_9_units = share[9] / unit_share
let dummy_units = share[10] / unit_share
let gain_nominal = (422 / 512 - 1) * array_share + 1
print unit_step_mv top_plate_parasitic_pct gain_nominal
print weight_0_units weight_1_units weight_2_units weight_3_units weight_4_units
print weight_5_units weight_6_units weight_7_units weight_8_units weight_9_units dummy_units

echo "cpu_s = `python3 $ROOT/benches/ngspice_cpu.py`"
.endc
.end
