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
         | dac_switch x20 |<------+-- vcm_divider (VCM, VRP, VRN)     |
         +----------------+<-------------- UP[9:0], DN[9:0], SAMPLE_EN, CMP_EN
```

## Results

Every figure below is the schematic of every block (no layout yet) simulated in ngspice, except where it says otherwise. Each names the command that made it. The sign-off tool's verdict is the one that counts, and rows that are not met yet stand in `signoff/pending`.

| figure | limit | measured | corner | from | run |
|---|---|---|---|---|---|
| code error at five DC inputs, tt alone (converts_tt) | at most 2 LSB | 0.740 LSB | tt | schematic | CI on a clean clone, 2026-12-22 (0.558 LSB in an earlier `make sim` before the operating-point shunt) |
| code error at five DC inputs (code_error) | at most 2 LSB | 0.816 / 0.889 LSB | ss_cold / ff_hot | schematic | CI on a clean clone, 2026-12-22, the same as in `signoff sim` runs |
| input range, the project's row for review case S4 (input_range) | at least 1.0 V | 0.941 / 0.952 / 0.938 V | tt / ss_cold / ff_hot | schematic | the same CI adc_dc runs; unmet, pending |
| residual comparator offset after trim (offset_trimmed) | at most 1.953 mV over 20 samples | up to 19.98 mV left at tt; 8 of 20 tt samples under the limit; 22 of 60 runs gave no value (14 with no flip within 20 mV, 8 with no operating point at ss_cold) | tt, ss_cold, ff_hot | schematic core (the row is for the extracted core) | CI on a clean clone, 2026-12-22; unmet, pending |
| power at tt (power) | at most 20 uW | 11.96 uW (analog supply 5.10, reference 0.47, controller 6.39) | tt | schematic and OpenSTA | CI on a clean clone, 2026-12-22 |
| controller bench failures (logic_bench) | 0 | 0 of 32 checks | none | RTL, with a behavioural residue, comparator and TDC written in the testbench (not the real-number model) | `python3 tests/logic/run_logic.py` |
| controller outputs unknown after reset (logic_reset) | 0 | 0 | none | RTL, Icarus | `python3 tests/logic/run_logic.py` |
| SNDR, DNL, missing codes, mean decisions, model agreement | see `signoff/adc.limits.toml` | not measured: the real-number model is not built | | model | pending |
| controller flow violations and slack | see `signoff/adc.limits.toml` | not measured: the flow is not built | | flow | pending |
| time assist: decisions with ASSIST_EN high and low, four inputs | fewer than 11 with the assist, codes within 1 LSB | 4 to 7 decisions against 11; codes 193, 499, 514, 672 against 193, 499, 515, 672 | tt | schematic | `make assist`, 2026-12-22 |
| CPU time of one transistor conversion | the plan assumed 60 s | 338 s alone; 438 to 534 s each with five side by side | tt, ff_hot, ss_cold | schematic | a conversion traced at tt and the three adc_dc runs, 2026-12-22 |

Every run in this table is of the circuits as committed. The first converter runs, before the fixes in `doc/design_notes.md`, gave 5.9 LSB at tt.

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the machine, which the project needs but does not contain. `signoff run signoff/adc.toml` runs every bench at the locked corners and holds each figure to the locked limits in `signoff/adc.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which CI prints.

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with its XSPICE code models and Icarus co-simulation library, xschem, Icarus Verilog, Yosys with read_slang, OpenSTA (`sta`), `signoff`, Python 3.11 with the packages in `requirements.txt`, and matplotlib for the plots.

| command | what it does |
|---|---|
| `make all` | netlists the xschem leaves, compiles the controller for co-simulation and synthesises it |
| `make sim` | one typical conversion set: trim search, then five DC inputs, printing codes, decisions and TDC codes |
| `make test` | the test command: pytest, then `signoff run signoff/adc.toml` |
| `make review-r1` | one conversion with the TDC clear traced (`doc/r1_tdc_clear.png`) |
| `make assist` | the same inputs with ASSIST_EN high and low |
| `make plots` | the core's datasheet curves in `doc/` from the `comparator_delay` and `tdc_codes` runs |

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
| TRIM_CMP[5:0] | in | comparator offset trim, two's complement, about 0.4 mV a code; a larger code makes FIRST_SIGN = 1 more likely |
| TRIM_TDC[3:0] | in | TDC offset delay on START; a larger code reads the residue as larger |
| CODE[9:0] | out | offset-binary result, updated at cycle 14 |
| EOC | out | high for the cycle in which CODE changes |
| DECISIONS[3:0] | out | comparator decisions used by the last conversion |
| FIRST_SIGN, FIRST_TDC[3:0] | out | the first decision and its TDC code, for trim and test |

## Conversion

Cycles 0 to 2 track, with the bottom plates at VCM and the 20-unit weight's bottom plates following the input. The rising edge of cycle 3 is the sampling instant. The comparator evaluates in the low phase of each cycle and the controller captures DEC and the TDC thermometer at the next rising edge. After a decision s with TDC code c the controller applies the weight with sign s, and the following weights with sign -s while the weight less the ones after it is at least Vtop/2^(c-2) LSB. CODE = 511 + Σ s_k W_k + d11, with d11 the eleventh decision as 0 or 1. A comparator that has not decided by the rising edge shows TDC code 8 and reads as +1. The skip table is generated by `rtl/gen_skip_table.py` (`make skip_table`).

## Trim

The trim procedure (`trim/`) acts as a tester. It drives the input and the trim pins and reads FIRST_SIGN and FIRST_TDC. It runs once per process at 1.2 V and 27 C, and the codes are then held over supply and temperature.

1. The comparator code is a binary search on FIRST_SIGN at 0 V, followed by a residual search that picks the code nearer balance.
2. The TDC code is the smallest delay code at which T4 clears at an input of 32 LSB × 2^(0.25-3), which places the reading at +0.25 code. Both input signs are searched and the median is taken. The procedure can then compare the found code with the one below and keep the nearer; the benches skip that step to save probes.

On a tester every probe is a majority of 101 decisions, because a single noisy decision near balance misleads the binary search. A transient simulation is noise-free and declares itself so, which makes one decision a probe. In the benches the procedure runs on the comparator and TDC core loaded by the two capacitor arrays (`benches/core_probe.cir`), in one ngspice process per search, moved to the corner for the measurement.

The codes found for the nominal die of each process, at 1.2 V and 27 C, held at the corner's supply and temperature:

| process | TRIM_CMP | TRIM_TDC | run |
|---|---|---|---|
| tt | 1 | 7 | `adc_dc` at tt (`make sim`), 2026-12-22 |
| ss | -1 | 7 | `adc_dc` at ss_cold, 2026-12-22 |
| ff | 0 | 7 | `adc_dc` at ff_hot, 2026-12-22 |

## Benches

Times are from the `signoff sim` runs of 2026-12-22 on this 8-core machine, with other runs beside them; CPU time is the sum over a bench's ngspice processes.

| bench | purpose | rows | measured time |
|---|---|---|---|
| adc_dc | trim search at 1.2 V and 27 C, then five DC inputs on the whole transistor converter, one ngspice process each | converts_tt, code_error, input_range, model_agreement | about 4 min for the trim (21 probes), then 9 to 11 min wall and 36 to 45 CPU-min for the five conversions, at each corner |
| core_offset | trim search and residual offset of the comparator and TDC core on the arrays, one ngspice process per sample | offset_trimmed | about 7 min wall for two samples side by side at ff_hot (18 and 30 probes); the row takes 20 samples at each of three corners |
| power | trim search, two whole conversions for supply and reference power, and OpenSTA on the synthesised controller with their activity | power | about 4 min for the trim and two conversions side by side; each conversion now costs about 6 to 9 CPU-min as in adc_dc (the power run of the table predates the faster converter deck) |
| logic | the controller's RTL bench and reset test on Icarus | logic_bench, logic_reset | seconds |

A whole `signoff run` therefore needs about 450 core-minutes (about 60 minutes on 8 cores), against the plan's 120 core-minutes: the converter is about six times slower than the 60 s a conversion the plan assumed, and core_offset's 60 trim searches cost about 4 minutes each. Review benches outside the rows (`comparator_delay`, `comparator_noise`, `comparator_trim`, `tdc_codes`, `clock_gate_timing`, `vcm_divider_dc`, `dac_weights`, `dac_settle`, `sample_switch_stress`, `review_r1`, `assist_compare`) are not run by `signoff run`; run them with `signoff sim signoff/adc.toml NAME --corner CORNER`.

## Layout of the tree

| folder | contents |
|---|---|
| `xschem/` | leaf schematics with the reason for each size beside the device |
| `spice/` | hand-written levels above the leaves (`adc_core`, `adc_analog`, `sirtdc_adc`) and the controller's co-simulation harness |
| `rtl/` | `sar_ctrl.sv`, the generated skip table and its generator |
| `benches/` | ngspice decks, command benches and their measurement code |
| `trim/` | the trim procedure and its ngspice session |
| `flow/` | synthesis and controller power scripts |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | pytest tests, with their own inputs in `tests/cases/` |
| `doc/` | design review table, design notes and plots |

## Known gaps

Everything that is not met or not built is listed in `signoff/pending` with its reason. The design failures met so far and their state are in `doc/design_notes.md`, and the review findings with their tests in `doc/design_review.md`.
