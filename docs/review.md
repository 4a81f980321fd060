# naksar review table

The findings of the design review of the plan (R1 to R6), of the second review of the plan (issue
4, case S1) and of the review of the first cut (C1 to C6, below), each with the test or run that
answers it in the project and its result, then the review of issues 6 and 7 (D1 to D6, last).
Every result names its bench. The tables of R, S and C give the figures of the CI run of 4612349
(`signoff run signoff/naksar.toml`, the comparator's cells extracted from their drawing, the switch
and the DAC as schematics), the run in which they were answered; the circuit has changed since
(the switch redrawn, the comparator assembled and its preamp resized), and the D table and
docs/results.md give the figures of the current run.

| finding | what it was | test or run | row (naksar.toml) | result |
|---|---|---|---|---|
| R1 | the DAC driver chain inverted the bottom plates | `dac_levels`: each bottom plate's level for b[k] = 1 and 0 at every corner, and the top plate's step sign; `adc_dc`: 0 V converts to 600 +- 2 | dac_level_one, dac_level_zero, dac_top_step_sign, zero_input_code | met at every corner: b = 1 within 0.001 mV of vref, b = 0 within 0.0003 mV of vss, step sign right; 0 V gives 600 at every corner |
| R2 | the preamp's input charge was signal-dependent on the sampling node | the preamp's isolation switches (naksar_preamp); `sample_qv`: top-plate charge Q(Vd) over +-1.2 V, departure from a straight line | top_plate_charge (<= 0.3 LSB) | met at every corner: 0.06, 0.11, 0.10, 0.17 LSB (tt, ss_cold, ss_hot, ff_hot); the model takes each draw's Q(Vd) from this deck (model_sndr, model_dnl, model_match), and model_match gives the transistors' codes to 0 LSB |
| R3 | the offset budget did not add up | `comp_offset` (40 seeds) and `comp_parts`: the same 40 seeds on the preamp alone and the latch alone | comparator_offset (locked), comp_preamp_offset, comp_latch_offset | met at tt, 40 seeds, on the extracted core: comparator -3.24 to +2.79 mV (mean +- 3 sigma), stretch met too; preamp alone sigma 0.97 mV, latch alone 4.51 mV (preamp gain 15 at tt); the pair grew to W L 36 um2 once drawn (docs/failures.md) |
| R4 | the switch's stress rule could not be met as written | `sw_stress`: full-scale steps both ways, largest Vgs, Vgd, Vds of any device, settled error at 250 ns | sw rows | met at every corner: largest of Vgs, Vgd, Vds 1.93 V at ff_hot (limit 1.95); settled error 0.025 LSB at worst; the gate-to-bulk reading is a row since the first-cut review (C4 below): 1.93 V at worst |
| R5 | full scale clipped at the capacitors-low corner | `adc_range`: +-1.1 V inside codes 10 to 1190 at every corner; +-1.2 V gives 1200 and 0 | full_scale_low, full_scale_high, over_range_high, over_range_low | met at every corner: -1.1 V gives 30 to 36, +1.1 V gives 1164 to 1170; +-1.2 V gives 0 and 1200; the top-plate capacitance itself is a row since the first-cut review (C6 below) |
| R6 | power-down left the latch in evaluation | the latch evaluates only while clk is low and len high (naksar_latch); `len` registered on the rising edge and en's rise taken through two flip-flops (sar_ctrl); `adc_mode`: en falls mid-conversion, rises in the clock's low phase; RTL bench cases en_low_mid, en_rise_low_phase, edges_only | power_down_no_done, power_up_code, logic_failures | met at every corner: no done in the cut conversion, the next code equal to the code before the cut; current with en low 0.26 uA at tt, 6.7 uA at ff_hot, besides the bench's 10 uA bias; RTL bench 0 failures |
| S1 | the preamp reconnected on the same edge that opens the sampling switch, in no set order | the preamp's isolation switches close only after an internal delay of poly RC and gates, the gate short opens at once (naksar_preamp); `sample_order`: the order at every corner over -1.1 to 1.1 V | order_switch_then_isolation, order_short_then_isolation | met at every corner: the isolation switches come on at least 15.5 ns after the sampling switch is off (ff_hot), and at least 15.8 ns after the gate short is off |

## The second review of the plan (issue 4)

Case S1 held for the plan: the plan let the isolation switches reconnect on the same falling edge
of `sample` that opens the bootstrapped switches, and named no order. A bootstrapped gate has to
discharge from about vin + vdd, while the isolation switches need only a logic edge; had they come
on first, the source would have charged the preamp's gates through the still-closed switch, and
that gate charge, input-dependent, would have been held with the sample. The DC bench of Q(Vd)
cannot see it. The preamp now reconnects only after its own delay, and `sample_order` measures the
order on the transistors of the core.

## The review of the first cut (issue 6)

One reviewer read the first cut (the whole converter on schematics) and found no serious fault;
its six lesser items, each with the test or run that answers it. Figures are those of the CI run
of 4612349 (`signoff run signoff/naksar.toml`, the comparator's cells extracted from their drawing,
the switch and the DAC as schematics).

| item | what it was | test or run | row (naksar.toml) | result |
|---|---|---|---|---|
| C1 | the whole-converter benches start from a state that cannot occur (the bootstrap's gate latch half-way) | `adc_powerup`: vdd and vref ramp from 0 V over 2 us with no operating point (`uic`, no .ic), en rises after the ramp, +1.0 V converted twice | powerup_first_code (<= 1 LSB) | met at every corner: the first code equals the second (1115, 1112, 1112, 1119 at tt, ss_cold, ss_hot, ff_hot); no fault was found in the first cut |
| C2 | offset measured at one common mode and one corner | `comp_offset`'s 40 seeds at every corner, and at tt with the input CM at 0.89 and 0.99 V (its parameter cm_in) | comp_offset_corners, comp_offset_cm, and their stretch rows | met: -3.24 to +2.79, -3.18 to +2.85, -3.29 to +2.92, -3.49 to +2.92 mV (tt, ss_cold, ss_hot, ff_hot), and -3.24 to +2.79 and -3.24 to +2.80 mV at 0.89 and 0.99 V (tt); the stretch of +-4 mV met everywhere. With mismatch (`adc_dc`, 5 seeds each at tt and ss_cold, capacitors and transistors): code error at most 0.6 LSB, 0 V gives 599 to 601 (rows dc_code_error_mismatch, zero_input_code_mismatch) |
| C3 | the preamp's tail near triode at ss_cold | the tail widened from W/L 5 to 20 (naksar_preamp); `preamp_headroom`: Vds - Vdsat of the tail over input CM 0.85-1.0 V (a replica with the tail's bias gives BSIM4's Vdsat); the preamp rows and comp_offset re-run | preamp_tail_headroom (>= 50 mV) | met at every corner: 103, 73, 108, 138 mV (tt, ss_cold, ss_hot, ff_hot; W/L 5 left 15 mV at ss_cold, CM 0.85 V, scratch run); the preamp rows and comp_offset met after the change |
| C4 | R4's gate-to-bulk reading left open | one reading: the magnitude of Vgb of every device of naksar_bootstrap, each against its own bulk, while neither end of its channel is inverted by BSIM4's own vth of that device (stricter than the review's wording: accumulation counts too); it failed on the first cut (2.34-2.48 V at turn-off from 1.5 V), so MS, MX, MGN and MPN now sit in a p-well at bb in a deep n-well | sw_vgb_nochan (<= 1.95 V), sw_well_forward (<= 0.3 V) | met at every corner after the change: 1.84, 1.77, 1.74, 1.93 V (tt, ss_cold, ss_hot, ff_hot); the well's forward bias at most 0.19 V through the bench's 1 kohm (at turn-off, ff_hot) (a stiffer source forward-biases it: README, Known limits); Vgs, Vgd and Vds rows unchanged |
| C5 | benches whose figures no row reads | `sw_off`: the switch's turn-off time against the preamp's reconnection; `dac_charge`: the reference and pre-driver current of typical conversions against the plan's budget, and its bit patterns checked as a true search; `comp_decide`: the SR output low before the decision that must raise it | sw_turn_off (<= 4 ns), dac_reference_current (<= 6 uA), dac_predriver_current (<= 5 uA), dac_charge_search, comp_sr_low_before_rise | met: turn-off 0.48 to 0.79 ns at the four corners (the preamp reconnects no sooner than 15 ns after); 5.37 uA from vref and 0.045 uA from vdd at tt; the bench's bit patterns end within 1.22 mV (under one LSB) of a true search; the SR output low before the rise at every corner |
| C6 | the top-plate parasitic not a figure | `top_plate`: each side's top-plate capacitance outside the weights (the switch in hold, the extracted comparator's input with its isolation switches on, the 331 fF wiring estimate), differential, at CM 0.9, 0.99 and 1.125 V | top_plate_parasitic (<= 650 fF) | missed at first on the drawn preamp (656 to 800 fF, the preamp's input 318 to 463 fF, about half of it the Miller multiple of the pair's gate-drain capacitance): neutralization capacitors (CN1, CN2, 11 fF MIMs, cross-coupled from each gate to the opposite output) bring it to 518, 471, 633, 549.5 fF (tt, ss_cold, ss_hot, ff_hot; the largest at ss_hot, CM 1.125 V, where the pair nears triode); gain beside it 515, 512, 512, 518.5 codes/V (adc_dc) |

## Found while building the model (issue 7)

Not a review item: model_sndr missed at ss_cold because the model's copy of sample_qv, at a 1 ns
step, resolved the sampling switch's turn-off wrongly. The turn-off is a race inside
naksar_bootstrap (CK's kick on px against MQA, which joins px to q until q has risen). A row now
holds the switch off in hold on 20 mismatch draws at every corner over vin 0.3 to 1.5 V
(sw_hold_off_mismatch, benches/sw_hold.sp, 10 ps step); on the switch as first drawn it found
draws that stay on in hold at tt and ff_hot (vin 0.3 and 0.35 V; the CI run of 0dc041a). MQC now
lifts q from sx, two stages before the kick, and met the row at every corner in the CI run of
4612349 (at most 10 mV); sample_qv and adc_power put time points through each turn-off
(docs/failures.md).
