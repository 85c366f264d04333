# sirtdc_housekeeping_adc

A 10-bit, 100 kS/s time-assisted SAR ADC hard macro for the housekeeping channel of a power-management chip, in IHP SG13G2 at 1.2 V (1.08 to 1.32 V), -40 to 85 C. Full scale is ±1.0 V differential from a 1.0 V reference, so one LSB is 1.95 mV. A 2 MHz clock gives 20 cycles a conversion.

The comparator's decision time grows by a nearly constant step each time the residue halves. A replica comparator, which sees a fixed 32 LSB overdrive, starts an eight-stage Vernier TDC and the main comparator stops it, so the TDC code tells the controller how many octaves the residue lies below 32 LSB. When the residue is small, one cycle sets several DAC weights. Eleven steps over redundant weights (240, 128, 64, 36, 20, 11, 6, 3, 2, 1) carry one redundant decision, so a wrong time-derived guess is corrected rather than becoming a code error.

```
             VREF                                     CLK      RST_N
              |                                         |         |
         +----v-----+       +------------+  CK_CMP  +---v---------v----+
 VINP -->| sample   |-TOPP->| comparator |<---------| clock_gate       |
         | switches |       |  (trim)    |--DEC---->|  CK_CMP, TDC_CLR |
 VINN -->| (boot-   |-TOPN->+------------+  |STOP   |  TRACK           |
         | strapped)|   ^   +------------+  v       +------------------+
         +----------+   |   | replica    |->[ tdc ]--T1..T8-->| sar_ctrl (RTL)|--> CODE, EOC
                        |   | comparator | START              | skip table    |--> DECISIONS
         +--------------+-+ +-----^------+                    +-------+-------+--> FIRST_SIGN, FIRST_TDC
         | dac_array x2   |       | VRP, VRN                          |
         | dac_switch x20 |<------+-- vcm_divider (VCM, VRP/VRN, VTP/VTN)
         +----------------+<-------------- UP[9:0], DN[9:0], SAMPLE_EN, CMP_EN
```

## Results

Every converter bench simulates the drawn comparator and TDC from their extractions (`make layout pex`), with the other leaves from their schematics. The drawn blocks are also judged alone in `signoff/comparator.toml` and `signoff/tdc.toml`. Each figure names the run that made it, and "this build" means a `signoff sim` or `signoff run` of the committed sources. The clean-clone CI of this build is described at the end of Benches. The model rows come from the real-number model, whose parameters come from block runs and a core sweep at the run's own corner. The sign-off tool's verdict is the one that counts, and rows that are not met stand in `signoff/pending`.

| figure | limit | measured | corner | from | run |
|---|---|---|---|---|---|
| code error at five DC inputs, tt alone (converts_tt) | at most 2 LSB | 0.444 LSB | tt | extracted core | CI on a clean clone of this build |
| code error at five DC inputs (code_error) | at most 2 LSB | 0.309 / 0.341 LSB | ss_cold / ff_hot | extracted core | the same runs |
| code error at five DC inputs at 1.32 V and -40 C, each process with its sign-off passives, trim found at 1.2 V and 27 C held (code_error_cold_high_supply) | at most 2 LSB | 0.490 / 0.309 / 0.490 LSB, largest reading +0.34 / +0.20 / +1.17 code above the due code | tt / ss / ff at 1.32 V, -40 C | extracted core | the same CI |
| code error in continuous conversion, eleven inputs, ten of them in chains of two in which the second conversion follows the first (code_error_continuous) | at most 2 LSB | 0.501 LSB (0.309 / 0.341 LSB at the five inputs) | tt (ss_cold / ff_hot) | extracted core | the same CI |
| largest TDC reading above the code due to the top-plate residue, every decision of those conversions (tdc_guard) | at most 0.75 code | +0.51 / +0.19 / +0.85 code | tt / ss_cold / ff_hot | extracted core | the same runs |
| model against transistor codes at those inputs (model_agreement_continuous) | at most 1 LSB | 1 / 1 / 1 LSB | tt / ss_cold / ff_hot | model and extracted core | the same runs |
| input range, the project's row for review case S4 (input_range) | at least 1.0 V | 1.0551 / 1.0678 / 1.0409 V | tt / ss_cold / ff_hot | extracted core | the same runs |
| model against transistor codes at the five inputs (model_agreement) | at most 1 LSB | 1 / 1 / 1 LSB | tt / ss_cold / ff_hot | model and extracted core | the same runs |
| residual comparator offset after trim (offset_trimmed) | at most 1.953 mV over 20 samples | 1.578 mV worst of 60 samples (ff_hot) | tt, ss_cold, ff_hot | extracted comparator, schematic arrays and divider | CI on a clean clone of this build |
| SNDR, 10 kHz at -1 dBFS (sndr) | at least 56 dB over 10 samples | 57.16 / 58.27 / 56.12 dB worst | tt / ss_cold / ff_hot | model | CI on a clean clone of commit 42c0b13, which holds this build's circuits, benches and model |
| DNL, code density (dnl) | at most 0.9 LSB over 20 samples | 0.461 LSB worst (sample 18); INL 0.633 LSB worst | tt | model | the same CI |
| missing codes (missing_codes) | 0 | 0 in every sample | tt | model | the same CI |
| model's TDC code steps from code 2 up against the core's on the same devices and codes, 16 residues from 17.4 to 58.7 LSB of VREF/512, on model_linearity's dies (model_tdc_steps, the project's row) | at most 0.25 code over samples 1 to 10 | 0.2115 code worst (sample 4) | tt | model and extracted core | the same CI |
| mean decisions over 4,096 uniform inputs, trim held (decisions) | below 9.5 (stretch 8.5) | 7.60 / 7.81 / 7.56 | tt / ss_cold / ff_hot | model | the same CI |
| power at tt (power) | at most 20 uW | 16.43 uW (analog supply 4.73, reference 0.46, controller 11.24) | tt | extracted core, schematic leaves, OpenSTA on the routed controller | CI on a clean clone of this build |
| controller bench failures (logic_bench) | 0 | 0 of 50 checks | none | RTL around the real-number model with ideal blocks (`tests/cases/model_ideal.txt`) | `python3 tests/logic/run_logic.py` |
| controller outputs unknown after reset (logic_reset) | 0 | 0 | none | RTL, Icarus | `python3 tests/logic/run_logic.py` |
| controller flow violations, setup and hold slack (flow_violations, flow_setup_slack, flow_hold_slack) | 0, at least 0 ns, at least 0 ns | 0, 193.86 ns, 0.198 ns | slow and fast libraries, 5 % derate | routed controller | CI on a clean clone of this build |
| comparator input noise (comparator_noise, input_noise row) | at most 0.6 mV rms | 0.397 / 0.206 / 0.622 mV | tt / ss_cold / ff_hot | .noise estimate of both stages, timed by the extracted comparator | CI on a clean clone of this build (`signoff run signoff/comparator.toml`; listed at ff_hot) |
| TDC threshold spacing (tdc_spacing, threshold_spacing row) | at most 0.25 code | 0.060 / 0.056 / 0.049 code | tt / ss_cold / ff_hot | extracted TDC | CI on a clean clone of this build (`signoff run signoff/tdc.toml`) |
| array scale (dac_gain): unit step, top-plate parasitic, tracking gain | | 1.7366 / 1.7526 / 1.7175 mV, 12.47 / 11.44 / 13.72 % (the common-mode units included), 0.8428 / 0.8413 / 0.8446 | tt / ss_cold / ff_hot | schematic arrays and switches, extracted comparator | dac_gain in the model runs of the same CI |
| TDC reading error with the model's own trim held, T2 to T8 both signs, in DAC LSB, in the model's core sweep, top plates driven through 2 kohm at their common mode after sampling | the plan's ±0.5 code | -0.44 / -2.48 / -1.63 code worst | tt / ss_cold / ff_hot | model's core sweep on the extracted core | model_decisions in the same CI (listed) |
| untrimmed comparator offset sigma | the plan's 2 mV | 1.69 mV over 20 samples at tt; the runs at ss_cold and ff_hot were stopped unfinished | tt / ss_cold / ff_hot | extracted comparator | `signoff sim signoff/adc.toml comparator_offset --samples 20`, this build |
| comparator kick on the top plates, rising / falling edge | the plan's 2 mV | -1.82/+0.08, -1.06/-0.98, -1.80/+0.59 mV; on the schematic -3.46/+1.21, -2.94/-0.09, -2.97/+1.52 mV | tt / ss_cold / ff_hot | extracted comparator; schematic | `signoff sim signoff/adc.toml comparator_kick` with and without `--schematic`, this build |
| CPU time of one transistor conversion | the plan's 90 s | 384 to 683 s in the adc_dc runs of the CI of commit 42c0b13, 18 conversion processes side by side with the model runs on 8 cores | tt, ss_cold, ff_hot, and 1.32 V -40 C | extracted core | that CI |

The comparator and TDC blocks have figures of their own, listed with their benches in `doc/design_review.rst` and `doc/design_notes.md`. The first converter runs, before the fixes in `doc/design_notes.md`, gave 5.9 LSB at tt.

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the machine, which the project needs but does not contain. `signoff run signoff/adc.toml` runs every bench at the locked corners and holds each figure to the locked limits in `signoff/adc.limits.toml`, with two planted faults (the skip table's bound one code short, caught by the controller's bench, and the replica comparator wired to the trim levels, which the model's decisions row no longer catches on this build, listed in `signoff/pending`), `signoff run signoff/comparator.toml` checks the drawn comparator (DRC, LVS, extraction, its input-noise row and a planted layout fault), and `signoff run signoff/tdc.toml` checks the drawn TDC (DRC, LVS, extraction, its threshold-spacing row and a planted circuit fault). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which CI prints.

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with its XSPICE code models and Icarus co-simulation library, xschem, Magic, KLayout, Icarus Verilog, Verilator 5, Yosys with read_slang, OpenSTA (`sta`), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, `signoff`, Python 3.11 with the packages in `requirements.txt`, and matplotlib for the plots.

| command | what it does |
|---|---|
| `make all` | netlists the xschem leaves, draws the comparator and the TDC and extracts them (`make layout pex`), compiles the controller for co-simulation, synthesises it, compiles the real-number model with Verilator (`make model`) and places and routes the controller (`make flow`) |
| `make sim` | one typical conversion set outside the sign-off run: trim search, then five DC inputs, printing each probe, each conversion as it starts and ends, and a table of codes, decisions and TDC codes. `SIM_JOBS=N` runs at most N ngspice processes at a time. It simulates the drawn comparator and TDC from their extractions, as the sign-off benches do. Each input is converted from reset in a process of its own, where `adc_dc` chains them. On this 8-core machine it took 641 s beside a CI run (this build; the five conversions side by side, the slowest 430 s of CPU), against the 5 minutes aimed at, which is listed in `signoff/pending` |
| `make test` | the test command: pytest, then `signoff run` on `signoff/comparator.toml`, `signoff/tdc.toml` and `signoff/adc.toml` side by side; the converter's run prints as it goes and the drawn blocks' logs (kept in `build/test/`) follow when all three have ended; it fails if any run does |
| `make layout` | draws the comparator and the TDC from the kit's device generators in one Magic run (`build/layout/comparator.gds`, `build/layout/tdc.gds`); `make layout-plot` redraws `doc/comparator_layout.png` and `doc/tdc_layout.png` |
| `make review-r1` | one conversion with the TDC clear traced (`doc/r1_tdc_clear.png`) |
| `make assist` | the same inputs with ASSIST_EN high and low |
| `make trace` | the residue before every decision of four inputs against its TDC code, at ss_cold and ff_hot |
| `make tolerance` | one conversion at the committed reltol and at 1e-4, at each corner |
| `make crossings` | each block's shortest bench at ss 1.08 V -40 C, ff 1.08 V 85 C, ss with fast passives and ff with slow passives (`benches/crossings.toml`) |
| `make converter-crossings` | `adc_dc` at the seven crossings of the supply and temperature ranges that no row runs (tt at 1.08 V and -40 C, 1.08 V and 85 C and 1.32 V and 85 C; ss at 1.08 V and 85 C and 1.32 V and 85 C; ff at 1.08 V and -40 C and 1.08 V and 85 C), each process with its sign-off passives and the trim found at 1.2 V and 27 C held; `make -j 3` runs its three groups side by side |
| `make flow` | the kit's stock OpenROAD flow for `sar_ctrl` at the slow and fast corners (`flow/route.sh`), results in `build/flow/` |
| `make plots` | the datasheet's curves in `doc/`: model_decisions at the three corners (decision time, TDC code, decisions histogram), model_sndr and model_linearity at tt without mismatch (spectrum, DNL and INL), drawn by `benches/plot_datasheet.py` |

`.ci/run` installs the Python packages, checks the tools and runs `make test`.

## Ports

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) |
| VREF | supply | 1.0 V reference |
| VINP, VINN | in | differential input, ±1.0 V full scale around 0.6 V |
| CLK | in | 2 MHz conversion clock |
| RST_N | in | asynchronous reset, active low; the controller restarts at cycle 0 |
| ASSIST_EN | in | 1 for the time assist, 0 for all eleven decisions |
| TRIM_CMP[5:0] | in | comparator offset trim, two's complement, about 0.22 mV a code at tt (0.17 mV at ss_cold, 0.28 mV at ff_hot) on the extracted cell with the trim levels fed stiffly; on the divider's taps in the macro the step is smaller; a larger code makes FIRST_SIGN = 1 more likely |
| TRIM_TDC[3:0] | in | TDC offset delay on START; a larger code reads the residue as larger |
| CODE[9:0] | out | offset-binary result, updated at cycle 14 |
| EOC | out | high for the cycle in which CODE changes |
| DECISIONS[3:0] | out | comparator decisions used by the last conversion |
| FIRST_SIGN, FIRST_TDC[3:0] | out | the first decision and its TDC code, for trim and test |

## Conversion

Cycles 0 to 2 track, with the bottom plates at VCM and the bottom plates of the 64-, 20- and 6-unit weights (90 units) following the input. The rising edge of cycle 3 is the sampling instant. The tracking units then return to VCM, which would pull the top plates about 16 mV below the input's 0.6 V common mode, and nine common-mode units a side step from VSS to VREF at the same edge to cancel it, so both comparators and the replica's taps sit near 0.6 V in the decisions. This holds for an input common mode of 0.6 V, and the TDC reads about 0.3 code high for every 10 mV below it. The comparator evaluates in the low phase of each cycle and the controller captures DEC and the TDC thermometer at the next rising edge. After a decision s with TDC code c the controller applies the weight with sign s, and the following weights with sign -s while the weight less the ones after it is at least Vtop/2^(c-2) LSB. Vtop is the replica's overdrive, VREF/16, which the skip table takes as 35.2 DAC LSB at the top plates, where one unit's step is VREF/512/(1 + p) with p the top-plate parasitic (`dac_gain`). With the common-mode units counted in p it is 35.75, 35.45 and 36.12 DAC LSB at tt, ss_cold and ff_hot (model_decisions, CI of this build), within 0.04 code of the table. CODE = 511 + Σ s_k W_k + d11, with d11 the eleventh decision as 0 or 1. A comparator that has not decided by the rising edge shows TDC code 8 and reads as +1. The skip table is generated by `rtl/gen_skip_table.py` (`make skip_table`).

## Trim

The trim procedure (`trim/`) acts as a tester. It drives the input and the trim pins and reads FIRST_SIGN and FIRST_TDC. It runs once per process at 1.2 V and 27 C, and the codes are then held over supply and temperature.

1. The comparator code is a binary search on FIRST_SIGN at 0 V. The code above the flip balances between -1 and 0 steps and the code below one step higher, so one probe at half a step below 0 V picks the nearer of the two.
2. The TDC code is the smallest delay code at which T4 clears at a top-plate residue of VREF/16 × 2^(0.25-3), which places the reading at +0.25 code. Both input signs are searched and the larger of the two codes is kept. The procedure can then compare the found code with the one below and keep the nearer; the benches skip that step to save probes.

On a tester every probe is a majority of 101 decisions, because a single noisy decision near balance misleads the binary search. A transient simulation is noise-free and declares itself so, which makes one decision a probe. In the benches the procedure runs on the comparator and TDC core loaded by the two capacitor arrays (`benches/core_probe.cir`). `adc_dc` probes one at a time. `make sim` runs three ngspice processes side by side: each round runs the probe that the search needs next together with those that either of its outcomes would need, and the search is replayed on the readings, so it finds the same codes as one process would. `core_offset`, which needs FIRST_SIGN alone, runs on the two comparators with the arrays and the TDC's input load on DONE (`benches/comparator_probe.cir`), at less than half the CPU, in one ngspice process a sample that is then moved to the corner for the measurement. It skips a probe whose sign follows from an earlier one at the same code and condition, because FIRST_SIGN rises with the input.

The codes found for the nominal die of each process, at 1.2 V and 27 C, held at the corner's supply and temperature:

| process | TRIM_CMP | TRIM_TDC | run |
|---|---|---|---|
| tt | -4 | 9 | `adc_dc` at tt on the extracted core, CI on a clean clone of this build |
| ss | -3 | 5 | `adc_dc` at ss_cold on the extracted core, the same CI |
| ff | -5 | 11 | `adc_dc` at ff_hot on the extracted core, the same CI |

These codes are found on `core_probe`, which holds the top plates at 0.6 V through 1 Mohm and clocks the core from a bench buffer; there the 16 TDC codes span about 1.5 TDC steps, and the three processes' codes lie four codes or more from either end of the range. A tester has only the macro's pins. On the build before this one, a run on the whole macro outside the project's benches found the ff process's negative sign clearing T4 two codes later than on `core_probe`; that run was not repeated on this build.

The model benches run the same procedure on the real-number model as a tester would, with the model's noise on and a majority of 101 decisions a probe (`model/run.py`). model_decisions does it for 20 model dies and the nominal die at 1.2 V and 27 C; model_sndr and model_linearity trim each mismatch sample at its corner, since their rows do not hold the trim. For the nominal die the model finds TRIM_CMP -2 and TRIM_TDC 9, 6 and 11 with the tt, ss and ff processes (model_decisions in the CI of commit 42c0b13), within a code or two of the table above.

The same codes are in `trim/codes.toml`, from which `power`, `review_r1`, `assist_compare`, `converter_trace` and `tolerance_check` take the trim pins as fixed test conditions rather than repeating the search.

## Model

`model/sar_adc_model.sv` is the converter in real numbers around the controller's own `rtl/sar_ctrl.sv`, so the model runs the RTL's decode and skip table, its rule that code 8 takes +1 included. At the sampling edge the top plates hold the tracking gain times the input plus the pedestal at that input, in DAC LSB, plus the kT/C of the top plates and of the 90 tracking units' bottom plates, whose noise is frozen into the top-plate charge. The residue is that less each applied weight, each weight drawn unit by unit from the kit's cap_cmim matching. At each evaluation the comparator sees the residue less its offset at the trim code, plus its noise, and decides after the time its delay table gives for that overdrive and sign. The TDC sets T1 to T8 from the main comparator's time less the replica's, less the trim's delay, against thresholds one Vernier step apart.

Every parameter comes from simulations at the run's corner (`model/characterise.py`): the array's unit step, weights, tracking gain and pedestal from `dac_gain`, the noise from `comparator_noise`, the unit capacitance from the kit's device, and the comparator and TDC from a swept transient of the extracted core with both input signs and a second code of each trim (`model/core_sweep.py`, fitted by `model/fit.py`). model_sndr and model_linearity trim each die on a model from a 12-decision sweep at the shipped codes. model_linearity then converts on a model fitted again from a 14-decision sweep at the die's own codes, which adds residues of 22.6, 32 and 45.3 LSB of VREF/512, where T2 lies, and model_tdc_check holds that model's TDC codes against the core's at those codes; model_sndr converts on the first fit (design notes, Model dies). A core sweep of more than 18 decisions (model_decisions' 42) runs in parts of 14 side by side. In a mismatch sample the array and noise blocks run on the kit's nominal devices and the model draws the capacitors with the sample's seed (design notes). Those block runs are the same for every run at a corner, and a die's sweeps are the same in model_sndr and model_linearity at tt, so the first run simulates each and stores its log and figures or readings in `build/model/blocks`, under a hash of the expanded deck, and the others read them there. `make model` compiles it with Verilator; the controller's benches run the same source in Icarus.

## Benches

Times are from this build's runs on this 8-core machine, with other runs beside them; CPU time is the sum over a bench's ngspice processes.

| bench | purpose | rows | measured time |
|---|---|---|---|
| adc_dc | trim search at 1.2 V and 27 C (15 probes, one at a time; a run at 1.32 V and -40 C takes the codes that its process's corner run found, stored in `build/model/blocks`), then the five DC inputs (eleven with tt at 1.2 V and 27 C) on the whole transistor converter, at each corner and with each process at 1.32 V and -40 C, all but one in chains of two, each chain one ngspice process whose second conversion follows its first as in continuous operation, with the TDC reading of every decision held against the residue on the top plates, then, at the corners, the model at the same inputs and trim, noise off. A corner's run starts the conversions at 1.32 V and -40 C for its process beside its own and stores them in `build/model/blocks`, where the run at those conditions, which signoff queues last, reads them back | converts_tt, code_error, code_error_cold_high_supply, input_range, model_agreement, code_error_continuous, tdc_guard, model_agreement_continuous | 384 to 683 s of CPU a conversion in the CI of commit 42c0b13, nine chains in the run at tt and six in each other corner's run (their own and the early ones at 1.32 V and -40 C), side by side; the runs at 1.32 V and -40 C took 3 s each |
| core_offset | trim search at 1.2 V and 27 C and residual offset at the corner on the two comparators and the arrays, one ngspice process per sample, skipping probes whose sign an earlier one implies | offset_trimmed | 8 to 13 simulated probes a sample, 20 samples at each corner; 14 to 31 s of CPU a sample (`signoff sim signoff/adc.toml core_offset --samples 3` at tt and the nominal dies at ss_cold and ff_hot, this build) |
| power | two whole conversions with the shipped trim for supply and reference power, and OpenSTA on the routed controller with its parasitics at their activity | power | two conversions of 6 to 7 CPU-min each, run side by side, then OpenSTA in seconds |
| model_sndr | the blocks the model takes its parameters from (dac_gain, comparator_noise and the unit capacitor, shared by the runs at a corner), a 12-decision core sweep on the sample's devices at the shipped codes (at tt the same deck as model_linearity's, simulated by whichever run reaches it first), the trim procedure on the model die with noise on, then a coherent 10 kHz tone at -1 dBFS of 4,096 samples on that model | sndr | 2.2 to 11.2 minutes a run in the CI of commit 42c0b13, eight runs of any bench side by side with adc_dc's conversions, 30 runs |
| model_linearity | the same blocks, short sweep and trim, a 14-decision core sweep at the die's codes for the model that converts, then a code-density ramp of 131,072 conversions to 1.12 V | dnl, missing_codes | 2.0 to 7.4 minutes a run in the same CI, 20 runs |
| model_tdc_check | model_linearity's die, its fits read back from `build/model/blocks`, then a 16-decision core sweep at the die's codes from 17.4 to 58.7 LSB of VREF/512 against the model's first decision on a fine grid; its row comes last, so its runs queue after the others | model_tdc_steps | 2.9 to 4.4 minutes a run in the same CI, 10 runs |
| model_decisions | the blocks, a 42-decision core sweep at 1.2 V and 27 C in three parts side by side, the trim procedure on 20 model dies and the nominal die, the core sweep at the corner with those codes held, then 4,096 uniform inputs with full-scale and over-range inputs | decisions | 8.4 to 8.6 minutes a run in the same CI |
| flow | reads the routed controller from `make flow` and times it at the slow and fast libraries with the 5 % derate, counting violations and unconstrained endpoints | flow_violations, flow_setup_slack, flow_hold_slack | seconds (the flow itself takes about 2 minutes in `make all`) |
| logic | the controller's bench around the model with ideal blocks and its reset test, on Icarus | logic_bench, logic_reset | seconds |
| dac_gain (block, run by the model benches and adc_dc) | the array's unit step, weights and parasitic from one .ac in hold, and the tracking gain and pedestal from one transient of the sampling path | | 24 to 29 s of CPU, once a corner in a sign-off run |
| comparator_noise (in `signoff/comparator.toml`) | .noise estimate of both stages, the latch referred through the first stage's gain, timed by the extracted comparator | input_noise | about 9 s of CPU at each corner |

A whole CI run on a clean clone of commit 42c0b13, which holds this build's circuits, benches and model (`HOME` empty, `CI=true`, 2026-12-27, nothing else running; SIGNOFF OPEN for the converter with its listed tdc_guard row and planted replica fault, SIGNOFF OPEN for the comparator with its listed noise row, SIGNOFF PASS for the TDC; `.ci/run` exited 0), took 95.3 minutes on this 8-core machine and 702 core-minutes of CPU (user and system time of `.ci/run` and all its children, from `/usr/bin/time -v`), against the 180 core-minutes that a 2-core machine needs to finish within its 120 minutes; the overrun is listed in `signoff/pending` (ci_cpu). adc_dc's 36 transistor conversions took 306 of them; the row at 1.32 V and -40 C adds 15. Review benches outside the rows (`comparator_delay`, `comparator_noise`, `comparator_trim`, `comparator_trim_sweep`, `comparator_offset`, `comparator_stages`, `comparator_kick`, `comparator_drift`, `tdc_codes`, `tdc_op`, `clock_gate_timing`, `vcm_divider_dc`, `vcm_settle`, `dac_weights`, `dac_settle`, `sample_switch_stress`, `sample_hold_droop`, `review_r1`, `assist_compare`, `converter_trace`, `tolerance_check`) are not run by `signoff run`; run them with `signoff sim signoff/adc.toml NAME --corner CORNER`.

## Crossings

The rows run the converter at the three sign-off corners and, for code_error_cold_high_supply, with each process at 1.32 V and -40 C. `make converter-crossings` runs it at the seven other crossings of the supply and temperature ranges. On this build it was started beside the CI and stopped for time before any of its conversions ended, so none of the seven has a figure yet (`make -j3 converter-crossings`, 2026-12-26); they are listed in `signoff/pending` (crossings).

`make crossings` ran each block's shortest bench once on an earlier build, before the common-mode units, the stiffer replica taps, the TDC's wider trim and the comparator's larger tail capacitor, and was not rerun since, at four corners that the sign-off corners do not reach. Every block worked at each of them. The TDC's reading error missed ±0.5 code at three of them: at ff with 1.08 V and 85 C the trim found at 1.2 V and 27 C sat at the end of its range, and with ss transistors and bcs passives the comparator's octave grew to 1.33 ns; the TDC step at that corner was not measured. Both are listed in `signoff/pending`.

| bench | ss, 1.08 V, -40 C | ff, 1.08 V, 85 C | ss with bcs passives | ff with wcs passives |
|---|---|---|---|---|
| sample_switch_stress, largest \|Vgs\| (limit 1.32 V) | 1.184 V | 1.127 V | 1.293 V | 1.253 V |
| dac_settle, 240-unit weight to 0.1 LSB (limit 100 ns) | 54.8 ns | 35.2 ns | 35.4 ns | 49.3 ns |
| vcm_divider_dc, power (limit 0.5 uW) and Vtop error | 0.373 uW, 0.001 % | 0.456 uW, -0.13 % | 0.451 uW, 0.001 % | 0.370 uW, 0.12 % |
| comparator_delay, 0.25 / 32 / 512 LSB, and the octave step | 15.66 / 8.24 / 7.32 ns, 1.06 ns | 15.63 / 8.98 / 8.72 ns, 0.97 ns | 18.04 / 8.65 / 6.81 ns, 1.33 ns | 11.11 / 6.25 / 5.59 ns, 0.70 ns |
| tdc_codes, worst threshold error with the trim held (limit ±0.5 code) | +0.56 (T1, trim 3) | -0.94 (T8, trim 15) | +0.94 (T6 to T8, trim 15) | +0.44 (T1, trim 3) |
| clock_gate_timing, T hold margin after TDC_CLR starts | 7.37 ns | 7.04 ns | 7.30 ns | 5.33 ns |

The run: `make crossings` (`signoff sim benches/crossings.toml ... -j 4`), an earlier build, 2026-12-23.

## Layout of the tree

| folder | contents |
|---|---|
| `xschem/` | leaf schematics with the reason for each size beside the device |
| `spice/` | hand-written levels above the leaves (`adc_core`, `adc_analog`, `sirtdc_adc`) and the controller's co-simulation harness |
| `layout/` | the Magic script that draws the comparator and the TDC, and its picture script |
| `rtl/` | `sar_ctrl.sv`, the generated skip table and its generator |
| `model/` | the real-number model around `sar_ctrl.sv`, its testbench, the core sweep and the fits that give its parameters |
| `benches/` | ngspice decks, command benches and their measurement code |
| `trim/` | the trim procedure and its ngspice session |
| `flow/` | synthesis, the OpenROAD flow script with its configuration and constraints, and the controller's power scripts |
| `signoff/` | the locked limits, the converter's configuration and those of the drawn comparator and TDC, and the pending list |
| `tests/` | pytest tests, the controller's Icarus benches and their runner (`tests/logic/`), planted faults (`tests/faults/`), and the tests' own inputs in `tests/cases/` |
| `doc/` | design review table, design notes, plots and the layout pictures |

## Known gaps

Everything that is not met or not built is listed in `signoff/pending` with its reason. The design failures met so far and their state are in `doc/design_notes.md`, and the review findings with their tests in `doc/design_review.rst`.
