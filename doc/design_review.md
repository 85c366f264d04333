# Design review table

The plan was reviewed twice before design work. The first review gave findings R1 to R10, the second gave the cases S1 to S4. Each row names the failing case, its severity, the fix, and the test or run that covers it, with its result now. Runs are at tt on schematics unless the row says otherwise.

| id | failing case | severity | fix | test or run | result now |
|---|---|---|---|---|---|
| R1 | a registered TDC clear blinds every measurement after the first decision | high | clock_gate makes TDC_CLR as a pulse from CLK | `make review-r1`: one conversion at tt with TDC_CLR, CK_CMP and the capture edge plotted (doc/r1_tdc_clear.png) and every decision's TDC code printed | at tt (`make review-r1`, 2026-12-22): code 676 in 9 decisions, and 6 of the 8 decisions after the first read non-zero TDC codes (0, 0, 2, 3, 2, 5, 4, 8); the other two residues were above 32 LSB |
| R2 | the skip condition tested the wrong sum and compared a code with LSB | high | bound B = Vtop/2^(c-2) LSB and the generated table | `tests/test_skip_table.py`: the generated table against an exhaustive check of the rule (every step and code, 4,002 residues of both signs) | 26 passed |
| R3 | the plain sum of signed weights loses the LSB | high | CODE = 511 + signed weights + d11 | `benches/logic_bench.sv` through `tests/test_logic.py`: +0.3 and +1.7 LSB give 512 and 513, -600 and +700 LSB give 0 and 1023, with the assist on and off | 32 passed, 0 failed |
| R4 | one capacitor per weight makes the MSB one LSB light | high | every weight from identical unit cap_cmim instances | `dac_weights`: each weight's capacitance as a ratio to the unit | worst ratio error 3.3e-7 % |
| R5 | the model left out the array gain | high | the model takes its weights, gain and pedestal from simulations | model_agreement at every corner and a planted top-plate fault | not built yet, listed in signoff/pending |
| R6 | TDC thresholds above the comparator's logarithmic range give wrong skips | high | replica at a 32 LSB overdrive, comparator logarithmic to 32 LSB | `comparator_delay` from 0.25 to 512 LSB at tt (doc/comparator_delay.png) | logarithmic to 64 LSB at tt: 0.230 ns an octave from 0.25 to 32 LSB, 0.313 ns from 32 to 64 LSB; ss_cold and ff_hot not run yet |
| R7 | the TDC reading error used up the guard and the decision margin | high | replica START, Vernier cells from the latch's devices, trim to +0.25 code | `tdc_codes` at tt, each threshold's error in codes with TRIM_TDC held | at tt, `signoff sim signoff/adc.toml tdc_codes --corner tt` with TRIM_TDC 8 gave threshold errors of +0.08 (T1) to +0.67 code (T8) against nominal, -0.17 to +0.42 code against the +0.25 target; the Vernier step is about 8% short (design notes); ss_cold and ff_hot not run yet. A conversion traced at tt before the start-state and VREF-switch fixes read residues up to 4 codes small (design notes); after them the per-decision readings were not traced again |
| R8 | an offset trim through the first stage's current drifts with temperature | medium | trim through an auxiliary pair driven from VRP/VRN | `core_offset` at tt, ss_cold and ff_hot with the trim found at 1.2 V and 27 C | fails: in CI (2026-12-22) 13 of 20 samples at tt and at ff_hot ended at the end of the trim range and residuals reached 19.98 mV at tt, so the untrimmed offset is far above 2 mV sigma; the likely cause is the weak first stage (design notes); the run that drives the trim to the end of its range by an applied offset is not written yet; the row is on the pending list |
| R9 | the CI budget priced only the whole conversions | medium | one ngspice process per trim search, budgets per bench | the README's bench table gives each bench's measured time | still open: a transistor conversion costs 338 s of CPU alone at tt against the 60 s planned, and a whole `signoff run` needs about 450 core-minutes against 120 (the README's bench table, from the `signoff sim` runs of 2026-12-22); the trim searches do run one ngspice process each |
| R10 | the stress rule forbade the bootstrapped gate | medium | no \|Vgs\| or \|Vgd\| above 1.32 V on any device in any phase | `sample_switch_stress` over a full-scale input | 1.264 V at tt; 1.382 V at ff_hot, which misses (see the design notes) |
| S1 | the TDC clear can erase the result before a routed controller captures it | high | the decision is held by the SR latch through reset, TDC_CLR starts 6.5 ns after CLK rises | `clock_gate_timing` and `tdc_codes` at tt | partly fixed: DEC is held, but T changes about 1 ns after CLK rises until the clear; the flow's minimum input delays are not set because the flow is not built |
| S2 | the offset trim trusts single noisy decisions | high | each tester probe is a majority of 101 decisions; a noise-free simulation declares itself and uses one | `tests/test_trim.py` with a noisy fake comparator (0.6 mV noise, offsets of +3.1 and -5.3 mV) | fixed in the procedure; the model run with noise is not built yet |
| S3 | the replica comparator ran at 0.5 V common mode and the main one at 0.6 V | high | VRP and VRN are taps at 0.6 VREF ± VREF/32 | `vcm_divider_dc` | fixed: VRP 0.63122 V, VRN 0.56873 V, Vtop 62.497 mV at tt |
| S4 | inputs between 0.97 V and 1.0 V all read the end code | medium | the 20-unit weight's bottom plates follow the input while tracking | adc_dc at ±90% of full scale | still open: the 20-unit plates track the input, but the top plates carry about 6% of parasitic against the array (the comparator pair, wiring and switches), so the best-fit line reaches code 1023 at 0.941 V at tt and 0.938 V at ff_hot (adc_dc); kept as the project row `input_range` (at least 1.0 V), on the pending list |
