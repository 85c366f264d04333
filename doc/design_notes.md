# Design notes

Each entry is a design failure met while building the converter, with its cause and the fix or the state it was left in. Figures name the bench and corner that made them.

## Comparator input pair kicks the floating top plates

The first comparator cut used a 62/0.5 um input pair (20 fingers) for a 1 mV offset sigma. In `core_probe` at tt, the rising comparator clock pulled both top plates down by about 0.19 V and VRP/VRN by about the same, because the pair's gate-to-channel charge moves with the tail node while the top plates float. The replica's overdrive fell from 62.5 mV to about 44 mV during its own decision. The TDC trim absorbs the steady part of that shift, so the design was kept for the first whole-converter run.

A smaller pair (24/0.4 um with 0.2/0.5 um trim units) was tried to cut the kick by about three. With it the comparator's decision no longer followed the input within ±24 mV in `comparator_trim` at tt, and the cause was not found in the time given, so the pair was put back. The kick stays open: the fix is to size the pair near the offset limit (about 8 um² for 2 mV sigma) and find what broke the smaller cut, or to neutralise the tail-node charge with cross-coupled dummies.

## TDC outputs change about 1 ns after the capture edge

When CLK rises the comparators reset, and the falling DONE edges race down the Vernier lines. Before the fix, late falling edges set T5 to T8 again after TDC_CLR had ended. The lines are now cleared by TDC_CLR as well. T bits still change about 1 ns after CLK rises, until TDC_CLR (6.5 ns after CLK at tt) clears them, so the controller's hold margin on T is about 1 ns. The decision itself is held by the SR latch through reset.

## OSDI models missing in the trim process

The trim search runs ngspice as a shared library inside Python, which does not read the `.spiceinit` that signoff prepares. The kit's PSP and resistor models are OSDI, so the first core deck failed to load (`Unable to find definition of model ...rmod_rhigh`). The core tester now runs that file's commands before it loads the deck.

## Simulation time

A core decision (`core_probe`, 75 ns) costs about 11 s of CPU and a whole conversion several minutes, almost all of it in PSP device evaluation (about 5 us per MOS per iteration). The trim searches were cut to about 18 probes by searching the residual of one code only and skipping the TDC refinement, and the five DC conversions of `adc_dc` run as five processes side by side. Relaxing reltol to 1e-3 cut the time points by 1.8 in a test, but was not adopted because the top plates float and the LSB is 1.95 mV.

## Sample switch hold droop at ff_hot

`sample_switch_stress` gives a droop of 2.54 LSB over 10 us at ff_hot against a 0.1 LSB budget (0.020 LSB at tt). The thick-oxide main switch leaks only about 2.6 pA in an operating point at ff_hot, which would be 0.012 LSB. With `.option gmin=1e-15` the same transient gives 0.33 LSB of the opposite sign, and a lone array showed about 71 pA in an operating point. The cause is not found yet and may lie in the simulator's gmin rather than the circuit. It stays open.

## Sample switch gate stress at ff_hot

The worst |Vgs| and |Vgd| are 1.264 V at tt and 1.382 V at ff_hot against 1.32 V. The excess comes from switching kicks (the bootstrap top rising above VDD at turn-on, gate and capacitor bottom dipping below ground at turn-off), reduced from 1.51 V in a first cut. At ff_hot every inverter already swings the whole 1.32 V, so no overshoot is left. It stays open.

## Divider power at ff_hot

`vcm_divider_dc` gives 0.42 uW at tt and 0.64 uW at ff_hot against the 0.5 uW block budget. The power row is judged at tt only. About 30% more resistance would meet it at every corner, but ss_cold settling (9.3 us against one 10 us conversion) would then need less decoupling.

## Core energy per decision

`clock_gate_timing` at tt gives 3.65 pJ a decision for the comparator, replica and TDC, against a 2 pJ budget, and 0.92 pJ a cycle in the clock gate against its 0.7 uW share. The TDC lines, loaded with MIM capacitors to set the step, dominate. Scaling the TDC and latch capacitors down together keeps the step equal to the octave and is the planned fix.

## TDC step about 8% short of the octave

In `tdc_codes` at tt the threshold error grows by about 0.08 code a stage (T1 +0.08 to T8 +0.67 code against nominal with TRIM_TDC 8), so the Vernier step is about 8% smaller than the comparator's octave. Relative to the +0.25 code target the errors stay within -0.17 to +0.42 code. The fast line's capacitor (3.2 um) should go to about 3.1 um.
