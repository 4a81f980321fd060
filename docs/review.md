# naksar review table

The findings of the design review of the plan (R1 to R6), of the second review of the plan (issue 4,
case S1) and of the review of the first cut (C1 to C6, below), each with the test or run that
answers it in the project and its result, then the review of issues 6 and 7 (D1 to D6), and last the
documents' corrections of issue 20 (E1). Every result names its bench. The tables of R, S and C give
the figures of the CI run of 4612349 (`signoff run signoff/naksar.toml`, the comparator's cells
extracted from their drawing, the switch and the DAC as schematics), the run in which they were
answered; the circuit has changed since (the switch redrawn, the comparator assembled and its preamp
resized), and the D table and docs/results.md give the figures of the current run.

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
| C6 | the top-plate parasitic not a figure | `top_plate`: each side's top-plate capacitance outside the weights (on the assembled core's extraction: the switch in hold, the comparator's input with its isolation switches on, the array's own and the routes between the cells; a 331 fF wiring estimate until the DAC was drawn), differential, at CM 0.9, 0.99 and 1.125 V | top_plate_parasitic (<= 650 fF) | missed at first on the drawn preamp (656 to 800 fF, the preamp's input 318 to 463 fF, about half of it the Miller multiple of the pair's gate-drain capacitance): neutralization capacitors (CN1, CN2, 11 fF MIMs, cross-coupled from each gate to the opposite output) bring it to 518, 471, 633, 549.5 fF (tt, ss_cold, ss_hot, ff_hot; the largest at ss_hot, CM 1.125 V, where the pair nears triode); gain beside it 515, 512, 512, 518.5 codes/V (adc_dc). On the drawn core (CI run of 40eb589): 296, 223, 287, 344 fF, gain 506, 505, 505, 507 codes/V |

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

## The review of issues 6 and 7 (D1 to D6)

Six items, each with the test or run that answers it. Figures are from the CI run of commit
e89f390 (`.ci/run` on a clean clone: `signoff run signoff/drawn.toml` and `signoff run
signoff/naksar.toml`), the comparator and the sampling switch simulated as extracted from their
drawing, the DAC as a schematic; every row's values are in docs/results.md.

| item | what it was | test or run | row | result |
|---|---|---|---|---|
| D1 | model_match ran the model with finer settings than model_sndr and model_dnl and compared it only on Q(Vd)'s own points | model_match runs the model with model_sndr's block settings (Q(Vd) at -1.2, 0 and +1.2 V at a 1 ns step, 10 halvings, 0.4 ns) against a transistor run of its own (benches/model_match.sp: adc_dc's circuit and timing) at -1.1, -1.0, -0.6, -0.2, 0.2, 0.6, 1.0 and +1.1 V, none a point of Q(Vd), raw codes, noise off, and prints both gains. The 0.2% gain error was the measure of Q(Vd) (ngspice's `meas integ` sums by Simpson's rules, which a coarse step gets wrong); the model's copies now take integ() of the current (docs/failures.md) | model_vs_transistors (locked, <= 1 LSB) | met: 0 LSB at tt, the eight codes 33, 85, 291, 497, 703, 909, 1115 and 1167 both; gain 515.211 codes/V both |
| D2 | the comparator's two cells drawn apart, the route between them in no extraction | naksar_comparator drawn as placed (layout/naksar_core.tcl: the latch over the preamp, its inputs facing the preamp's outputs, the route drawn), extracted flat and simulated in every bench that holds the comparator; its route took the preamp's bandwidth, so the preamp was resized (pair 36/1 um, tail 25 uA, loads 64.5 kohm; docs/failures.md); preamp_ac, top_plate, comp_decide, comp_offset re-run | preamp_bw_089, top_plate_parasitic, decision_time, comp_offset_corners | met at every corner: bandwidth 42.7 / 41.6 / 34.0 / 48.5 MHz (>= 30), top-plate parasitic 489 / 416 / 480 / 538 fF (<= 650), decision 0.82 / 1.54 / 1.71 / 0.62 ns, offset -2.27 to +2.07 / -2.21 to +2.06 / -2.30 to +2.10 / -2.47 to +2.19 mV; the comparator's wiring 274 fF |
| D3 | the switch's p-well forward-biased from a stiff source (0.57 V with an ideal source at ff_hot) | naksar_bootstrap: MX, which ties the well to vin, weak (0.42/1) so that the well climbs slower than the top plate; a larger load on bb (MCB 24 x 2 um); CBK, 3 x 3 um from sy, takes bb down before the turn-off kick lifts it. sw_stress takes the source resistance as a parameter: rows at 1 mohm (an ideal source) and 1 kohm, and the settled error at 2 kohm, the largest source stated | sw_well_forward_stiff, sw_well_forward, sw_vgs_max_stiff (and Vgd, Vds, Vgb), sw_settle_source_max | met at every corner: forward bias 0.097 / 0.101 / 0.056 / 0.101 V (ideal source) and 0.136 / 0.124 / 0.093 / 0.145 V (1 kohm), limit 0.3; stress at most 1.93 V with an ideal source; through 2 kohm settled within 0.068 LSB (<= 0.1); the datasheet's operating conditions: 0 to 2 kohm |
| D4 | the comparator's output went straight to about ten flip-flops | sar_ctrl captures cmp in one flip-flop, dec, and every use reads it (rtl/sar_ctrl.sv); flow/cmp_flops.py counts the flip-flops that cmp reaches in the synthesized and the routed netlists; RTL case cmp_at_edge (cmp turns 1 to 3 ps before, on and after the edge, both ways); gate-level bench, flow and adc_power re-run | logic_cmp_flops, flow_cmp_flops (1), logic_failures, logic_gates_failures, power_gate_code_error | met: 1 flip-flop in both netlists; RTL and gate benches 0 and 0 failures; routed setup slack 7.08 ns, hold 0.107 ns; adc_power 0 LSB code error |
| D5 | the switch's turn-off was a race (CK's kick on px against MQA, which joined px to q) | removed by design: MQB, which joins q to bb, is gated by sample itself, so q is cut from bb three stages before the kick, and MCQ is gone, so the kick meets only q's few fF (scratch: with MQC and MQP both removed the switch still turned off at every corner); the switch alone held off in hold on the extraction, and with 20 mismatch draws a corner | sw_hold_off_mismatch (naksar.toml), switch_hold_off (drawn.toml) | met at every corner: gate at most 0.014 V in hold over 80 draws, vin 0.3-1.5 V (<= 0.1); 0.012 V on the drawn switch alone; turn-off 1.26 / 1.77 / 1.63 / 0.95 ns. sample_qv keeps its time points through the turn-off, now for the turn-off's charge at the model's 1 ns step (without them model_sndr fell by up to 0.3 dB at ss_cold); adc_power dropped its (the same codes, supply within 0.04%; docs/failures.md) |
| D6 | README and datasheet told how the work went and cited runs other than the head's | README: what the IP is, the block diagram, the specification's rows, the main project rows, the tightest margins, known limits, use; every row's values in docs/results.md, written by docs/results_table.py from the CI run; `make demo` runs adc_dc once at tt with `--samples 0` and says what it runs while it runs | none (documents) | README, datasheet and this table name the CI run of e89f390; `make demo` took 3 minutes at tt on one core |

## Documents (issue 20)

| item | what it was | test or run | row | result |
|---|---|---|---|---|
| E1 | settling, supply and en overstated | documents | none | settling and hold are one input's figures (a full-scale step, twice); 1 kohm settles the code; supply at least 55.9 uA; en low through power-up, and the logic draws while clocked |
