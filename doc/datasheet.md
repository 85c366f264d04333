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

A conversion takes 20 cycles of CLK. The input is tracked in cycles 0 to 2 and sampled at the rising edge of cycle 3. The comparator then evaluates in the low phase of each cycle and the controller takes its decision and TDC code at the next rising edge, for at most eleven decisions. CODE, DECISIONS, FIRST_SIGN and FIRST_TDC change at the rising edge that starts cycle 14, and EOC is high for that cycle. Cycles 15 to 19 are idle. The input source sees the top plates of both capacitor arrays and the bottom plates of 90 of their 512 units a side while tracking, which is about 1.28 pF a side including the top-plate parasitic; the bottom plates of the 90 tracking units (about 0.19 pF a side) are recharged from the input at every sample.

With ASSIST_EN low every conversion takes eleven decisions, which gives reference codes for trim and test.

## Start-up

The references come from an on-chip divider with its own decoupling. After the supply and VREF are applied, VCM settles to within 0.1 mV in 26.3, 31.5 and 21.6 us at tt, ss_cold and ff_hot (`vcm_settle`, schematic divider), which is about three conversions. Discard the first four conversions after power-up. Every converter bench starts from the settled state, so no bench shows those first codes.

## Trim

The trim codes are pins. The procedure in `trim/` finds them once a process at 1.2 V and 27 C, acting as a tester on FIRST_SIGN and FIRST_TDC, and the codes are then held over supply and temperature. The comparator code is a binary search on FIRST_SIGN at 0 V. The TDC code is the smallest code at which T4 clears at a top-plate residue of VREF/16 × 2^(0.25-3), searched with both input signs, which places the reading +0.25 code above the skip table's thresholds. On a tester each probe is a majority of 101 decisions.

TRIM_FIGURES

## Figures

FIGURE_TABLE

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

LIMITATIONS
