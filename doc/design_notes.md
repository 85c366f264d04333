# Design notes

Each entry is a design failure met while building the converter, with its cause and the fix or the state it was left in. Figures name the bench and corner that made them.

## Comparator input pair kicks the floating top plates

The first comparator cut used a 62/0.5 um input pair (20 fingers) for a 1 mV offset sigma. In `core_probe` at tt, the rising comparator clock pulled both top plates down by about 0.19 V and VRP/VRN by about the same, because the pair's gate-to-channel charge moves with the tail node while the top plates float, and through the arrays VCM moved by about 110 mV. The redesigned comparator keeps the pair in weak to moderate inversion (its tail takes a fixed charge from a MIM capacitor) and cancels the rest of the settled gate-charge step from each input to CK. The first canceller, a 2.3 um MIM with a 1.3/1.3 um NMOS channel, gave -1.13, -1.51 and -0.93 mV per edge on the schematic at tt, ss_cold and ff_hot. A MIM alone had left -4.7 and +3.4 mV at ff_hot, because the pair's channel charge follows the threshold and a MIM does not. The drawn cell needed a MOS canceller only (below).

## TDC outputs change about 1 ns after the capture edge

When CLK rises the comparators reset, and in the first build the falling DONE edges raced down the Vernier lines, so T bits changed about 1 ns after CLK, until TDC_CLR (6.5 ns after CLK at tt) cleared them. The hold margin on T was therefore about 1 ns, which a routed controller's clock tree would eat. The rebuilt TDC latches each line's input when DONE falls and holds it until TDC_CLR, so no edge reaches an arbiter before the clear. In `clock_gate_timing` on the extracted core, with the clear pulse gated by CMP_EN, the earliest T change after CLK is 12.80, 15.43 and 11.36 ns at tt, ss_cold and ff_hot, each after TDC_CLR starts at the capture edge (6.56, 8.04 and 5.75 ns), and DEC does not change before the next decision. The controller's flow takes 5.75 ns (ff_hot) as the minimum input delay of T and DEC.

## OSDI models missing in the trim process

The trim search runs ngspice as a shared library inside Python, which does not read the `.spiceinit` that signoff prepares. The kit's PSP and resistor models are OSDI, so the first core deck failed to load (`Unable to find definition of model ...rmod_rhigh`). The core tester now runs that file's commands before it loads the deck.

## Simulation time

Almost all of the CPU goes into PSP device evaluation, about 5 us per MOS per Newton iteration; the arrays' 1,024 MIM units cost about a tenth of a core probe, and the sparse solver makes no difference. A conversion at 0.4 LSB and tt took 742 s of CPU with reltol 1e-4 and a 2 ns largest step, 411 s with reltol 1e-3 and 338 s with reltol 1e-3 and a 10 ns largest step, each with the same decisions, TDC codes and code, so the converter decks use reltol 1e-3 and the core and block benches keep reltol 1e-4. Looser vntol (1e-5) and abstol (1e-10) saved nothing.

The first build's twenty 44-device DAC switches were 880 of the converter's 1,570 MOS. The 18-device switch brought a conversion from 338 s to 248 s of CPU with the first build's comparator and TDC. With the redesigned comparator (93 MOS each, main and replica) and the latch-cell TDC (260 MOS) the converter holds 974 MOS, and a conversion cost 251 to 366 s of CPU in the adc_dc runs of the previous build, against the 90 s budget. A core probe costs about 8 to 10 s of CPU, most of it in the TDC, so `core_offset`, which needs only FIRST_SIGN, runs on the two comparators alone, and the comparator trim picks the nearer code with one probe at half a step instead of a residual search, 15 probes a sample in all. The benches that only need trim pins (`power`, `review_r1`, `assist_compare`, `converter_trace`, `tolerance_check`) take the shipped codes from `trim/codes.toml` instead of repeating adc_dc's search.

### Where a conversion's time goes

The CPU of a conversion follows its Newton iterations, about 5.5 ms each on this machine, 85% of it in device loads. `python3 -m benches.converter_profile` (0.4 LSB at tt by default) prints the accepted time points of each half clock period and ngspice's counters for each stretch of the run at one trtol. Summed by phase, at 0.4 LSB and tt, with the previous deck (reltol 1e-3, trtol 1, 10 ns largest step, run to 8.1 us) cut at every clock edge:

| phase | accepted points | rejected points | Newton iterations |
|---|---|---|---|
| operating point and first 0.5 us, no clock | 65 | 0 | 129 |
| reset and tracking (6 edges) | 1,106 | 397 | 4,931 |
| sampling instant (1 edge) | 296 | 127 | 1,461 |
| four decisions (8 edges) | 3,022 | 1,230 | 16,140 |
| waiting for the result cycle (13 edges) | 2,222 | 799 | 9,750 |
| result cycle to the end of the run | 533 | 191 | 2,349 |
| total | 7,244 | 2,744 | 34,760 |

The operating point adds 1,393 iterations, since the direct Newton solution fails and dynamic gmin stepping finds it. The findings:

- Every clock edge costs about 750 iterations at trtol 1 even when nothing else happens. The TDC_CLR pulse generator in `clock_gate` (DA1 to DA5, CA, DB1 to DB9 and CB, sixteen inverters with 1 um channels, each loaded by a 3 by 3 um MIM) runs on both edges of every cycle, also while CMP_EN is low, and holds the step near 0.2 ns for about 18 ns after each edge. The clock gate alone, driven by a pulse clock through a bridge, took 593 iterations an edge at trtol 3 and 419 at 7, as many as an idle edge of the converter at the same trtol. The 21 idle edges of a conversion (reset, tracking, waiting and result cycle) are about half of its iterations. The pulse generator is now gated (below).
- A decision edge costs 1,500 to 2,200 iterations at trtol 1: the comparators regenerate, the TDC lines fire for up to 28 ns after the falling edge, and the DAC settles after the rising edge.
- ngspice lowers trtol from 7 to 1 for the whole circuit whenever it holds an XSPICE device (the log says "Reducing trtol to 1 for xspice 'A' devices"), so the converter decks, unlike the core and block benches, run with a truncation error bound seven times tighter. `set xtrtol` raises it again, and it can be changed between a stop and a resume.
- About a quarter of the time points are rejected for truncation error, not for Newton failures (itl4 at 30 gave exactly the same counts), and the clock gate alone rejects as many.
- The quiet part of each half period took about 22 steps at 10 ns.

Looser truncation error over the whole run does not keep the result. At trtol 7 the tolerance check's conversion (150.7 LSB at tt) read its first TDC code as 1 instead of 0, and at trtol 3 the fourth TDC code at ss_cold read 3 instead of 4; the codes stayed the same, and trtol 3 took 29% of the iterations away. The first of these comes from the comparators, not from the decision itself. The DEC latches of the two comparators are not set to a defined state before the first evaluation (at 150.7 LSB and tt the main DEC sits at 1.066 V at the operating point), and they settle at the first clock edge, in reset, in a direction that depends on the tolerances. With the replica's latch settled high instead of low, its first DONE came 55 ps early, and the first TDC code of a large residue is a near tie because the comparator delay flattens above 32 LSB (the two TDC lines reach the T1 arbiter within about 80 ps at 150.7 LSB, and +230 LSB read 1 at trtol 3). A comparator whose DEC latch starts in a defined state would remove this dependence.

The decks therefore keep trtol 1 through the first clock edge and from 100 ns before each sampling edge to the first falling CLK edge after CMP_EN falls, and run at 7 in between, where only the clock gate and the tracking switches move. The largest step is 50 ns, and a single conversion ends 50 ns after its result is read. At 150.7 LSB this gave the reference's code, decisions and TDC codes at tt, ss_cold and ff_hot, with 15% and 18% fewer iterations than the previous deck at tt and ss_cold (36,386 against 42,909 and 35,007 against 42,516); a conversion that decides in fewer steps waits longer at trtol 7 and saves more. The five conversions of `make sim` at tt read the same codes, decisions and TDC codes as the previous deck gives for the same inputs, where a whole run at trtol 3 had changed the TDC codes of four of them. `power` keeps trtol 1 and the 10 ns step, because it integrates the supply current over the idle edges too.

With the present deck the same conversion takes 27,552 iterations in all against 36,153, and 173 s of CPU where the previous deck took 201 s (`python3 -m benches.converter_profile`; the CPU seconds move with the load that other runs put on the machine, the iteration counts do not):

| stretch | trtol | accepted points | rejected points | Newton iterations |
|---|---|---|---|---|
| operating point and the first clock edge (to 0.6 us) | 1 | 263 | 102 | 1,257 |
| tracking (0.6 to 1.9 us) | 7 | 383 | 104 | 1,851 |
| sampling and four decisions (1.9 to 4.25 us) | 1 | 3,197 | 1,370 | 17,429 |
| waiting and result cycle (4.25 to 7.8 us) | 7 | 1,133 | 326 | 5,622 |

### Clear pulse only at decision edges

A latch set by CLKD and CMP_EN and cleared when CLK falls now drives the TDC_CLR delay line, so the sixteen slow stages stay still while CMP_EN is low. The first decision, whose CMP_EN rises a clock-to-output delay after CLK, gets a whole pulse about 1 to 2.4 ns later, which still ends about 230 ns before the comparator fires, and the edge at which CMP_EN falls also gets a whole pulse rather than a runt. `clock_gate_timing` now measures the start of TDC_CLR at the capture edge as well as at the first edge and judges the hold against the capture edge's pulse. `converter_profile` at 0.4 LSB and tt gave 21,944 iterations and 145 s of CPU against 26,880 and 179 s for the ungated clock gate run beside it, with the same code, decisions and TDC codes. 81 % of the iterations are now in the decision window, about 380 time points a low phase (40 % rejected, mostly while the TDC lines fire) and 340 a high phase (the clear pulse and the DAC settling). In an idle cycle the clock gate takes 0.036 pJ instead of 0.709 pJ at tt, about 0.9 uW less at 100 kS/s. trtol 7 in the high phases of the decision window cut the iterations by a further 7 % with identical readings at tt and ss_cold, but was not kept because the tolerance check cannot clear it (next paragraph). A self-resetting clear pulse that falls back inside the high phase is the next candidate and is not built.

The tolerance check's input of 150.7 LSB lies within 2 to 5 uV of a TDC threshold at its fourth or fifth decision on the extracted core. At ss_cold the loose run reads 661 with 6 decisions and the reltol 1e-4 run 660 with 7, and the ungated clock gate gives the same pair, so the gate is not the cause. At tt both read 661 with 8 decisions, with one TDC code 4 against 5. The check stays as it is and is listed.

The trim search runs its probes in three ngspice processes. Each round runs the probe that the search needs next together with the probes that either outcome of it would need, and the search is then replayed on the readings, so it finds the same codes with the same 15 probes on its path (18 to 21 are run). At tt it took 68 s instead of 129 s.

## Floating top plates at the start of a conversion bench

The first whole-converter run at tt gave a code error of 5.9 LSB, with a 0.4 LSB input reading 505. The top plates float until the first track phase, and the operating point left them at 1.07 V. When tracking began they jumped to the 0.6 V input, and through the arrays this dragged VCM to 0.27 V, recovering over several microseconds through the divider. The first conversion then ran with VCM near 0.39 V, so every DAC step also moved the top-plate common mode (by 90 mV after the first decision), and the TDC read the residue up to 4 codes small, which the skip rule cannot absorb. The bench now starts from the tracked state (`.ic` on the top plates at the first input), as a converter does once its references have settled; the 0.4 LSB input then read 509. The datasheet must still give the settling time of the references after power-up, which is not measured yet.

## Comparator kick through unequal bottom-plate switches

With the start fixed, the 0.4 LSB input still read 509: a 3.1 LSB residue read TDC code 8, and the comparator took 6.2 ns instead of about 5. Traced at 50 ps, the rising comparator clock pulls both top plates down by about 90 mV in 0.1 ns (the 62/0.5 um pair, above). That current flows through the bottom-plate switches, and on the P side the 240-unit plate sat on VSS through a 1 um NMOS while on the N side it sat on VREF through a 2 um PMOS with 1.0 V of drive, about twice the resistance. The two sides bounced unequally, and for the first 0.2 ns, while the first stage integrates, the differential input swung from +6.1 mV to -1.7 mV. The VREF switch is now 4 um, which matches the RC of the two paths at tt: the same 0.4 LSB input reads 512. The kick itself remains the cause; the bounce will return at corners where PMOS and NMOS move apart.

## A smaller input pair inverted the comparator

A second try at a smaller pair in the first build, 16/0.5 um with 0.15/0.75 um trim units, decided the wrong way in `core_probe` at tt: -100 mV gave DEC 1 and +100 mV gave DEC 0 at trim code 0. A scratch deck of that variant, traced at tt, showed the cause. The first stage itself was right (FP fell first), but under the tail switched at full VDD both FN and FP collapsed to 0 within about 0.15 ns, so the stage had no gain. As FP fell it pulled OUTN down through the gate-to-drain capacitance of the 1/0.13 um second-stage input device (OUTN -18 mV against OUTP -7 mV), and the latch then resolved that wrong-way Miller charge. The 62/0.5 um pair only hid it by its larger differential current. The comparator redesign therefore gives the first stage real gain (a charge-limited tail and a weak second-stage input device that fires after a set drop), so that this coupling never dominates.

## Operating point fails at ss

The first build's core probe and converter decks found no operating point with the ss models, at 27 C as well as at -40 C, and ran with a 1 Tohm shunt from every node to ground, which is a symptom fix: 8 of the 20 ss_cold mismatch samples still failed, and the shunt discharged a held top plate by about 1.3 LSB over a conversion (see the hold droop below). The tdc leaf alone had no operating point at -40 C because eight capacitor nodes reached only through off transistors floated. The shunt is gone from every deck. Every node of the leaves now has a DC path, the converter's logs and the trim tester's output are checked for a fallback operating point ("Transient op started", failed gmin or source stepping), which fails the run, and the converter runs and the trim searches of this build found their operating points at every corner.

## Comparator offset beyond the trim range

In the first build 13 of 20 `core_offset` samples at tt and at ff_hot ended at the end of the trim range, residuals reached 19.98 mV at tt and 14 runs found no flip within ±20 mV, so the untrimmed offset was far above the 2 mV sigma of the plan. The comparator alone (`comparator_trim` at tt, 8 samples) put 5 offsets beyond ±24 mV. The cause was the first stage: its pair in strong inversion under a tail switched at full VDD discharged its outputs in about 0.2 ns, so it had almost no gain, and the latch's mismatch, referred through that small gain, dominated.

The redesigned first stage takes its gain from the pair's gm/Id (about 20 at tt) and the drop at which a weak second-stage input device lets the latch fire (0.26 V at tt), not from a long integration. `comparator_stages` prints the gain and each stage's share of the offset variance from the measured sensitivity to each matched device and the kit's mismatch sigmas, and `comparator_offset` the sigma over 20 samples:

| corner | gain | offset sigma (mV) | latch share | noise (mV rms) |
|---|---|---|---|---|
| tt | 5.15 | 1.34 | 0.257 | 0.165 |
| ss_cold | 7.44 | 1.19 | 0.147 | 0.115 |
| ff_hot | 3.79 | 1.58 | 0.410 | 0.180 |

The latch share misses a quarter at tt and ff_hot, where the gain is lowest; the second stage's input devices (M68, M69) dominate it, then the latch PMOS. Larger second-stage input devices (2.4/3 um) brought ff_hot to 0.274 and, with a 4/3 um latch PMOS, to 0.200, but bent the decision time at ss_cold beyond 0.35 octave from a straight line. The trim units moved to their own divider taps (VTP and VTN, 0.6 VREF ± VREF/80), with the drains steered to FN or FP: the step is 0.28, 0.17 and 0.33 mV and the held drift at the largest code 0.40, 0.52 and 0.48 mV at tt, ss_cold and ff_hot. At ss_cold the range (+5.1/-5.7 mV) falls short of 6 sigma (7.1 mV), and the step across the carry from code 0 to -1 is 3.1 steps. The step ratio between ff_hot and ss_cold is about 1.9, so no unit width gives both.

## Comparator trim irregular on the extracted cell

In the first drawn comparator every trim unit's drain net (XP0 to XN5) ran from the trim rows up to a shared switch row, 27 to 38 fF each. `comparator_trim_sweep` (the threshold at every code, bisected to 7.8 uV) at tt on the extraction gave a code-0 offset of -1.66 mV, a mean step of 0.182 mV, steps of -0.3 to -0.45 mV at every carry into bit 2 and jumps of 2.5 to 3.1 mV at the carries into bits 4 and 5. The schematic gave 0.242 to 0.320 mV at every code. Two scratch copies of the extracted netlist, run at 24 codes around the carries, located the cause:

| netlist | code 0 (mV) | worst carry jump (mV) | least step (mV) |
|---|---|---|---|
| extracted | -1.66 | 3.09 | -0.45 |
| drain nets' wiring capacitors removed | -0.27 | 0.50 | 0.10 |
| the same replaced by equal grounded capacitors, each pair's mean | -1.93 | 3.63 | -0.21 |

Equal capacitors did not help, so the imbalance was not the whole cause. The drain nets carry charge. In reset each one is pulled up by its switch against its own unit's leakage, so XP settles below XN (1.151 against 1.158 V for bit 0 at the operating point), and at each decision that difference times the net's capacitance lands on FN or FP. The error follows the net's capacitance rather than the bit's weight.

The units of bits 4 and 5 are now 8-finger chunks, each with its own drain net and four switches drawn beside it in the trim rows, and the mirror image of every chunk across the axis is the other half's chunk. The drain nets are 2.2 to 6.6 fF and the capacitance that any code moves between FN and FP is below 0.1 fF. FN and FP grew from 21 to 40 fF, since they now reach every trim row, and the area from about 5,150 to 6,990 um2. The wiring still took about 15% off the step, so the units were widened from 0.5 to 0.6 um a finger. At tt on the extraction the offset at code 0 is +0.035 mV, the mean step 0.271 mV, every step between 0.008 and 0.344 mV and the range +8.48/-8.57 mV.

The one short step is the sign carry (code -1 to 0), flat within the bench's resolution. Bit 0 weighs about 16% more than half of bit 1, because its drain net holds 2.2 fF for one unit against about 0.8 fF a unit in the other bits, so the sum of bits 0 to 4 equals bit 5.

`core_offset` at tt on the extraction now trims all 20 samples to within 0.234 mV (codes -32 to 13). The fix is not enough at ss_cold. There `comparator_trim` on the extraction gives a mean step of only 0.084 mV and a range of +2.82/-2.46 mV (schematic 0.17 mV), while ff_hot gives 0.367 mV and ±11.5 mV. The likely cause, not yet shown by a run, is the NMOS steering switch. It cannot pass VDD, so a drain net idles near VDD in reset and its unit must first pull it down to FN or FP before any trim current reaches them. The smaller the unit current and the higher the threshold, the larger the share of each decision that this takes. CMOS switches, or steering at the unit gates with the drains fixed on FN and FP, are the candidates.

## Comparator delay bench applied twice the residue

`comparator_delay` put the residue r on each top plate with opposite signs, so each point was 2r differential and its 512 LSB point was 2 V (INP 1.6 V, INN -0.4 V), outside the converter's range. Its 0.5 ns step also made small residues decide about 0.25 ns early. The first redesign's apparent faults, a full-scale residue deciding 1.4 to 1.8 ns after the one at 32 LSB and a bent curve from 16 to 32 LSB, came from that. The bench now applies ±r/2 to each plate in 100 ns cycles with a 20 ps largest step and fits a straight line in log2 of the residue from 0.25 to 32 LSB. The octave step (the fit's slope) is 0.720, 0.870 and 0.712 ns at tt, ss_cold and ff_hot, every point lies within 0.216, 0.247 and 0.155 octave of the line, and every residue above 32 LSB decides earlier than the one at 32 LSB (the latest by 0.35, 0.27 and 0.45 ns).

## Sample switch hold droop at ff_hot

`sample_switch_stress` first gave a droop of 2.54 LSB over 10 us at ff_hot (0.020 LSB at tt). The cause was the simulator's gmin, not leakage. The hold-state operating point at ff_hot could not be solved, because a held top plate reaches the supplies only through the off switch, so ngspice fell back to a transient operating point and kept gmin on every node for the whole run. Each top plate has 513 nodes (512 MIM units, each with an internal node), so that is 0.5 nS, or 0.55 nA at 1.1 V. The `sample_hold_droop` runs at ff_hot show it:

| run | droop (LSB) |
|---|---|
| operating point falls back (no `.ic` on the held plates) | -1.24 |
| the same with gmin 1e-11 | -13.0 |
| operating point solved (held plates started with `.ic`), gmin 1e-11 | +0.152 |
| operating point solved, default gmin | +0.152 |
| operating point solved, arrays replaced by an ideal 1.09 pF capacitor | -0.014 |

The last figure matches the 2.6 pA that the switch leaks (0.013 LSB). The droop and stress decks now start the held plates from a solved operating point, which gives 0.152 LSB at ff_hot against the 0.25 LSB budget. The remaining part is absent with an ideal capacitor, unchanged by gmin and by reltol 1e-6, and shrinks to 0.05 LSB with the same arrays at 27 C, so it comes from the array's capacitor model away from 27 C. Its mechanism inside the model was not looked for. The converter decks ran with a 1 Tohm shunt until this build, which by the same mechanism moved a held top plate by about 1.3 LSB over a conversion; they now run without it.

## Sample switch gate stress at ff_hot

The worst |Vgs| and |Vgd| are 1.264 V at tt, 1.184 V at ss_cold and 1.382 V at ff_hot against 1.32 V (`sample_switch_stress`). At ff_hot VDD is 1.32 V, so any overshoot past a rail exceeds the limit. The largest excesses are the bootstrap capacitor's top, lifted 42 mV above VDD while the gate is still low when pass_gate's charge is dumped on the capacitor's bottom (1.382 V), the bottom-reset inverter kicked as the capacitor's bottom falls (1.366 V, now 1.341 V with its pull-down widened to 1 um), and pass_gate pushed above VDD by the TRACK edge (1.345 V). Sending the kick charge to VSS through a series NMOS instead of into the capacitor's bottom brought the top to 1.327 V but left pass_gate floating and kicked to -0.05 V. Narrower kick devices reached about 1.354 V at the cost of a pedestal spread of up to 0.21 LSB at tt. Beyond the bootstrap, ordinary edge overshoot of a few to 25 mV on plain logic nodes (1.342 V on track_buf) reaches the limit at ff_hot too, so closing it needs every internal node kept clean to the rails. It stays open.

## Divider power at ff_hot

`vcm_divider_dc` gave 0.42 uW at tt and 0.64 uW at ff_hot against the 0.5 uW budget, because rhigh falls by 2.2 to 1 from ss_cold to ff_hot, so a ladder long enough at ff_hot settled too slowly at ss_cold. The ladder is now 160 rppd units of 0.5/30 um (about 16 kohm each at tt), whose spread is 1.2 to 1: 0.407 uW at tt, 0.373 uW at ss_cold and 0.450 uW at ff_hot. VCM carries 4.45 pF of identical MIM cells, six to VREF and two to VSS, so a step on VREF is divided by the capacitors much as by the ladder, and settles to 0.1 mV within 26.3, 31.5 and 21.6 us of power-up at tt, ss_cold and ff_hot (`vcm_settle`), inside five conversions.

## VCM moves at a DAC step

The first 44-device bottom-plate switch moved VCM by 4.9 mV at a DAC step at tt (`dac_settle` on the real divider). The 18-device switch that replaced it, sized once for the 240-unit weight with slow-closing main switches for break-before-make, gave 1.18 mV at tt, 2.12 mV at ss_cold and 2.04 mV at ff_hot against 1 mV. The P plate moved through a PMOS with VREF's 1.0 V of drive and the N plate through an NMOS with VDD's drive, so the P side led at ss_cold and the N side at ff_hot, and the top plates' common mode then pulled VCM through the plates still on VCM. A 16 kohm rppd resistor now sits in the VREF and VSS paths of each switch (not in the VCM path), so both plates of a step move with its time constant (about 8 ns on the 240-unit plate) at every corner, and the VCM gate's PMOS half is 5 um to even out the idle plates' recovery above and below VCM. That gives 1.30, 1.27 and 1.28 mV at tt, ss_cold and ff_hot, with the 240-unit weight settled to 0.1 LSB in 41.9, 54.8 and 34.8 ns. Measured from VCM just before each step, the movement is 0.94, 1.00 and 1.06 mV.

Three mechanisms remain. The bottom plates left on VCM swing by 150 to 220 mV at a large step, because their VCM gates are slow next to the switched edges, and they recover through a transmission gate whose halves conduct differently above and below VCM, the PMOS stronger at ss_cold and the NMOS at ff_hot. At ff_hot the two switching cells' VCM gates inject about -1 mV as they open, because the NMOS half opens one inverter delay before the PMOS half. A longer resistor (40 um) brings the figure to 1.10 mV at ss_cold but settles in 69 ns. Driving the main switches from the VCM gate nodes (1.44, 2.81 and 1.37 mV), driving either switch from VREF (5 to 9 mV) and wider or narrower gate devices did no better. The row stays open.

## Core energy per decision

`clock_gate_timing` at tt gave 3.65 pJ a decision for the comparator, replica and TDC in the first build, against a 2 pJ budget, with the TDC lines' MIM loads dominating. With the redesigned comparator and the latch-cell TDC the core takes 4.64, 1.99 and 11.14 pJ at tt, ss_cold and ff_hot. The TDC alone takes 1.48 pJ a full cycle at tt (1.50 pJ before) and 2.85 pJ at ff_hot (2.06 pJ before), where the leakage of its 18 short supply switches (0.5/0.13 um) over the hold of up to 250 ns is the likely cause. The rest is the two comparators' tail capacitors. It stays over budget.

## TDC step did not follow the comparator's octave

In the first build the Vernier lines were inverters loaded with MIM capacitors. At tt their step was about 8% short of the comparator's octave, and over corners it followed a large-signal delay rather than the latch's regeneration time constant. Each Vernier stage is now a copy of the comparator's second-stage latch at 1/8 scale, started by the stage before it with a small fixed imbalance from an always-on PMOS. The two lines differ only by that imbalance (0.15/2 um against 0.33/2 um, a ratio r of 2.2), so the step is a fraction of the latch's time constant, roughly tau times ln r, and it follows the latch over corners: 0.711, 0.866 and 0.650 ns at tt, ss_cold and ff_hot against the comparator's octave inside the core of 0.751, 0.876 and 0.756 ns. In `tdc_codes`, with the trim found at 1.2 V and 27 C and held, T2 to T8 read within -0.06 to +0.31 code of the target at tt and ss_cold. T1 reads +0.81 code at tt and +0.94 code at ss_cold, because the comparator's top octave is short (0.57 ns against about 0.9 ns below it at ss_cold), and T7 and T8 read +0.44 and +0.69 code at ff_hot, because the cell's step falls behind the octave there (ratio 0.86), which r cannot fix. These figures come from the deck that holds VTP and VTN through the supply ramp (see the core operating point below). Before, the taps were 24 mV high at tt and T1 read +0.44 code there. At 1/16 scale with minimum widths the cell fired the wrong way, because the output inverter's load outweighed the imbalance.

## Core operating point at ss_cold

`tdc_codes` and `clock_gate_timing` fell back to a transient operating point at ss_cold ("source stepping failed", then "Transient op finished successfully"). They ramped the supply from 0 V, so every DC solution was taken at VDD = 0 V, and there the comparator has nodes with no DC path at all. With CK low and no supply, the tail capacitor node TC sits between two off switches, and the trim inverters' outputs TB3 to TB5 are held only by the gate leakage of the wide trim switches, while the input pair's gates sit at 0.6 V. At -40 C their leakage is too small to fix them. The comparator leaf alone with VDD at 0 V and its inputs at 0.6 V shows it: dynamic gmin stepping succeeds down to 1e-12 S and fails on the last step without gmin, source stepping stalls at 36 % of the sources, and the run falls back. The same deck converges at once at 27 C (TC at 38 mV). With a shunt (`gshunt`) of 1e-12, 1e-13 or 1e-14 S it converges and TC moves from 2.6 to 13 to 28 mV, and at 1e-15 S it fails again, so the ramp itself made the fallback.

At full supply with CK low the leaves converge by gmin stepping, and so do the core and clock gate on ideal sources, but the whole bench does not, and there even the transient operating point fails ("timestep too small"). Many nodes of the core are set by leakage alone: the tail and trim nodes of each comparator (TS, XP0 to XP5, XN0 to XN5), the latch tail LT and the stack node DECI_nm, and in the TDC the latch tails SL and PL and the NOR stack nodes TM and PM. A 1 Tohm shunt from every node moves them by 50 to 170 mV and lets the bench converge, gmin stepping stalls near 8e-9 S, and removing the load capacitors or the source resistors makes it converge too. The Jacobian is badly conditioned, not singular. The DEC latches are not the cause: every converged solution, and the comparator alone, has them resolved (one side at VDD, the other at 0 V), not at their midpoint. These leakage nodes are inside the comparator and TDC schematics, and a DC path for each of them (a reset device on TC and LT, for example) would be needed for a true operating point.

Both decks therefore start with `uic` from every node at 0 V and ramp the supplies over 1 ns, so no DC solution is computed. The ramp leaves the comparators in reset, and the first CLK edge clears the TDC through TDC_CLR before the decision, so every decision starts from a state that the circuit reaches itself. VTP and VTN are now held stiff during the first 1.5 ns like VRP and VRN. Before, they were not, and at tt the ramp left both about 24 mV high at the decision (0.637 and 0.610 V against 0.6125 and 0.5875 V), because 20 kohm and 10 pF take hundreds of nanoseconds to recover. VTP and VTN drive the trim devices, which share the tail with the input pair, so this moved the TDC's thresholds (the START to STOP interval at the T4 probe changed by 73 ps). At tt the trim search now finds code 4 instead of 6, and T1 reads +0.81 code instead of +0.44. The TDC trim pins follow the supply, because at 1.2 V on a pin with VDD at 0 V the trim capacitors' well diodes conducted. The old start also made the trim search depend on the runs before it: at code 1 T4 read set inside the search and clear in a run on its own. No log of either deck has a fallback at tt, ss_cold or ff_hot.

## TDC layout: finger widths 5 nm too wide

The first drawn TDC failed LVS on every 0.375/2 um latch PMOS (0.38 um in the layout) and every 0.225/2.25 um stage input NMOS (0.23 um), both outside the 1% that LVS allows. Magic's device generator grows the gate by half the width on each side of a point on the 5 nm grid, so a finger width that is an odd multiple of 5 nm comes out 5 nm wider. The layout script now takes the outer 5 nm off the straight edge of such a device's diffusion and turns that strip of channel into plain poly, after every cell is drawn. Two earlier forms of the fix failed. Narrowing only the channel left poly in a notch beside the source and drain (144 Gat.d errors), and narrowing each generated cell as soon as it was placed was undone, because the generator redraws a shared cell each time it places another device of that size. With the fix, `signoff run signoff/tdc.toml --only drawn` matches in LVS with no DRC error.

## TDC layout: gate strap against the contact metal

The stage input NMOS (0.225/2.25 um), the imbalance PMOS (0.15/2 um) and the input keeper (0.15/10 um) are drawn by the generator as dogbones with long gates. With its gate strap extended towards the neighbouring finger (conn_gates 1, as the comparator draws), the strap's metal1 came 0.175 um from the device's own source and drain contact metal, and the kit's deck gave 92 M1.b errors. The TDC draws its devices with conn_gates 0, which leaves each gate contact on its own gate and clears every M1.b error. The comparator, whose narrow devices have short gates, is drawn as before.

## Extracted fingers simulate as one device

Magic extracts each finger of a drawn device as a device of its own, so the drawn comparator came out with 260 MOS against its schematic's 93, and every bench that simulates it cost about three times the CPU of the schematic (a whole `core_offset` run would have taken about 170 CPU-minutes alone). `make pex` therefore merges the fingers that share gate, bulk, both diffusion nets and finger size back into one instance with their count as ng and their areas and perimeters summed (`layout/merge_fingers.py`), which is the form the schematic and LVS use. Its DC currents equal the separate fingers' exactly, but the kit's PSP model gives the merged form a little less charge. Six separate 5/1 um fingers of the input pair discharged a 50 fF node 1.3% slower than one 30/1 um device of six fingers with the same areas, and in `comparator_noise` at tt the integration time is 2.53 ns merged against 3.36 ns with Magic's separate fingers (1.21 ns on the schematic). Which form the model card was fitted for was not settled. The benches simulate the merged netlist, which holds all of Magic's capacitance.

## Drawn comparator: trim irregular at the carries

On the extracted comparator `comparator_trim` at tt gave -1.66 mV at code 0, a mean step of 0.18 mV (0.28 mV on the schematic), a step of 0.055 mV from code 0 to +1 and of 3.09 mV from code 0 to -1, and a range of +4.13/-7.37 mV. `core_offset` at tt put 18 of 20 samples within the 1.953 mV limit, but sample 12 ended at code -32 with -2.14 mV and sample 16 at code 15 with +2.70 mV, and the searches ended again and again on the carry codes 15, -17, -1 and 31. The steered trim drain nets carry most of the first stage's load in the drawing (XP0 31.6 fF against XN0 28.0 fF, XP5 36.0 fF against XN5 34.7 fF, against 21 fF on FN itself), so each code moves unequal capacitance between FN and FP. That is the suspected cause, and it is being checked with the trim transfer on the extraction.

## Drawn comparator: trim step small at ss_cold

After the drain nets were shortened, `comparator_trim` on the extraction gave a mean step of 0.271 mV at tt and 0.367 mV at ff_hot but only 0.084 mV at ss_cold, with a range of +2.82/-2.46 mV there against the 7 mV that 6 sigma needs. The steering switches were NMOS with their gates at VDD. A drain net could pass its unit's current to FN or FP only once it had fallen a threshold (with body effect) below VDD, so in reset it rested wherever leakage left it (1.081 V for XP3 and 1.094 V for XN3 at tt, 0.881 V at ss_cold) and at each decision the unit first had to discharge its own net. `comparator_steering` shows how much of a code's current had reached FN and FP when the second stage fires:

| netlist | corner | change of FP-FN from code 0 to +16 at the firing | XP3 at reset and at the firing |
|---|---|---|---|
| NMOS switches | tt | 0.176 mV | 1.081 V, 0.833 V |
| NMOS switches | ss_cold | 0.112 mV | 0.881 V, 0.670 V |
| PMOS switches | tt | 8.31 mV | 1.202 V, 0.950 V |
| PMOS switches | ss_cold | 8.11 mV | 1.083 V, 0.877 V |

With NMOS switches almost nothing had arrived by then, so the step came from the late part of a decision and shrank where the decision was slow and the threshold high. A copy of the extracted netlist with only the 40 switches made PMOS (gates complemented, bulk on VDD) gave steps of 0.339, 0.268 and 0.371 mV at tt, ss_cold and ff_hot before anything was redrawn, which confirmed the cause.

The switches are now PMOS. A PMOS passes FN and FP at VDD, so every drain net rests at VDD in reset, XP and XN rest at the same level, and a net follows its side from the first moment of a decision. The bit 0 and bit 1 switches grew from 0.15 um to one 0.3/0.13 um finger like bit 2's, since the PCell's narrow PMOS put its gate contact metal 0.165 um from the contact metal (M1.b). Their size no longer sets a drop, which stays under 1 mV near VDD. In the layout each group of switches keeps its place in the trim row, in a well island of its own with an n tap in a gap of the substrate strip, and 0.6 um spacers keep the well clear of the units. The cell grew from 6,987 to 7,390 um2.

On the extraction `comparator_trim` now gives:

| corner | code 0 | mean step | steps at code 0 (up, down) | range |
|---|---|---|---|---|
| tt | -0.031 mV | 0.339 mV | 0.344, 0.302 mV | +10.54/-10.84 mV |
| ss_cold | -0.013 mV | 0.269 mV | 0.282, 0.232 mV | +8.37/-8.60 mV |
| ff_hot | -0.187 mV | 0.371 mV | 0.374, 0.332 mV | +11.52/-11.85 mV |

The sign carry (code -1 to 0), flat before, is now a full step at every corner. The deck of `comparator_trim_sweep` run directly in ngspice at tt, in three parts of about 21 codes each, gives a monotonic transfer with every step between 0.297 mV (code -1 to 0) and 0.352 mV, a mean of 0.339 mV and +10.55/-10.84 mV of range.

`core_offset` (20 samples a corner) now trims every sample to within 0.172 mV at tt and 0.391 mV at ss_cold, with codes -8 to 17 at both.

## Noise bench timed by the offset

`comparator_noise` took its integration time as the time from CK to the peak of FP-FN. That peak comes when the latch has resolved, which depends on the overdrive, so once the trimmed offset was near zero the time read 5.97 ns at tt, while the first stage's common mode falls the 0.26 V at which the second stage fires in about 1 ns. The noise figure scales with the integration time and was optimistic. The bench now ends the integration at the minimum of the latch outputs' common mode after the latch supply has risen. There the second-stage input devices, weakened by the falling FN and FP, stop holding both outputs down, and at a 1 LSB input that moment follows the common mode of FN and FP alone. It gives a firing drop of 0.255 V at tt, which agrees with `comparator_stages`. On the extraction with the PMOS switches (`signoff run signoff/comparator.toml`):

| corner | firing drop | integration | noise |
|---|---|---|---|
| tt | 0.255 V | 0.994 ns | 0.164 mV |
| ss_cold | 0.208 V | 1.292 ns | 0.121 mV |
| ff_hot | 0.282 V | 0.889 ns | 0.205 mV |

## PMOS trim steering slowed the comparator against the TDC

With the steering switches conducting from the start of a decision, every unit's drain net and its switches now load FN or FP, where the NMOS switches had kept them apart for most of the integration. The comparator got slower and its octave longer. `comparator_delay` run directly on the extraction at tt:

| netlist | delay at 1 LSB | delay at 32 LSB | step per octave, 0.25 to 32 LSB |
|---|---|---|---|
| NMOS switches | 10.40 ns | 6.71 ns | 0.63 to 0.78 ns |
| PMOS switches | 11.63 ns | 7.24 ns | 0.82 to 0.93 ns |

The TDC step (0.711 ns at tt) no longer follows it. `signoff sim signoff/adc.toml tdc_codes --corner tt` moved from a TDC trim code of 5 and a worst threshold error of +0.44 code (T1) to code 15, the end of the TDC trim, and +0.56 code (T8), beyond the 0.5 code limit. This is not fixed. Either the Vernier ratio r must grow by about the ratio of the octaves (about 1.15), or the load that the drain nets add to FN and FP must shrink. The shipped trim codes in `trim/codes.toml` were found on the NMOS-steered comparator and must be found again with `adc_dc` at each corner.

## Input range on the extracted core

With the comparator and the TDC extracted, the top-plate parasitic taken from adc_dc's best-fit gain rose from 10.5 % to 12.06 % at tt, and the range with 64 tracking units fell to 1.0036 V at tt and 0.9868 V at ff_hot (CI on the clean clone of the build before this one), below the project row's 1.0 V. The extraction adds the input wiring and the kick-cancelling parts' wiring to the top plates. The 20- and 6-unit weights now follow the input as well, each with its own pair of bootstrapped switches on TRACK_BOT, so 90 units track. adc_dc on the extracted core then gave 11.88 %, 10.97 % and 13.19 % at tt, ss_cold and ff_hot (79 units needed at ff_hot) and a range of 1.0591, 1.0699 and 1.0447 V. With the MIM kick cancellers gone (below) the parasitic fell to 9.75 %, 8.80 % and 11.06 %, and the range is 1.0835, 1.0953 and 1.0684 V with a code error of 0.495, 0.292 and 0.499 LSB (`signoff sim signoff/adc.toml adc_dc --corner CORNER`, this build). 84 units would now do, but the 90 were kept. The `clock_gate_timing` bench now loads TRACK_BOT with six bottom-plate switches.

## Comparator kick on the drawn cell

The extracted comparator kicked the top plates by +12.1/-13.4 mV an edge at tt against 2 mV. The INP and INN spines of the 2.3 um kick MIMs ran 42 um beside the CK spine at 0.25 um, which added 8.75 fF from CK to each input. Moving CK two slots out with a VSS shield between the spines cut that coupling to 0.54 fF, but the kick fell only to +4.3/-5.4 mV. With every CK-to-input capacitor deleted from the extracted netlist it was still +3.8/-4.9 mV, so the wiring was not the main cause. The extracted devices carry pre_layout=0, which takes about 9 nm of overlap off every gate. The schematic with pre_layout=0 on the input pair alone moved its antisymmetric kick by +2.8 mV, because the pair's gate-to-FN charge shrank while the MIM stayed the same, and with pre_layout=0 on every device it gave +1.6/-3.3 mV. No MIM size serves both views. The MIMs are removed, and each input cancels the kick with one 12.3/0.13 um NMOS in two fingers, gate on the input and both sides on CK, whose overlap charge changes with extraction as the pair's does. With no MIM, INP and INN need no spine, and the extracted CK-to-input coupling is 0.28 fF. `comparator_kick` gives +0.28/-1.26, -0.36/-0.84 and +1.31/-1.90 mV (rising/falling) at tt, ss_cold and ff_hot on the extraction and -1.11/-1.16, -1.82/-1.28 and +0.12/-1.55 mV on the schematic. The margin is small at ff_hot on the extraction and at ss_cold on the schematic, and a width change of 0.3 um on the cancel devices breaks one of them. The input capacitance fell from 102/87 fF (reset/evaluate, extracted, tt) to 77/73 fF. The octave step of the decision time at tt rose from 0.864 to 0.893 ns (`comparator_delay`, extracted), because CK carries the wider cancel devices.

## Trim step after the kick canceller change

With the MOS kick canceller the drawn comparator's trim grew by about 10 % at every corner, and at ff_hot the range of -13.00/+13.38 mV gave a step of 0.419 mV against 0.4 mV (`comparator_drift`, which prints the threshold at both ends of the range at 27 C). The input common mode during the integration is no longer pulled by the over-cancelling MIM, so the pair runs at a slightly lower gm against the same trim current. The trim unit fingers went from 0.6 to 0.54 um. The step became 0.342, 0.263 and 0.391 mV at tt, ss_cold and ff_hot, the range at ss_cold -8.17/+8.38 mV against 6 sigma of 7.02 mV (sigma 1.17 mV over 20 samples), and the held drift at the largest code at most 0.561 mV. The step fell by 7 % rather than 10 %, because the drain nets' wiring does not scale with the units. `signoff run signoff/comparator.toml` passes DRC, LVS and its noise row with the narrower units.

## TDC step against the PMOS-steered comparator

On the extracted core at tt, `tdc_codes` needed TRIM_TDC 15, the end of its range, and read T8 +0.56 code. `comparator_delay` on the extracted comparator gave an octave of 0.864, 1.050 and 0.817 ns at tt, ss_cold and ff_hot, while the Vernier step in `tdc_spacing` was 0.757, 0.994 and 0.688 ns, about 14 % short at tt, so the trim had to move every threshold to place T4 and the spread ran past its range. The fast line's imbalance device is now 0.36 um against the slow line's 0.15 um (a ratio of 2.4, with a DC current ratio of 2.26 to 2.32 at every corner), which makes the step 0.825, 1.088 and 0.750 ns. Stage 0 of the START line is a cell of its own (`tdc_stage_lead`) with a 0.28 um imbalance, which adds about 0.28 ns (about six trim codes) to the START path. With the trim found at 1.2 V and 27 C and held, `tdc_codes` on this build reads every threshold within -0.06 to +0.19 code at tt (trim 10) and -0.31 to +0.19 code at ff_hot (trim 15), but T1 at +0.56 code at ss_cold (trim 3), where the comparator's delay flattens above 16 LSB (0.844 ns from 16 to 32 LSB and 0.576 ns from 32 to 64 LSB against about 1.05 ns below). No single ratio meets T1 at both ss_cold and ff_hot: 0.38 um gave +0.69 and -0.44 code, 0.36 um gives +0.56 and -0.44 code. The drawn Vernier columns are still two identical cells side by side, and the area is unchanged.

The trim procedure in adc_dc, which probes the core on the two arrays with the divider's taps (`core_probe`), finds TRIM_TDC 15 at tt and ff_hot and 12 at ss_cold, where `tdc_codes` finds 10, 15 and 3. Two scratch copies of the `tdc_codes` deck at tt narrow it down. With its inputs let float from 4 ns before the decision it found 11 instead of 10, and with VRP and VRN behind 600 kohm and 0.4 pF, as the divider's taps are, it found 7. Neither moves the code towards 15, so the floating top plates and the taps are not the cause. The comparator trim (code 1 in `core_probe`, 0 in `tdc_codes`), the comparator clock (a bench buffer in `core_probe`, the clock gate in `tdc_codes`) and the start (an operating point against a supply ramp) remain to be tested. The converter converts with the procedure's codes (code error 0.495, 0.292 and 0.499 LSB), but a code at the end of the range leaves no margin, so this stays open.

## make sim ran the schematic core

`make sim` built its own netlists from the xschem leaves only, so after the core was drawn it still simulated the schematic comparator and TDC while every sign-off bench simulated their extractions. On this build its trim search found TRIM_TDC 0 at tt, where adc_dc on the extracted core found 15, with the same comparator code. It now takes the comparator and the TDC from `build/pex` (the `sim` target depends on `pex`) and finds 15 with a code error of 0.495 LSB, as adc_dc does. The extraction therefore moves the procedure's TDC code by 15 codes, about 0.75 ns between START and STOP, which leaves TRIM_TDC at the end of its range (TDC step against the PMOS-steered comparator, above). Where in the drawn cells that delay arises was not traced.

## Comparator noise with the latch

`comparator_noise` integrated the first stage alone (0.205 mV worst), while the latch carries a quarter to 0.4 of the offset variance and the first stage's gain is only about 2.5 to 3.2 when the latch fires. The bench now adds the latch's input-referred noise, from a linearised copy of the latch at its mid-window levels, weighted by 1 up to the firing moment and by exp(-(t - tf)/tau) after it, and referred to the input through the first stage's gain under the same weight. It gives 0.492, 0.365 and 0.665 mV at tt, ss_cold and ff_hot (first stage 0.166, 0.123 and 0.205 mV, latch 0.463, 0.343 and 0.632 mV), against the 0.6 mV the comparator is designed for (`signoff sim signoff/comparator.toml comparator_noise --corner tt,ss_cold,ff_hot`, this build). The estimate depends on the window: ending it at the firing moment gave 0.91 to 1.13 mV, and the gains of 3.79 to 7.44 that `comparator_stages` measures on the schematic would shrink the latch term by 1.5 to 2.3 times. At ff_hot the model's SNDR falls to about 56 dB with this noise. The row stays open at ff_hot (listed in `signoff/pending`); the cure is more first-stage gain at the firing moment or a quieter latch, which moves the octave and the TDC with it.

## Block runs of the model under mismatch

With the floating top plates held at the input common mode through 1 Gohm for the operating point, `dac_gain` found no operating point in 3 of 10 mismatch samples at tt (gmin and source stepping failed and ngspice fell back to a transient start, which voids the run). 1 Mohm for the operating point, opened 0.1 us into the run and raised to 1 Gohm with `altermod` for the .ac, served at tt, but at ss_cold 7 of 10 samples still found no operating point, with the kit's poly resistors beyond their vmax during gmin stepping. `comparator_noise` at 1 LSB failed its measures in 1 of 10 samples at tt and ff_hot, because the sample's offset turned one of its two decisions. In a mismatch sample the model benches therefore run `dac_gain`, `comparator_noise` and the unit capacitor on the kit's nominal sections, and the model draws each unit capacitor from the kit's cap_cmim matching with the sample's seed, which is the draw those devices would have made. The comparator's and the TDC's mismatch still come from the core sweep on the sample's devices. The converter's own operating point under mismatch at ss_cold is therefore not shown by any bench. Because these block runs are the same in every sample of a corner, the first run at the corner now simulates them and the others read its stored figures (CI stopped at its time limit).

## Model simulator

The real-number model first ran in Icarus at about 1,100 conversions a second, so a code-density ramp of 131,072 conversions would have cost two minutes of CPU for each of 60 runs. Icarus also mis-compiled a `case` on a string (a compare of mismatched widths at run time). The model is compiled by Verilator once in `make all` (`build/model/sar_adc_model`, about 10 s) and converts about 30,000 a second; its parameters and inputs are read at run time, and its noise comes from its own xorshift generator, so a seed gives the same draw in either simulator. The controller's Icarus benches run the same model source.

## Core sweep window at ss_cold

The first core sweep gave each decision a 35 ns window. At ss_cold the START line needs about 50 ns to reach its last stage, so no decision read a code above 4, the fitted Vernier step came out at 1.66 ns against an octave of 1.04 ns, and model_decisions gave 10.0 mean decisions at ss_cold. The window is now 75 ns of a 100 ns cycle. With gear integration at reltol 1e-3 the sweep at ff, 1.2 V and 27 C stopped on a timestep too small at the replica's input; trapezoidal integration at 1e-3 runs through in 30 % of the iterations of gear at 1e-4, and moved the first six decisions by at most 45 ps (main) and 70 ps (replica).

## One scale for the skip table

The replica's overdrive is VREF/16, 62.5 mV at the top plates, while the skip table assumed 32 DAC LSB, and one DAC LSB at the top plates is VREF/512/(1 + p). `dac_gain` measures the unit step at 1.7761, 1.7914 and 1.7578 mV at tt, ss_cold and ff_hot, which puts the replica at 35.19, 34.89 and 35.56 DAC LSB. Every reading error printed against VREF/16 in volts was therefore 0.14 code short against the table. The table is regenerated for 35.2 DAC LSB (`rtl/gen_skip_table.py`), so a TDC threshold at VREF/16/2^(k-1) in volts is where the table expects it, within 0.01 code at ss_cold and ff_hot. The other way, VRP and VRN at 32 DAC LSB, would have changed the divider and rerun every core bench. The bound is about 10 % larger, which skips a little less, and a code 8 now acts as a threshold at -0.275 LSB rather than -0.25 LSB.

## Controller power after routing

The synthesised controller was estimated at 6.13 uW at tt. Routed, with its clock tree, the result flops that replace the latches and the flow's parasitics, it takes 11.30 uW (flops 7.45, clock tree 2.10, logic 1.75 uW; OpenSTA on the routed netlist with the gate-level replay's activity). The kit's default clock tree of 30 sg13g2_buf_16 had taken 11.6 uW alone; small buffers with a 60 um buffer distance give 21 sg13g2_buf_2. The 19 result flops cost about 2.2 uW against latches, which a clock gate could recover, but the platform marks sg13g2_lgcp_1 as not to be used. The converter's power row still holds with about 17.3 uW at tt.

## Model dies: the trim and the conversions from one short sweep

model_sndr and model_linearity trimmed each mismatch die on the model, as a tester would, and then converted on it, both from one 12-decision core sweep at the shipped codes: 0.35, 2.0, 11.3 and 64 LSB of VREF/512 a sign, and one decision a sign at a second code of each trim. At tt, mismatch sample 1 read a DNL of 3.44 LSB with two missing codes (CI on a clean clone of commit 66155bd). The model's decision time between 11.3 and 64 LSB is a straight line in log2 of the overdrive, and its TDC trim delay and thresholds are bounded by a few integer codes. At the die's codes, 1/13, the model puts T2 at 32.7 and 38.8 LSB for the two signs, where the core on the same devices and codes steps between 20.7 and 24.7 and between 24.7 and 29.3 LSB: at least 0.40 code beyond the core, and for both signs past the skip table's bound for code 2 (35.2 DAC LSB, 31.3 LSB of VREF/512), which the core's steps lie below (a check that runs the core at the die's codes at 16 residues from 17.4 to 58.7 LSB against the model's first decision on a fine grid, `signoff sim signoff/adc.toml model_linearity --corner tt --samples 2` on commit 7f7206c with the check added).

Three remedies were run on the first six dies at tt (the same bench with each): the three residues 22.6, 32 and 45.3 LSB added to the one sweep (18 decisions) met the DNL in sample 1 (0.262 LSB) but left the model's code-2 step 0.12 to 0.30 code beyond the core's in four dies; the 42-decision sweep of model_decisions left up to 0.20 code (sample 1 0.237 LSB); and a second fit of the model that converts, from a 14-decision sweep at the die's own codes with those residues added, left up to 0.21 code. The last is kept for model_linearity, and model_tdc_check holds its code steps against the core's on model_linearity's dies 1 to 10. It first went into model_sndr too, and was reverted once for the CI's time (CI ran past its stop on the code that had passed it, below). model_sndr converts on the short sweep's fit, with which its rows are met, since the refit at three corners adds 20 sweeps of 14 decisions that are not shared with model_linearity.

A 0.5 ns largest step in the core sweep would have cut a 12-decision sweep at ff_hot from 22,204 to 15,464 Newton iterations (126 to 88 s of CPU). Run again with it, six of seven stored sweeps (12 to 16 decisions each, at the three corners) read one or two TDC codes differently and the seven moved delays by up to 0.21 ns, so the sweep keeps its 0.2 ns step.

## TDC read small residues past its guard in whole conversions

In continuous conversion at tt the TDC read small residues up to 0.94 code above the code due to them (`adc_continuous`, which converts each input twice and judges every decision of the second conversion against the residue on the top plates), where the skip table allows 0.75. The trim procedure had stopped at TRIM_TDC 15, the end of its range ("T4 stays set at -9.291 mV up to code 15"), so it could not take that up either.

Two causes, both shown by runs at tt with trim 1/15.
- The top plates sat at 0.573 to 0.579 V in the decisions, while the replica's taps sat at 0.598 to 0.608 V. The 90 tracking units return from the input's 0.6 V to VCM at the sampling edge, which pulls the top plates down by about 16 mV, VCM dipped 6.4 mV at the same edge and the sample switches add a few millivolts. The comparator's tail charge, and so its decision time, falls with the input common mode: on `core_probe`, T4 read +0.02 code at 0.6 V and +0.77 code at 0.58 V. Lowering the replica's taps to the same 0.575 V does not cure it, because both comparators then slow and the octave grows against the TDC step: T4 still read +0.54 code.
- The replica kicks its own taps at every decision. Behind 0.4 pF of decoupling, VRP - VRN grew from 62.5 to 65.6 mV and the taps' common mode rose by 8 mV over a conversion, both of which make the replica faster.

Fixes. Nine units a side, stepped from VSS to VREF by a dac_switch on TRACK_BOT and its new complement TRACK_BOT_B (`clock_gate`), push the top plates back by as much as the tracking units pull them down (9 x 1.0 V against 90 x 0.1 V), independently of the parasitic. VREF drives them because a first try from VSS to VCM made VCM dip 12 mV. The top plates now sit at 0.594 to 0.597 V and VCM dips 3 mV. VRP and VRN have 1.6 pF each, which holds the taps' common mode within 4 mV and VRP - VRN within 2.4 % in a conversion. The nine units add about 1.8 % to the top-plate capacitance, which the dac_gain bench sees as parasitic.

With the top plates at the replica's 0.6 V the trim procedure on `core_probe` reads what the converter reads, but it then found TRIM_TDC 14 at tt and still stopped at 15 with the ff process. The 16 codes spanned about 0.75 code, less than the spread of the three processes at 1.2 V and 27 C. The trim loads are now 1/2 um instead of 1/1 um, so the 16 codes span about 1.5 code, and the START line's lead cell has a 0.2 um imbalance device instead of 0.28 um, which moved T4 by -0.37 code at trim 15. The procedure now finds TRIM_TDC 9, 5 and 13 with the tt, ss and ff processes (`adc_continuous`, the repaired build). The drawn TDC passes DRC and LVS at 7,973 um2 (7,398 before).

The repaired build converts with a code error of 0.309, 0.107 and 0.304 LSB at adc_dc's five inputs, and the model agrees with those codes exactly (CI on a clean clone of this build). In continuous conversion the code error is 0.484 LSB over eleven inputs at tt and 0.200 and 0.449 LSB over five at ss_cold and ff_hot, and the largest reading above the due code is -0.02, -0.68 and +0.68 code (`signoff sim signoff/adc.toml adc_continuous --corner tt,ss_cold,ff_hot`, the repaired build; the bench was later folded into `adc_dc`). The margin at ff_hot is small: the +0.68 is a code 8 at 0.93 mV. Most readings now fall below their due code, by up to 2.4 code at ss_cold, where the trim found at 1.2 V and 27 C is held at 1.08 V and -40 C, so the model's mean decisions rose to 8.04, 8.57 and 7.31 (with the core sweep before the change below). The power at tt rose from 17.56 to 19.19 uW: the analog supply from 5.92 to 7.26 uW, most of it the doubled trim loads on both Vernier lines, which switch at every decision, and the controller from 11.18 to 11.47 uW with the extra decisions.

Lowering the replica's taps to the top plates' 0.575 V was tried and left: both comparators slowed, and T4 still read +0.54 code at trim 15 on `core_probe`, because the octave grows against the TDC step.

The model's core sweep still reads small residues lower than the converter does. Over the decisions at the held trim that read codes 2 to 8, the mean excess over the due code is -0.76, -1.43 and -0.59 code in the converter's continuous conversions at tt, ss_cold and ff_hot (57, 27 and 24 readings, largest -0.02, -0.68 and +0.69; CI on a clean clone of commit 9f92dd5), against -1.20, -1.71 and -0.88 code at tt, ss_cold and ff_hot in the sweep that drove the top plates at 0.600 V through 2 kohm from stiff taps (scratch runs of the sweep deck on this build's extraction, trim 1/9, 1/5 and 1/13). Three ways were tried to put the sweep in the converter's conditions.
- Feeding it from the divider at its 100 ns cycle made the replica kick its taps harder than in the converter: the model read 9 LSB away from the transistors at tt and its fit failed at ss_cold.
- A deck in the converter's surroundings (commit 288b1ae): the divider's taps with VREF behind 2 ohm, both arrays and the common-mode units on top plates that float through each decision, CK_CMP and TDC_CLR from the clock gate at 2 MHz, and the decisions in frames of 20 cycles, 3 sampling and 7 deciding. The taps then behave as in a conversion (VRP - VRN 62.3 to 64.1 mV, their common mode 0.600 to 0.605 V through a frame), but the mean excess was -1.12, -2.07 and -0.69 code, no closer to the converter, and the sweep took 462 to 518 s of wall time against 134 to 153 s. With trapezoidal integration it stopped on a timestep too small in a TDC latch at tt, and a decision near a threshold changed its code with the largest step; gear ran through. It was reverted (commit 2457373).
- The sweep's top plates sat at 0.600 V, where the converter's sit at 0.592 to 0.596 V at its decisions at tt, below the replica's taps at 0.599 to 0.606 V (adc_continuous's conversions at tt). In the frame deck above at tt, top plates 5 mV lower lengthened the START to STOP interval at 4 DAC LSB by about 0.18 ns, about 0.2 code. `dac_gain` now prints the top plates' common mode after the sampling edge, 0.5950, 0.5983 and 0.5915 V at tt, ss_cold and ff_hot, and the sweep puts its residues about it, the taps staying at 0.6 VREF. The fitted T3 to T5 levels rose by 5 to 18 % at tt and 12 to 23 % at ss_cold, and fell by 12 to 19 % at ff_hot, and the mean excess became -1.06, -1.50 and -0.94 code, 0.30, 0.07 and 0.35 code below the converter. This is kept, since the level is the converter's.

With the last of these, `model_decisions` finds the model's own TDC trim at 2, 0 and 9 with the tt, ss and ff processes (3, 0 and 5 before), against 9, 5 and 13 on `core_probe`; the ss code is still at the end of the range. Its mean decisions are 7.58, 8.53 and 7.62 at tt, ss_cold and ff_hot, so the stretch of 8.5 is still missed at ss_cold; the model's codes lie within 1 LSB of the transistors' at adc_dc's and adc_continuous's inputs at every corner, and its SNDR rose to 56.03 dB worst at ff_hot, at least 56 dB in every sample (CI on a clean clone of commit 9f92dd5). What else makes the converter read about 0.3 code higher than any core deck at tt and ff_hot was not found; in an early version of the frame deck that repeated one input at tt, the first decision read the same interval as `core_probe` (2.76 against 2.79 ns at 9.29 mV), and later ones 0.4 ns less as the taps took up the replica's kick.

The clean-clone CI of commit 903351c failed on one run: core_offset at ss_cold, mismatch sample 9, stopped at its first probe with a timestep too small at 40.1 ns (trouble with node xref.n11, after pivot warnings). The same sample completes with the replica taps' former 0.4 pF decoupling, so the 1.6 pF caps trigger it. The probe decks (`core_probe`, `comparator_probe`) were the only benches that drove the divider's VREF from an ideal source, where every converter bench has 2 ohm. With VREF behind 2 ohm the sample completes, with a residual offset of 0.047 mV, as it did with 0.4 pF. Why the ideal source with the larger caps stops the timestep at that one sample was not traced. The same CI took 676 core-minutes, of which adc_continuous's 42 conversions are the largest new share.

## CI stopped at its time limit

The CI that judged commit 06b9f89 was stopped at its 120-minute limit during the planted-fault runs of `signoff run signoff/adc.toml`, after 6,136 s of rows. A clean-clone CI of the same commit on this 8-core machine finished in 1 h 59 min and took 795 core-minutes. The cause was the number of transistor conversions and of repeated block runs, not one slow run:
- `adc_continuous` converted each of its inputs twice in a process of its own, 42 conversions at the three corners, and repeated `adc_dc`'s trim search and model block runs at each corner. Beside `adc_dc`'s 15 conversions that is 57 conversions, which took 280 to 590 s of CPU each in that CI.
- Every one of the 53 model runs simulated `dac_gain`, `comparator_noise` and the unit capacitor again, although in a mismatch sample they run on the nominal devices and give the same figures at every sample of a corner (about 37 s of CPU a run at tt).
- A `core_offset` sample took 56 to 94 s of CPU on a lightly loaded machine, and 40 % of its Newton iterations were spent in operating points (10,668 of 26,485 for the nominal die at tt). The first Newton attempt never converges on `comparator_probe`, and the gmin stepping that follows the failed attempt took up to 3,100 iterations a probe.

The fixes keep every row. The continuous rows now judge a conversion that follows a conversion of another input, where `adc_continuous` repeated the same input.
- `adc_dc` now converts its inputs in chains of two, each chain one ngspice process in which the second conversion follows the first as in continuous operation (-460.3 LSB is converted alone), and holds the TDC reading of every decision against the residue on the top plates. At tt it adds the six inputs of `code_error_continuous`. The rows `code_error_continuous`, `tdc_guard` and `model_agreement_continuous` read its figures, and `adc_continuous` is removed. This is 21 conversions in place of 57, with one trim search and one model characterisation at each corner. Its trim search runs one probe at a time, since the two guessed probes of each round took a third more CPU for about a minute less wall time.
- The model's block runs are shared. The first run at a corner simulates each block deck and stores its log and figures in `build/model/blocks`, keyed by a hash of the expanded deck with every included file's content, the `.spiceinit` and the OSDI models. The seed is left out of the key only where nothing in the deck draws a random number. Later runs that find the same key under a file lock read the stored figures from the stored log. The figures of every model run compared (model_sndr at tt, ss_cold and ff_hot, model_linearity and model_decisions at tt) are identical to those of fresh runs.
- `comparator_probe` goes straight to gmin stepping (`.option noopiter`), holds both DEC latches high in the operating point and clocks at 1 ns instead of 40 ns. The wait had only let a latch left metastable by the operating point settle, and with the latch held the flip moves by about 0.5 uV at sample 1 at tt. `core_offset` no longer simulates a probe whose sign follows from an earlier one at the same code and condition, and starts the residual search at ±0.25 mV, which ends on the same grid as the ±1 mV start. At tt the trim and residual codes and offsets of the nominal die and of samples 1 to 3 are identical to the previous bench's, as are those of the nominal dies at ss_cold and ff_hot and of sample 9 at ss_cold, and a sample takes 14 to 31 s of CPU instead of 56 to 94 s.

A chain of three conversions stopped at ff_hot in its third conversion, with a timestep too small (6e-20 s) at the first capture edge at 22.5 us. The input was +0.4 LSB after -460.3 and -230.4 LSB. The same deck run again outside signoff stopped at the same point, while a chain of -230.4 and +0.4 LSB converted both. The cause was not traced, so the chains hold two conversions, which avoids the stop without explaining it.

The clean-clone CI of commit da8d076, with these changes, exited 0 in 52.5 minutes and 300 core-minutes on this 8-core machine (`/usr/bin/time -v`), with every figure of the rows equal to the earlier runs' apart from the rows that now read `adc_dc`'s chained conversions. adc_dc's 21 conversions took 133 core-minutes, so the 180 core-minutes that a 2-core machine needs are still missed (listed as ci_cpu). A cheaper conversion (conversion_cpu) is what is left to gain.

## CI ran past its stop on the code that had passed it

The CI that judged commit 2ed1379, whose circuits, benches and model are commit 7f7206c's, was stopped at its 7,200 s limit in the converter's planted-fault runs, after 5,622 s of rows; commit 7f7206c itself had passed in 5,130 s. A clean-clone CI of the same code on this machine had ended adc_dc's corner runs and the model runs 71 minutes in (its run folders' times), when the runs at 1.32 V and -40 C had not started. Read from signoff's scheduler and those folders:
- signoff starts eight jobs at a time in the order of the rows, the specification's first, so the runs at a row's other supply and temperature (code_error_cold_high_supply) queue behind the 119 runs of the specification's rows. Each of them then searched the trim again (15 probes, about 7 minutes under that load), converted its five inputs (about 27 minutes) and characterised the model, which no row reads there (about 7 minutes).
- The drawn comparator's and TDC's configurations ran before the converter's (about 19 minutes with `make all` and pytest).
- The planted replica fault runs model_decisions at three corners after the rows, each with two 42-decision core sweeps in one process (about 20 minutes).
The refit of the model dies (Model dies, above) added about 340 core-minutes more: 146.7 minutes and 851 core-minutes (clean-clone CI of commit 5170abb).

The fixes change no row, limit, circuit or trim:
- The trim search's result is stored in `build/model/blocks`, keyed by its probe decks, models and netlist without the run's own supply and temperature, which the search does not use: it moves the die to 1.2 V and 27 C, and in the clean-clone CI of commit 5170abb each process's run at 1.32 V and -40 C read the same 15 probes, sign and code, as its corner run. The runs at 1.32 V and -40 C take the codes from there.
- Away from the corner's own supply and temperature adc_dc characterises no model.
- A corner's run of adc_dc starts the conversions at 1.32 V and -40 C for its models beside its own (`start_early`) and waits for them. The conversions are stored in `build/model/blocks` under the expanded deck and the controller image, and the runs at those conditions read them back, or wait for them under the entry's lock.
- A core sweep of more than 18 decisions runs in parts of 14 side by side (`model/core_sweep.py`). On model_decisions' 42-decision plan at ff_hot the parts read the same 42 codes and decisions as the one sweep; the later decisions' delays moved by up to 50 ps (main) and 23 ps (replica), as the replica's taps charge over a long sweep.
- model_sndr converts on the short sweep's fit (Model dies), and the check of the model's code steps is a bench of its own (model_tdc_check) on 10 dies, whose row comes last.
- `make test` runs the three configurations side by side.
A clean-clone CI of commit 1641ea8, with the refit in model_sndr too and the long sweeps whole, was stopped after 58 minutes, when its 18 conversion processes (with the early ones) were about half done beside five model runs on 8 cores, on course for about two hours.

The clean-clone CI of commit 42c0b13, with these changes, exited 0 in 95.3 minutes and 702 core-minutes on this 8-core machine with nothing else running (`/usr/bin/time -v`): SIGNOFF OPEN for the converter (tdc_guard and the replica fault, both listed) and for the comparator (its listed noise row), SIGNOFF PASS for the TDC. The converter's rows took 5,050 s and its planted faults 377 s. The runs at 1.32 V and -40 C read their trims and all 15 conversions back and took 3 s each, and every adc_dc figure at the corners and at 1.32 V and -40 C is the one that the CI of commit 5170abb printed. A model_decisions run took 8.4 to 8.6 minutes (15.6 to 17.3 before). Its parts moved the model's trim of the nominal die at tt from TRIM_TDC 10 to 9, and its mean decisions from 7.82 to 7.60 (7.84 to 7.81 at ss_cold, 7.51 to 7.56 at ff_hot). adc_dc's 36 conversions took 306 of the 702 core-minutes, so the 180 core-minutes of a 2-core machine are still missed (ci_cpu), and on this machine the run ends within 25 minutes of the 120-minute stop.

## Comparator octave at the top of the supply and cold

At 1.32 V and -40 C the whole converter's code error was 6 to 15 LSB with each process, with TDC readings up to five codes above the due code; no bench had put a supply above 1.08 V with -40 C. The first stage's tail capacitor ran out of charge before FN and FP reached the pair's source: at the top of the supply they start higher, and at -40 C the pair stops at a lower TS. With tt at 1.32 V and -40 C, FN and FP stopped at 0.5 to 0.7 V, where at 1.2 V and 27 C they reach TS near 0.4 V, so the second-stage input devices went on holding the latch while it resolved. The decision time then grew by 1.2 to 1.7 ns an octave, against 0.87 ns at 1.2 V and 27 C, while the Vernier step, a copy of the latch without those devices, fell to 0.50 ns (`comparator_delay` and `tdc_spacing` at tt, 1.32 V and -40 C, on the build before).

The tail capacitor is 26 x 26 um (20 x 20 um before), enough charge for FN and FP to reach TS at 1.32 V and -40 C, where the charge runs shortest; at 25 x 25 um the octave there was 3 % longer than at 26 x 26 um, and the other crossings were not simulated at the block level. The larger capacitor pulls TS lower at the clock edge, which kicked the top plates by -5.7/+4.1 mV at tt, so the kick cancellers are 20.1 um in three fingers (12.3 um in two before). With those changes the worst SNDR sample at ff_hot fell from 56.03 to 55.76 dB, with the comparator's noise there at 0.677 mV (0.665 before) and the top-plate parasitic at 13.7 % (12.9 % before); how much of the fall each gave was not separated. The second-stage input devices' channel noise is most of the latch's share of the input noise, so they are 1.5/2.25 um (1.8/2.25 um before), which gives 0.397, 0.206 and 0.622 mV at tt, ss_cold and ff_hot (`comparator_noise`, this build). The shorter octave at 1.2 V and 27 C put T4 below the TDC trim's range, so the START line's lead cell is 0.46 um (0.2 um before). The Vernier ratio is unchanged: at 1.2 V and 27 C the octave is now shorter than the step, so small residues read low there, which costs decisions, not codes, while a shorter step would read them high with ff at 1.32 V and -40 C. At 1.32 V and -40 C the octave is now 0.50, 0.56 and 0.46 ns with tt, ss and ff against a Vernier step of 0.51, 0.62 and 0.45 ns (`comparator_delay` and `tdc_spacing`, this build), and the converter's code error there is 0.490, 0.309 and 0.490 LSB with the largest reading +0.34, +0.20 and +1.17 code above the due code (code_error_cold_high_supply, CI on a clean clone of this build); the +1.17 with ff lies past the skip table's 0.75-code guard, and the redundancy took it up there. The smaller second-stage devices and the larger capacitor cost offset: the latch's share and the untrimmed sigma rose, and the trim's range no longer covers 6 sigma (listed as comparator_latch_share and trim_range).

The model's short core sweep then stopped at ff_hot on a timestep too small in a TDC latch, with trapezoidal integration, 5 ns into its fifth decision. It now limits the step to 0.2 ns, with which the same deck runs through; what in the latch stopped the step was not traced, so this is a limit on the integration, not a cure.

The CI of this build (commit 66155bd) failed three rows that the build before met, and the decisions row no longer catches the planted replica fault (mean decisions 8.34, 8.81 and 8.07 at tt, ss_cold and ff_hot); of these only the DNL's cause is traced (Model dies, above). At ff_hot one TDC reading ran 0.85 code above its due code, a code 8 at about 1 mV on the top plates in the last decision of the +0.78 mV input, against the skip table's 0.75-code guard (tdc_guard); the comparator's offset there, with the trim held from 1.2 V and 27 C, is the first thing to measure. At tt one model die of 20 (mismatch sample 1) reads a DNL of 3.44 LSB with two missing codes; its own trim procedure put its TDC code at 13, and across that CI's model runs the dies' TDC codes spread over the whole range, 0 to 15. All four are listed in `signoff/pending`.
