# sirtdc_housekeeping_adc datasheet

sirtdc_housekeeping_adc is a 10-bit, 100 kS/s successive-approximation ADC hard macro for the housekeeping channel of a power-management chip, in IHP SG13G2 at 1.2 V. It converts a differential input of ±1.0 V around 0.6 V against a 1.0 V reference from a 2 MHz clock, in 20 clock cycles a conversion. Its comparator's decision time grows by a nearly constant step each time the residue halves, and an eight-stage Vernier TDC measures that time against a replica comparator, so one comparison can set several bits when the residue is small. Eleven steps over redundant weights correct a wrong time-derived guess. The comparator and the TDC are drawn and extracted; the rest of the analog part is schematic with estimated wiring.

Every figure below names the run that made it. "Model" figures come from the real-number model, whose parameters are simulated in the same run at the same corner, "extracted" from the drawn and extracted comparator and TDC with the other leaves as schematics, and "schematic" from the leaf schematics alone. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, slow passives) and ff_hot (ff, 1.32 V, 85 C, fast passives).

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) |
| VREF | supply | 1.0 V reference |
| VINP, VINN | input | differential input, ±1.0 V full scale around 0.6 V |
| CLK | input | 2 MHz conversion clock |
| RST_N | input | asynchronous reset, active low; the controller restarts at cycle 0 |
| ASSIST_EN | input | 1 for the time assist, 0 for all eleven comparisons |
| TRIM_CMP[5:0] | input | comparator offset trim, two's complement; a larger code makes FIRST_SIGN = 1 more likely |
| TRIM_TDC[3:0] | input | TDC offset delay on START; a larger code reads the residue as larger |
| CODE[9:0] | output | offset-binary result |
| EOC | output | high for the cycle in which CODE changes |
| DECISIONS[3:0] | output | comparator decisions used by the last conversion |
| FIRST_SIGN, FIRST_TDC[3:0] | output | the first decision and its TDC code, for trim and test |

## Conversion timing

A conversion takes 20 cycles of CLK. The input is tracked in cycles 0 to 2 and sampled at the rising edge of cycle 3. The comparator then evaluates in the low phase of each cycle and the controller takes its decision and TDC code at the next rising edge, for at most eleven decisions. CODE, DECISIONS, FIRST_SIGN and FIRST_TDC change at the rising edge that starts cycle 14, and EOC is high for that cycle. Cycles 15 to 19 are idle. The input source charges the top plates through the sample switches, about 1.2 pF a side with their parasitic, and the bottom plates of the 90 tracking units (0.19 pF a side), whose charge is drawn anew at every sample.

With ASSIST_EN low every conversion takes eleven decisions, which gives reference codes for trim and test.

## Start-up

The references come from an on-chip divider with its own decoupling. After the supply and VREF are applied, VCM settles to within 0.1 mV in 26.3, 31.5 and 21.6 us at tt, ss_cold and ff_hot (`vcm_settle`, schematic divider), which is about three conversions. Discard the first four conversions after power-up. Every converter bench starts from the settled state, so no bench shows those first codes.

## Trim

The trim codes are pins. The procedure in `trim/` finds them once a process at 1.2 V and 27 C, acting as a tester on FIRST_SIGN and FIRST_TDC, and the codes are then held over supply and temperature. The comparator code is a binary search on FIRST_SIGN at 0 V. The TDC code is the smallest code at which T4 clears at a top-plate residue of VREF/16 × 2^(0.25-3), searched with both input signs, which places the reading +0.25 code above the skip table's thresholds. On a tester each probe is a majority of 101 decisions.

The codes shipped for the nominal die of each process are in `trim/codes.toml`. They were found by the procedure on the comparator and TDC core loaded by the capacitor arrays (`benches/core_probe.cir`), in one transient decision a probe:

| process | TRIM_CMP | TRIM_TDC | run |
|---|---|---|---|
| tt | -4 | 9 | `adc_dc` at tt on the extracted core, CI on a clean clone of this build |
| ss | -3 | 5 | `adc_dc` at ss_cold on the extracted core, the same CI |
| ff | -5 | 11 | `adc_dc` at ff_hot on the extracted core, the same CI |

The same procedure run on 20 dies of the real-number model, with the model's noise on and a 101-decision majority a probe, leaves a residual offset of at most 0.10, 0.14 and 0.18 mV (sigma 0.05, 0.11 and 0.07 mV) at tt, ss_cold and ff_hot and finds TRIM_CMP -2 and TRIM_TDC 9, 6 and 11 for the nominal die with the tt, ss and ff processes (model_decisions, CI on a clean clone of commit 42c0b13), within a code or two of the core probe's codes. The model's core sweep reads small residues lower than due, by up to 2.5 codes at ss_cold, which is open with the TDC's reading error.

## Figures

Min, Typ and Max are over the three corners. Typ is the tt figure, or the median of its samples where the row has mismatch samples, and Min or Max is then the worst sample. "This build" means a `signoff sim` or `signoff run` of the committed sources.

| figure | Min | Typ | Max | unit | from | run |
|---|---|---|---|---|---|---|
| resolution | | 10 | | bit | design | |
| sample rate | | 100 | | kS/s | design | 2 MHz, 20 cycles |
| full-scale input at the pins, differential | 1.041 | 1.0551 | 1.068 | V | extracted core | adc_dc's best-fit line, input_range |
| code size at the pins | 2.036 | 2.062 | 2.087 | mV | extracted core | the same runs |
| code error after best-fit gain and offset, five DC inputs | 0.309 | 0.444 | 0.444 | LSB | extracted core | adc_dc |
| code error after best-fit gain and offset, five DC inputs at 1.32 V and -40 C, trim held | 0.309 | 0.490 | 0.490 | LSB | extracted core | adc_dc, code_error_cold_high_supply (tt, ss and ff processes) |
| code error after best-fit gain and offset, eleven inputs at tt and five at ss_cold and ff_hot, all but one in chains of two in which the second conversion follows the first | 0.309 | 0.501 | 0.501 | LSB | extracted core | adc_dc, code_error_continuous |
| largest TDC reading above the code due to the residue, every decision of those conversions | +0.19 | +0.51 | +0.85 | code | extracted core | adc_dc (guard 0.75 code) |
| model against transistor codes at the same inputs | | 1 | 1 | LSB | model and extracted core | adc_dc |
| model against transistor codes at every input of those conversions | | 1 | 1 | LSB | model and extracted core | adc_dc |
| SNDR, 10 kHz at -1 dBFS, 10 samples a corner | 56.12 | 58.07 | 59.42 | dB | model | model_sndr |
| DNL, 20 samples | | 0.261 | 0.461 | LSB | model | model_linearity, tt |
| INL, 20 samples | | 0.395 | 0.633 | LSB | model | model_linearity, tt |
| missing codes, 20 samples | | 0 | 0 | | model | model_linearity, tt |
| mean comparator decisions, trim held | 7.56 | 7.60 | 7.81 | | model | model_decisions |
| comparator residual offset after trim, 20 samples a corner | | | 1.578 | mV | extracted comparator | core_offset (ff_hot) |
| comparator input noise (.noise estimate) | 0.206 | 0.397 | 0.622 | mV rms | extracted comparator | comparator_noise (over 0.6 mV at ff_hot, open) |
| comparator regeneration time constant, octave over ln 2 | 1.07 | 1.11 | 1.37 | ns | extracted core | model_decisions' core sweep |
| TDC step | 0.762 | 0.832 | 1.154 | ns | extracted core | model_decisions' core sweep |
| TDC reading error with the model's own trim held, T2 to T8, both signs, in the model's core sweep, top plates at their common mode after sampling | -1.63 | -0.44 | -2.48 | code | extracted core | model_decisions' core sweep (beyond ±0.5 code, open) |
| DAC unit step at the top plates | 1.7305 | 1.7481 | 1.7630 | mV | schematic array, extracted comparator | dac_gain |
| top-plate parasitic against the array, common-mode units included | 10.79 | 11.73 | 12.87 | % | the same | dac_gain |
| tracking gain, top plates over input | 0.8405 | 0.8418 | 0.8436 | | the same | dac_gain |
| power at tt | | 16.43 | | uW | extracted core, routed controller | power |
| analog supply | | 4.73 | | uW | extracted core | power |
| reference | | 0.46 | | uW | schematic divider | power |
| controller | | 11.24 | | uW | OpenSTA on the routed netlist | power |
| VCM settling to 0.1 mV after power-up | 21.6 | 26.3 | 31.5 | us | schematic divider | vcm_settle |
| comparator area, each of two | | 7,461 | | um2 | drawn | `build/layout/comparator.gds` |
| TDC area | | 7,973 | | um2 | drawn | `build/layout/tdc.gds` (signoff run signoff/tdc.toml) |
| controller area (cells) | | 8,729 | | um2 | routed | `make flow` |
| controller setup and hold slack, slow and fast libraries, 5 % derate | 0.198 | | 193.86 | ns | routed | the flow bench |

The controller's power is most of the total. The routed controller spends 7.45 uW in its flops, 2.10 uW in its clock tree and 1.75 uW in logic (`flow/power.sh`). The analog supply covers the comparators, the TDC, the clock gate, the sample switches and the DAC switches' drivers.

## Curves

The curves are drawn by `benches/plot_datasheet.py` from the runs of `make plots` on this build.

![Comparator decision time against residue at the three corners](comparator_delay.png)

![TDC code against residue with the trim held](tdc_code.png)

![Model output spectrum, 10 kHz at -1 dBFS, tt](model_spectrum.png)

![Model DNL and INL from a code-density ramp, tt](model_linearity.png)

![Comparator decisions a conversion over uniform inputs](decisions.png)

![Drawn comparator](comparator_layout.png)

![Drawn TDC](tdc_layout.png)

## Limitations

The items that are not met stand in `signoff/pending` with their reasons. The ones that bear on a user are these:

- The SNDR's worst sample at ff_hot is 56.12 dB, where the comparator's noise estimate is 0.622 mV against its 0.6 mV design value.
- The input common mode must be 0.6 V. The common-mode units cancel the tracking units' pull on the top plates only there, and the TDC reads about 0.3 code high for every 10 mV below it, against a guard of 0.75 code, of which a whole conversion already uses 0.85 code.
- The TDC reads small residues up to 3.4 code lower than due with the trim found at 1.2 V and 27 C, which costs decisions but no codes.
- VCM moves 11 to 13 mV at the first evaluation against 1 mV, and the sample switch's largest gate stress is 1.382 V at ff_hot against 1.32 V.
- At ff_hot one TDC reading ran 0.85 code above its due code against the skip table's 0.75-code guard; the row is open and listed in `signoff/pending`.
- The comparator trim's range is less than six sigma of the untrimmed offset, so a die whose offset lies beyond about 7 mV at tt keeps some offset after trim (listed as trim_range).
- The whole converter has been simulated at five of the twelve combinations of a process with the supply's and temperature's extremes: ss at 1.08 V and -40 C and ff at 1.32 V and 85 C (the corners ss_cold and ff_hot), and 1.32 V and -40 C with each process; the seven others have no run yet (README, Crossings).
- The rest of the analog part (arrays, switches, divider, clock gate) is simulated from its schematics with estimated wiring; only the comparator and the TDC are drawn.
