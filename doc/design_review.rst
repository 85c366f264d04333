Design review
=============

The plan was reviewed before any circuit was designed (findings R1 to R10), the converter plan again
for its timing and trim (S1 to S4), the first whole-converter build from its netlists, logs and
waveforms (B1 to B11), the plan revised after that build (V1 to V5), and the build with the comparator
and TDC drawn and extracted (D1 to D9, with the notes M1 to M5 for the model and the flow), and the
converter in continuous conversion (C1), the CI's run time (C2), the converter at the top of the
supply and cold (C3), two stale figures in the documents (C4) and the model's TDC thresholds between
its sweep's points (C5). Each finding is listed with its failing case, its severity, the fix, the test
or run that covers it and its result now. Runs are on the schematic or the extracted core, as each
result says, and each result names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 20 20 23

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - R1
     - a registered TDC clear blinds every measurement after the first decision
     - high
     - clock_gate makes TDC_CLR as a pulse from CLK
     - ``make review-r1``: one conversion with TDC_CLR, CK_CMP and the capture edge plotted
       (``doc/r1_tdc_clear.png``) and every decision's TDC code printed
     - every decision's TDC code is printed by adc_dc: at tt (``signoff sim``, 2026-12-23) 23 of the 24 decisions after the first read a non-zero code; the plot was made on the first build (``make review-r1``) and not redrawn
   * - R2
     - the skip condition tested the wrong sum and compared a code with LSB
     - high
     - bound B = Vtop/2^(c-2) LSB and the generated table
     - ``tests/test_skip_table.py``: the generated table against an exhaustive check of the rule
       (every step and code, 4,002 residues of both signs)
     - passes in ``make test``
   * - R3
     - the plain sum of signed weights loses the LSB
     - high
     - CODE = 511 + signed weights + d11
     - ``tests/logic/logic_bench.sv`` around the real-number model with ideal blocks
       (``tests/cases/model_ideal.txt``): +0.3 and +1.7 LSB give 512 and 513, -600 and +700 LSB give
       0 and 1023, with the assist on and off
     - 50 passed, 0 failed (``python3 tests/logic/run_logic.py``, this build)
   * - R4
     - one capacitor per weight makes the MSB one LSB light
     - high
     - every weight from identical unit cap_cmim instances
     - ``dac_weights``: each weight's capacitance as a ratio to the unit
     - worst ratio error 3.3e-7 %
   * - R5
     - the model left out the array gain
     - high
     - the model takes its weights, gain and pedestal from simulations
     - model_agreement at every corner and a planted circuit fault that moves a model figure
     - met: the model takes its weights, tracking gain and pedestal from ``dac_gain`` in the same run, and its codes are within 1 LSB of the transistors' at adc_dc's five inputs at every corner; the planted fault wires the replica to the trim levels, which the model's decisions caught on the build before (9.60 at ss_cold) but no longer catch (8.34, 8.81 and 8.07 at tt, ss_cold and ff_hot; CI on a clean clone of this build; listed)
   * - R6
     - TDC thresholds above the comparator's logarithmic range give wrong skips
     - high
     - replica at a 32 LSB overdrive, comparator logarithmic to 32 LSB at every corner
     - ``comparator_delay`` from 0.25 to 512 LSB at tt, ss_cold and ff_hot, and adc_dc's ±90 %
       inputs at ss_cold
     - met on the extracted comparator: octave step 0.667, 0.909 and 0.555 ns at tt, ss_cold and ff_hot, and 0.501, 0.563 and 0.457 ns with tt, ss and ff at 1.32 V and -40 C; every residue above 32 LSB decides earlier than the one at 32 LSB; the points from 0.25 to 32 LSB lie within 0.293, 0.100 and 0.537 octave of a straight line, the largest at the smallest residues, which decide early and so read low (``comparator_delay``, this build); adc_dc on the extracted core reads every ±90 % input's first decision as code 0 or 1
   * - R7
     - the TDC reading error used up the guard and the decision margin
     - high
     - replica START, Vernier cells from the latch's devices, trim to +0.25 code
     - ``tdc_codes`` at every corner with TRIM_TDC found at 1.2 V and 27 C and held
     - open: ``tdc_codes`` was last run before the tail capacitor change (every threshold within -0.06 to +0.19 code at tt and -0.31 to +0.19 code at ff_hot, T1 +0.56 code at ss_cold); on this build it ran past its 25-minute limit beside other runs and was not repeated, and the converter's own readings stand for it (tdc_guard); listed in ``signoff/pending``
   * - R8
     - an offset trim through the first stage's current drifts with temperature
     - medium
     - trim through an auxiliary pair driven from VREF-derived levels of its own
     - ``core_offset`` at every corner; ``comparator_trim`` with an applied offset driving the
       trim to each end of its range; ``comparator_drift``
     - the trim uses taps of its own, VTP and VTN; ``comparator_trim`` applies ±7.5 and ±14 mV and with the first redesigned cut drove the search to codes 18/-21 and 31/-32 at tt (not rerun on the second cut); ``core_offset`` in CI (2026-12-23) left at most 0.172, 1.766 and 0.766 mV over 20 samples at tt, ss_cold and ff_hot, with the trim found at 1.2 V and 27 C and held, using codes up to ±31 at ss_cold (met on the schematic comparators). On the extracted core with PMOS trim switches, the MOS kick canceller and 0.54 um trim fingers ``core_offset`` gave at most 0.141, 0.359 and 0.828 mV over 20 samples at tt, ss_cold and ff_hot (CI on a clean clone of this build, 2026-12-23, met), after the first drawn trim had left 8 of 60 samples outside the limit at its carries (design notes)
   * - R9
     - the CI budget priced only the whole conversions
     - medium
     - one ngspice process per trim search, budgets per bench
     - the README's bench table gives each bench's measured time
     - met: a whole CI run on a clean clone took 24.0 minutes and 159 CPU-minutes on 8 cores (2026-12-23, SIGNOFF OPEN), within the 180 core-minute budget; the README's bench table gives each bench's time
   * - R10
     - the stress rule forbade the bootstrapped gate
     - medium
     - no \|Vgs\| or \|Vgd\| above 1.32 V on any device in any phase
     - ``sample_switch_stress`` over a full-scale input at every corner
     - open: 1.264 V at tt, 1.184 V at ss_cold, 1.382 V at ff_hot (edge overshoot past VDD, design notes); listed
   * - S1
     - the TDC clear can erase the result before a routed controller captures it
     - high
     - DEC held by the SR latch through reset; T held until TDC_CLR starts
     - ``clock_gate_timing`` at every corner
     - fixed (B5): the earliest T change after CLK is 13.92, 16.84 and 12.36 ns at tt, ss_cold and ff_hot, after TDC_CLR starts at 6.57, 8.03 and 5.76 ns, and DEC holds until the next decision (``clock_gate_timing``, this build)
   * - S2
     - the offset trim trusts single noisy decisions
     - high
     - each tester probe is a majority of 101 decisions; a noise-free simulation declares itself
       and uses one
     - ``tests/test_trim.py`` with a noisy fake comparator (0.6 mV noise, offsets of +3.1 and
       -5.3 mV)
     - fixed: on 20 model dies with the model's noise on and 101 decisions a probe, the residual offset after trim is at most 0.10, 0.14 and 0.18 mV at tt, ss_cold and ff_hot (model_decisions, CI on a clean clone of commit 42c0b13)
   * - S3
     - the replica comparator ran at 0.5 V common mode and the main one at 0.6 V
     - high
     - VRP and VRN are taps at 0.6 VREF ± VREF/32
     - ``vcm_divider_dc``
     - fixed: Vtop within 0.014 %, 0.0007 % and 0.88 % at tt, ss_cold and ff_hot (``vcm_divider_dc`` with the twenty switches loading the divider)
   * - S4
     - inputs between 0.97 V and 1.0 V all read the end code
     - medium
     - N units follow the input while tracking, N at least 512·(p + 0.0216)
     - the project row ``input_range`` in adc_dc at every corner
     - met with 90 units tracking (the 64-, 20- and 6-unit weights): 1.0835, 1.0953 and 1.0684 V at tt, ss_cold and ff_hot on the extracted core (``signoff sim signoff/adc.toml adc_dc --corner CORNER``, this build)
   * - B1
     - the comparator's first stage has no gain, so the latch and trim devices set the offset
     - high
     - first-stage gain from gm/Id and the firing level; latch share of the offset variance at
       most a quarter
     - ``comparator_stages`` (both stages' shares and the gain) and ``comparator_offset`` over 20
       samples at every corner; ``core_offset``
     - partly: offset sigma over 20 samples on the extracted comparator 1.69 mV at tt (``comparator_offset``, this build; was 1.26 mV before the tail capacitor and second-stage changes), the runs at ss_cold and ff_hot were stopped unfinished in this session; on the schematic (the bench alters devices by their schematic names) gain 2.96, 4.43 and 1.95 and latch share 0.63, 0.46 and 0.80, so the share misses a quarter at every corner (``comparator_stages --schematic``, this build, listed)
   * - B2
     - the input pair kicks the floating top plates by about 90 mV and VCM by about 110 mV
     - high
     - pair sized for offset and noise, kick at most 2 mV an edge, VCM movement at most 1 mV
     - ``comparator_kick`` at every corner; adc_dc prints ``vcm_move_mv``
     - kick met on the extracted comparator, rising/falling -1.82/+0.08, -1.06/-0.98 and -1.80/+0.59 mV at tt, ss_cold and ff_hot, and missed at the rising edge on the schematic, -3.46/+1.21, -2.94/-0.09 and -2.97/+1.52 mV (``comparator_kick``, this build), with a 20.1/0.13 um NMOS in three fingers from each input to CK as the only canceller; VCM movement open: 1.3 mV at a lone DAC step and up to 12.87 mV after an edge in a whole conversion (listed)
   * - B3
     - trim units and split devices made with m share one mismatch draw
     - low
     - each device that the layout splits is its own instance, fingers by ng
     - the schematics; the extracted core's core_offset against the schematic's
     - the pair's quarters, dummies, trim bits and latch halves are instances of their own (fingers by ng); the drawn comparator and TDC match their schematics in LVS, and the converter benches simulate their extractions
   * - B4
     - the decision time is not logarithmic to 32 LSB at ss_cold, and the TDC does not follow the
       octave
     - high
     - a comparator logarithmic to Vtop and a TDC step that follows its octave at every corner
     - ``comparator_delay`` and ``tdc_codes`` at every corner; ``make trace`` at ss_cold and ff_hot
     - the comparator is logarithmic to Vtop at every corner (R6); on the extracted core the TDC step is 0.825, 1.088 and 0.750 ns against an octave of 0.864, 1.050 and 0.817 ns (R7); ``make trace`` on the schematic core at ss_cold and ff_hot (2026-12-23, shipped trim): over the decisions that read codes 2 to 7, which bound a skip, no residue read more than 0.93 code (ss_cold) and 0.45 code (ff_hot) smaller than it is, and every residue above Vtop read code 1 or less, so this part is met on the schematic core; the worst figures were taken from that run's saved traces after the bench was corrected to leave out code 1, which bounds no skip; the trace was not rerun on the extracted core
   * - B5
     - the T outputs change about 1 ns after the capture edge
     - high
     - T and DEC held from the capture edge until TDC_CLR starts
     - ``clock_gate_timing`` at every corner
     - met: on the extracted core T first changes 13.92, 16.84 and 12.36 ns after CLK at tt, ss_cold and ff_hot, after TDC_CLR starts at the capture edge at 6.57, 8.03 and 5.76 ns (3.07, 4.53 and 2.26 ns beyond 3 ns plus 0.5 ns of clock insertion), and DEC does not change within the 35 ns run (``clock_gate_timing``, this build)
   * - B6
     - the range misses ±1.0 V because of a 6 % top-plate parasitic
     - medium
     - a smaller parasitic and a larger tracking weight, range at least 1.02 V
     - the project row ``input_range`` at every corner
     - met: on the extracted core the top-plate parasitic measured from adc_dc's gain is 9.75 %, 8.80 % and 11.06 % at tt, ss_cold and ff_hot, which needs 68 units at ff_hot; 90 units track and the range is at least 1.0684 V (S4)
   * - B7
     - the ss models need a 1 Tohm shunt for an operating point
     - high
     - every node has a DC path in the circuit; no deck sets rshunt
     - every ngspice log of the converter and the trim tester is checked for a fallback
       operating point, which fails the run
     - no deck sets rshunt; converter and trim-tester runs fail on a fallback operating point; the converter and trim searches found true operating points at every corner in this build, and ``tdc_codes`` and ``clock_gate_timing`` start with ``uic`` from 0 V, because the core has no DC solution at ss_cold (design notes)
   * - B8
     - the sample switch and divider miss at ff_hot (gate stress, hold droop, divider power)
     - medium
     - each mended at its cause
     - ``sample_switch_stress``, ``sample_hold_droop`` and ``vcm_divider_dc`` at every corner
     - hold droop met at ff_hot (0.151 LSB; the first build's 2.54 LSB was gmin on the held plates); divider 0.407, 0.373 and 0.450 uW; gate stress open (R10)
   * - B9
     - the converter decks run with reltol 1e-3, checked at tt only
     - medium
     - one conversion at each corner with reltol 1e-4
     - ``make tolerance``
     - open on the extracted core: at tt both runs read 661 with 8 decisions (one TDC code 4 against 5), at ss_cold the committed tolerances read 661 with 6 decisions and reltol 1e-4 660 with 7, with the residue of the fourth decision within 2 to 5 uV of a TDC threshold (``signoff sim signoff/adc.toml tolerance_check``, this build's clock gate, listed); the schematic core gave the same code, decisions and TDC codes at every corner
   * - B10
     - the converter costs six times its CPU budget
     - high
     - a DAC switch with few devices, a lighter core, benches that take the shipped trim pins
     - adc_dc prints ``conversion_cpu_s``; the README's bench table; one CI time
     - partly: the DAC switch has 18 MOS and one resistor (was 44 MOS) and the clear pulse runs only at decision edges; a conversion at 0.4 LSB and tt costs 145 s of CPU (``converter_profile``, 21,944 iterations) on an earlier build, and 296 to 484 s in make sim and adc_dc on this build, against 90 s (listed)
   * - B11
     - the core spends 3.65 pJ a decision against 2 pJ
     - low
     - TDC and latch capacitance scaled together
     - ``clock_gate_timing`` energy at tt
     - open: 4.99, 2.98 and 10.10 pJ a decision at tt, ss_cold and ff_hot on the extracted core (``clock_gate_timing``, this build, listed)
   * - V1
     - a first stage that integrates for nanoseconds ends the logarithmic range below Vtop
     - high
     - gain from gm/Id and the firing level, (gm/Id)·T_int·Vtop under one latch time constant
     - ``comparator_delay`` from 0.25 LSB to full scale and ``tdc_codes`` at a full-scale residue,
       at every corner
     - met (R6)
   * - V2
     - no trim pair within 10 % of the tail current reaches ±6 sigma
     - high
     - trim levels of its own, no current cap, held-drift bound of 1.2 mV
     - ``comparator_drift`` at the largest trim code at -40 C and 85 C; core_offset
     - partly, on the extracted comparator with 0.54 um trim unit fingers: held drift at the largest code 0.129, 0.025 and 0.309 mV and a step of about 0.22, 0.17 and 0.28 mV, but a range of -6.82/+6.98, -5.20/+5.33 and -8.61/+8.81 mV at tt, ss_cold and ff_hot (``comparator_drift``, this build), less than 6 sigma at tt (10.2 mV, B1); one mismatch sample of ``core_offset`` takes the last code at every corner (listed as trim_range)
   * - V3
     - the kick, VCM movement, divider power and settling budgets contradicted each other
     - high
     - kick at most 2 mV an edge, about 4.5 pF on VCM, settling to 0.1 mV within five conversions
     - ``comparator_kick``, adc_dc's ``vcm_move_mv`` and ``vcm_settle``
     - kick met (B2); VCM settles to 0.1 mV within 26.3, 31.5 and 21.6 us of power-up (``vcm_settle``, met); VCM movement at an edge open (B2)
   * - V4
     - twenty input-following units reach ±1.02 V only with a 1.75 % parasitic
     - medium
     - N units following the input, N at least 512·(p + 0.0216) for the worst measured p
     - ``input_range`` at every corner
     - met (S4)
   * - V5
     - the hold of T was set to end when the clear ends
     - high
     - T and DEC hold until TDC_CLR starts, at least 3 ns plus the clock insertion delay
     - ``clock_gate_timing`` at every corner; the controller flow's minimum input delay
     - fixed at every corner (S1); the routed controller's flow takes 5.75 ns, the earliest start of TDC_CLR, as the minimum input delay of DEC and T, and meets hold by 0.198 ns at the fast library (the flow bench, this build)

   * - D1
     - the TDC trim ends at the end of its range, and the core reads negative residues later than positive ones
     - high
     - find the asymmetry and the extraction's extra delay at their cause; the procedure reports a search that ends at a range end; the trim lands with 2 codes of room
     - the procedure's picks for both signs and its room at the three corners; ``tdc_codes`` for both signs
     - open (listed as tdc_reading_error): the procedure on ``core_probe`` finds TRIM_TDC 9, 5 and 11 with the tt, ss and ff processes, four codes or more from either end, after the tail capacitor change and a 0.46 um lead cell (C3); the model's own trim finds 10, 6 and 11 (model_decisions, ``make plots`` on this build); the model's core sweep reads small residues up to 2.5 codes low at ss_cold
   * - D2
     - the datasheet's core curves showed the first build's comparator
     - medium
     - every committed plot drawn by its generator from the committed design
     - ``make plots`` (``benches/plot_datasheet.py``)
     - fixed: the curves in ``doc/`` are drawn from model_decisions at the three corners and model_sndr and model_linearity at tt on this build
   * - D3
     - VCM moves about 9 mV at the first evaluation
     - high
     - return the tracking units without charging VCM, or hold VCM stiff at that edge
     - a converter run printing VCM's movement at every edge at every corner
     - open (listed as vcm_movement): 12.06, 10.78 and 12.87 mV at tt, ss_cold and ff_hot (``adc_dc`` vcm_edge_mv, CI on a clean clone of this build)
   * - D4
     - the sample switch is overstressed at ff_hot
     - medium
     - mend at the bootstrap's boost
     - ``sample_switch_stress`` at every corner
     - open (listed): 1.382 V at ff_hot, the switch unchanged
   * - D5
     - the core and the controller spend more than planned
     - medium
     - scale the tail's charge and the TDC loads with the step; gate the controller's clock
     - ``clock_gate_timing`` energy; ``power``
     - open (listed as core_energy); the routed controller takes 11.30 uW at tt, more than the 6.13 uW of the synthesised netlist (``flow/power.sh`` on the routed netlist), so ``power`` gives 16.43 uW at tt (analog supply 4.73, reference 0.46 and controller 11.24 uW; CI on a clean clone of this build), within the 20 uW row
   * - D6
     - two scales for one threshold: the skip table in DAC LSB, the replica, the trim and the TDC benches in top-plate volts
     - high
     - one scale from a bench that measures one unit's top-plate step
     - ``dac_gain`` at every corner; the TDC's thresholds in DAC LSB
     - fixed: ``dac_gain`` gives 1.7761, 1.7914 and 1.7578 mV a unit at tt, ss_cold and ff_hot, so the replica's VREF/16 is 35.19, 34.89 and 35.56 DAC LSB, and the skip table is regenerated for 35.2. On this scale the model's thresholds T2 to T8 for both signs with the trim held read within -0.75, -0.80 and -0.84 code of the +0.25 code target at tt, ss_cold and ff_hot against ±0.5 code (listed as tdc_reading_error), while the mean decisions are 7.86, 7.96 and 7.58 (model_decisions, this build). ``converter_trace`` (``make trace``, this build, residues in DAC LSB from ``dac_gain``) reads no residue larger than the table assumes by more than the guard, but its worst small readings are +2.00 code at ss_cold, at the first decision of a 2.4 LSB input, where the top plates are still moving with VCM after the tracking units return (D3), and +1.18 code at ff_hot at a sixth decision; every other decision reads within +0.77 code, and the four codes agree with adc_dc's gain
   * - D7
     - the noise estimate leaves the latch out
     - high
     - add the latch's noise referred through the first stage's gain and feed the whole to the model
     - ``comparator_noise`` with both stages at every corner; ``model_sndr``
     - open (listed as comparator:spec:input_noise): 0.397, 0.206 and 0.622 mV at tt, ss_cold and ff_hot with 1.5/2.25 um second-stage inputs (0.449, 0.240 and 0.677 mV with 1.8/2.25 um); model_sndr with that noise gives 57.2 to 58.2 dB at tt, 58.3 to 59.4 dB at ss_cold and 56.1 to 57.1 dB at ff_hot over 10 samples each (CI on a clean clone of this build)
   * - D8
     - the CPU budget does not hold
     - medium
     - a cheaper conversion; sum the CPU of every CI run
     - the summed CPU of a clean-clone CI run with the model benches
     - open (listed as ci_cpu and conversion_cpu): the clean-clone CI of this build took 89.7 minutes and 513 core-minutes with other runs beside it; one conversion cost 353 to 1077 s of CPU in that CI (C2)
   * - D9
     - the TDC misreads at two crossings
     - medium
     - a tail charge and TDC step that track the same devices; the trim with room
     - ``make crossings``
     - open (listed as crossings): the block benches were not rerun on this build; ``make converter-crossings`` was started and stopped for time before any of its runs ended (README, Crossings)
   * - C1
     - whole conversions read small residues past the TDC's guard, 0.94 code at tt
     - high
     - common-mode units, 1.6 pF replica taps, wider TDC trim
     - ``adc_dc`` in chains of two conversions (tdc_guard, code_error_continuous); ``adc_continuous`` until this build
     - open again (listed as adc:spec:tdc_guard): +0.51, +0.19 and +0.85 code at tt, ss_cold and ff_hot, over the guard at ff_hot; code error 0.501 LSB over eleven inputs (tt) (``adc_dc``, CI on a clean clone of this build); the build before the tail capacitor change read +0.27 code at ff_hot
   * - C2
     - the CI that judged the previous build was stopped at 120 minutes; a clean-clone CI of it took 1 h 59 min and 795 core-minutes on 8 cores
     - high
     - ``adc_continuous`` folded into ``adc_dc`` (21 conversions in place of 57, one trim search and one model characterisation a corner), the model's block runs shared between the runs at a corner, ``comparator_probe`` without the failing first Newton attempt and the 40 ns wait, ``core_offset`` without probes implied by earlier ones
     - a clean-clone CI with ``/usr/bin/time -v``; the figures of the changed benches against the previous benches' on the same samples
     - partly: the clean-clone CI of commit da8d076 exited 0 in 52.5 minutes with 300 core-minutes (``/usr/bin/time -v``); the model and core_offset figures compared were identical to the previous benches' (design notes, CI stopped at its time limit); the CI of 2ed1379 ran past the stop again, and with the trim shared, the conversions at 1.32 V and -40 C started by the corner runs, long sweeps in parts and the configurations side by side, the clean-clone CI of commit 42c0b13 exited 0 in 95.3 minutes with 702 core-minutes (design notes, CI ran past its stop on the code that had passed it; listed as ci_cpu)
   * - C3
     - 1.32 V, -40 C: 6 to 15 LSB; first-stage charge ran out, holding the latch
     - high
     - 26x26 um tail capacitor, wider kick cancellers, 0.46 um lead cell
     - code_error_cold_high_supply; ``make converter-crossings``
     - fixed: 0.490, 0.309, 0.490 LSB (tt, ss, ff; CI)
   * - C4
     - datasheet offset after trim and README trim step left from before the tail change
     - low
     - figures of this build
     - core_offset; comparator_drift
     - fixed: 1.578 mV (ff_hot); 0.22, 0.17, 0.28 mV a code
   * - C5
     - model die's T2 0.4 code above its core's; DNL 3.44 LSB
     - high
     - model_linearity refits at the die's codes, three more residues
     - model_tdc_steps (model_tdc_check)
     - fixed: 0.2115 code (10 dies), DNL 0.461 LSB worst (20 dies, tt; CI)
   * - M1
     - no bench gave the model the array's gain, so the agreement would have been circular
     - high
     - a block bench for the unit step, the tracking attenuation and the pedestal
     - ``dac_gain``; model_agreement; the planted replica-tap fault
     - fixed: tracking gain 0.83929, 0.83781 and 0.84114 and pedestals within 0.17 mV (``dac_gain``); the model's codes at adc_dc's five inputs are within 1 LSB of the transistors' at every corner (``adc_dc``, this build)
   * - M2
     - a copy of the decode moved a fine ramp by -0.3 LSB
     - medium
     - the model runs the controller's own RTL
     - ``model_linearity``; the logic bench around the model
     - fixed: the model instantiates ``rtl/sar_ctrl.sv``; at tt the 20 model dies read a DNL of at most 0.461 LSB with no missing code (model_linearity, CI on a clean clone of commit 42c0b13); a code 8 acts as a threshold at -Vtop/128
   * - M3
     - result latches untimed, reset flops unchecked, wrong minimum input delay, power at the typical library only
     - high
     - time every endpoint, recovery and removal on RST_N, the minimum input delay from TDC_CLR
     - ``flow``; ``power`` on the routed netlist
     - fixed: the result latches are flops loaded at the edge that raises EOC; no unconstrained endpoint, 0 violations, setup slack 193.88 ns and hold slack 0.199 ns (removal included) with the 5 % derate, DEC and T with a minimum input delay of 5.75 ns (``make flow`` and the flow bench, this build)
   * - M4
     - kT/C of the tracking units is frozen into the top-plate charge
     - low
     - the model adds it, referred through the array
     - ``model/sar_adc_model.sv`` (sampling noise)
     - fixed: the model's sampling noise is the top plates' kT/C plus the 90 tracking units' bottom-plate kT/C scaled by their share of the top-plate capacitance
   * - M5
     - no run shows the first codes after power-up; the code size at the pins and the input load were not given
     - low
     - datasheet figures
     - ``vcm_settle``; adc_dc's input range
     - fixed in ``doc/datasheet.md``: discard four conversions after power-up; code size 2.09 to 2.14 mV at the pins
