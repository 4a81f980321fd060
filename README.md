# naksar

naksar is a 10-bit differential successive-approximation ADC, product IP for housekeeping on a
SKY130 power-management chip: rail voltages and current-sense outputs, where offset and matching
matter more than speed. It converts at 500 kS/s from an 8 MHz clock, from one 1.7 to 1.9 V
supply, at -40 to 125 C, a differential input of +-1.1 V at 0.9 V common mode against a 1.2 V
reference from the bench. Fourteen decisions on sub-binary capacitor weights (1, 2, 3, 4, 7, 10,
17, 27, 43, 69, 110, 176, 281 and 450 units of one cap_mim_m3_1, radix about 1.6, 1200 in all)
give the code as the sum of the kept weights, 0 to 1200, about 2 mV a unit; the redundancy of the
weights absorbs wrong early decisions. The DAC switches one side only, from a balanced start.

The whole converter runs on transistors: the comparator core (naksar_preamp and naksar_latch) is
drawn by one script, extracted with its wiring capacitance and put back, so every bench that holds
the comparator simulates the extracted cells; the sampling switch and the DAC are schematics with
an estimated top-plate wiring load. The logic is SystemVerilog, synthesized by Yosys on
sky130_fd_sc_hd and placed and routed by the OpenROAD flow. It has two forms in the converter:
naksar_top runs the RTL through ngspice's d_cosim (adc_dc, adc_range, adc_mode, adc_powerup and
model_match), naksar_top_gates runs the synthesized netlist as the kit's cells on transistors
(adc_power, so that the supply current counts the logic). A real-number SystemVerilog model
(model/naksar_model.sv), fed in each run with the figures of the blocks simulated in that run,
gives SNDR, DNL and INL over mismatch draws. The datasheet is `docs/datasheet.md`.

## Block diagram

```
           clk 8 MHz   en   start                                   code[10:0]  done
               |        |     |                                           ^       ^
        +------v--------v-----v--------------------------------------------+-------+--+
        |  naksar_logic (SystemVerilog: sar_ctrl + weight_acc + weight table)          |
        +--+-----------------+---------------------------+----------------------^------+
           | sample          | bp[13:0], bn[13:0]         | len, clk               |cmp
  vinp -+--v-----+      +----v----------+                 |                       |
 (1 kohm)| boot_p |----->| cdac (P side) |--top_p--+       |                       |
         +--------+      +---------------+         |  +----v-----+   +------------++
  vinn -+--------+      +---------------+         +->| preamp   |-->| latch + SR  |
 (1 kohm)| boot_n |----->| cdac (N side) |--top_n--+->| (R load) |   | (StrongARM) |
         +--------+      +---------------+            +----^-----+   +-------------+
                          vref (bottom plates)             ibias
```

| block | file | what it is |
|---|---|---|
| naksar_bootstrap | xschem/ | bootstrapped NMOS sampling switch (top-plate sampling), its gate driven by a latch floating on the boot capacitor; its main devices in a p-well that follows the boot capacitor's bottom plate |
| naksar_cdac | xschem/ | one DAC side: 14 cap_mim_m3_1 weights, each bottom plate driven by a vdd pre-driver and a vref/vss inverter |
| naksar_preamp | xschem/, layout/ | isolation switches and gate short (reconnect after a delay, once the sampling switch is off), resistor-loaded NMOS pair with cross-coupled neutralization capacitors; drawn |
| naksar_latch | xschem/, layout/ | StrongARM latch evaluating while clk is low and len high, buffered into a NAND SR latch; drawn |
| naksar_comparator, naksar_core, naksar_top | spice/ | the levels above; naksar_top runs the logic through d_cosim |
| naksar_pkg, sar_ctrl, weight_acc, naksar_logic | rtl/ | the weight table and its invariant, the sequence, the code; naksar_cosim is d_cosim's harness |
| naksar_core.tcl | layout/ | the one script (Magic, the kit's device generators) that draws naksar_preamp and naksar_latch |

## Results

The figures below are from the CI run of commit 4612349, except the three rows of adc_power, which
are from `signoff sim signoff/naksar.toml adc_power --corner tt` on commit 9f472a0 (the two commits
simulate the same circuits and decks but for benches/adc_power.sp, to which 9f472a0 adds time points
through the switches' turn-offs). The CI run (`.ci/run` on a clean clone, empty HOME, 8 cores) took
4681 s; its `make test` ran `signoff run signoff/comparator.toml`, then `signoff run
signoff/naksar.toml`, at the corners of the specification: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C,
R and C high), ss_hot (1.7 V, 125 C, high), ff_hot (1.9 V, 125 C, low). The bench named is the deck
or command that printed the figure. That run ended SIGNOFF FAIL on one row, power_gate_code_error
(517 LSB): at its 2 ns step adc_power resolved the sampling switch's turn-off wrongly at one
conversion (docs/failures.md); with the time points of 9f472a0 the same deck converts right (the
three rows below). A whole CI run of 9f472a0 was not completed in this session, so nothing here is
signed off by one run.

What each bench simulates: naksar_preamp and naksar_latch as extracted from their drawing
(capacitance), naksar_bootstrap and naksar_cdac as schematics (signoff labels a row that holds
one of these "schematic"). The two drawn cells are not assembled into one drawn comparator: the
short connection between the preamp's outputs and the latch's inputs is not drawn, and its
capacitance is in neither extraction.

Rows of the specification:

| row | bench | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| dc_code_error (LSB) | adc_dc | <= 2 | 0.0 | 0.6 | 0.8 | 0.8 |
| comparator_offset, mean +- 3 sigma of 40 seeds (mV) | comp_offset | within +-6 (stretch +-4) | -3.24 to +2.79 | | | |
| decision_time, 1 mV beyond the trip point (ns), extracted core | comp_decide | <= 20 | 0.92 | 2.54 | 2.95 | 0.65 |
| supply_current at 500 kS/s, the logic's gates on transistors (uA) | adc_power | <= 160 | 47.8 | | | |
| model_sndr, worst of 20 draws (dB) | model_sndr | >= 58 (stretch 60) | 61.36 | 61.47 | 61.27 | 61.05 |
| model_dnl, worst of 20 draws (LSB) | model_dnl | <= 0.9 | 0.40 | | | |
| model_missing_codes, 20 draws | model_dnl | 0 | 0 | | | |
| model_vs_transistors, raw codes (LSB) | model_match | <= 1 | 0 | | | |

The same decision-time row in signoff/comparator.toml, on the drawn core alone: 0.92, 2.54, 2.95,
0.65 ns (tt, ss_cold, ss_hot, ff_hot), met; its DRC (KLayout and Magic), LVS and extraction of
both cells pass.

The logic (that run): the RTL bench and the same bench on the synthesized netlist with the kit's
cell models, 0 failures each (logic, logic_gates); synthesized by Yosys, 281 cells, 2734 um2
(flow/synth.tcl); placed and routed by the OpenROAD flow (bench flow): worst setup slack 7.26 ns
(slow) and 9.11 ns (fast), worst hold slack 0.59 and 0.10 ns, 0 router and 0 KLayout DRC violations,
0 antenna violations. The supply current at tt, 47.8 uA: logic 11.0 (a lower bound: Known limits),
analog core on vdd 21.2, reference 5.6, bias 10 (adc_power, with its six codes as adc_dc's). The
model: SFDR at least 77.0 dB and ENOB at least 9.85 bits in every draw; INL at most 0.30 LSB; with
decision 3 flipped whenever its overdrive is below 10 mV the sine's codes move by at most 1 LSB
(model_redundancy, with 255 flipped decisions; 0 with the noise off in both copies). Both planted
faults were caught in that run: broken_weight_table (weight_table) and cdac_281_as_271, the 281
weight drawn as 271 units, which fails model_dnl.

Codes of the six DC inputs (adc_dc; -1.0, -0.6, -0.2, 0.2, 0.6, 1.0 V):

| corner | codes | gain (codes/V) | largest error after endpoint fit (LSB) |
|---|---|---|---|
| tt | 85, 291, 497, 703, 909, 1115 | 515 | 0.0 |
| ss_cold | 88, 293, 498, 703, 907, 1112 | 512 | 0.6 |
| ss_hot | 88, 293, 498, 703, 908, 1112 | 512 | 0.8 |
| ff_hot | 82, 289, 496, 704, 911, 1119 | 518.5 | 0.8 |

The project's own rows (design review R1 to R6, the second review's S1, the first-cut review's C1
to C6; see `docs/review.md`), from the same run:

| row | bench | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| 0 V converts to (R1) | adc_dc | 598 to 602 | 600 | 600 | 600 | 600 |
| bottom plate with b = 1, largest distance from vref (mV) (R1) | dac_levels | <= 1 | 0.000 | 0.000 | 0.000 | 0.001 |
| top-plate charge Q(Vd), departure from a line (LSB) (R2) | sample_qv | <= 0.3 | 0.06 | 0.11 | 0.10 | 0.17 |
| preamp alone, offset sigma of 40 seeds (mV) (R3) | comp_parts | <= 1.05 | 0.97 | | | |
| latch alone, offset sigma of 40 seeds (mV) (R3) | comp_parts | <= 5 | 4.51 | | | |
| switch: largest Vgs / Vgd / Vds of any device (V) (R4) | sw_stress | <= 1.95 | 1.85 / 1.84 / 1.84 | 1.77 / 1.77 / 1.81 | 1.75 / 1.74 / 1.74 | 1.93 / 1.93 / 1.93 |
| switch: largest gate-to-bulk while a device has no channel (V) (R4, C4) | sw_stress | <= 1.95 | 1.84 | 1.77 | 1.74 | 1.93 |
| switch: its p-well's largest forward bias (V) (C4) | sw_stress | <= 0.3 | 0.18 | 0.18 | 0.15 | 0.19 |
| switch: settled error at 250 ns (LSB) (R4) | sw_stress | <= 0.1 | 0.0015 | 0.001 | 0.0035 | 0.025 |
| switch: gate in hold, 20 mismatch draws, vin 0.3-1.5 V (V) | sw_hold | <= 0.1 | 0.003 | 0.004 | 0.010 | 0.003 |
| -1.1 V / +1.1 V convert to (R5) | adc_range | >= 10 / <= 1190 | 33 / 1167 | 36 / 1164 | 36 / 1164 | 30 / 1170 |
| -1.2 V / +1.2 V convert to (over-range) | adc_range | 0 / 1200 | 0 / 1200 | 0 / 1200 | 0 / 1200 | 0 / 1200 |
| top-plate capacitance outside the weights, largest over CM 0.9-1.125 V (fF) (R5, C6) | top_plate | <= 650 | 518 | 471 | 633 | 550 |
| both sampling switches held off in top_plate's measure, gate (V) (C6) | top_plate | <= 0.1 | 0.000 | 0.000 | 0.000 | 0.0004 |
| done during a conversion cut by en (R6) | adc_mode | 0 | 0 | 0 | 0 | 0 |
| next code after en rises, against before (LSB) (R6) | adc_mode | <= 1 | 0 | 0 | 0 | 0 |
| first code after a supply ramp, against the second (LSB) (C1) | adc_powerup | <= 1 | 0 | 0 | 0 | 0 |
| comparator offset, mean +- 3 sigma of 40 seeds (mV) (C2) | comp_offset | within +-6 (stretch +-4) | -3.24 to +2.79 | -3.18 to +2.85 | -3.29 to +2.92 | -3.49 to +2.92 |
| the same at input CM 0.89 / 0.99 V (mV) (C2) | comp_offset | within +-6 (stretch +-4) | -3.24 to +2.79 / -3.24 to +2.80 | | | |
| code error with mismatch, worst of 5 seeds (LSB) (C2) | adc_dc | <= 2 | 0.6 | 0.4 | | |
| 0 V with mismatch, 5 seeds (C2) | adc_dc | 596 to 604 | 599 to 601 | 599 to 601 | | |
| preamp tail's Vds - Vdsat, least over input CM 0.85-1.0 V (mV) (C3) | preamp_headroom | >= 50 | 103 | 73 | 108 | 138 |
| load resistors' share of the preamp's output noise (%) | preamp_noise | >= 1 | 3.26 | 2.37 | 3.11 | 4.17 |
| switch turn-off time (ns) (C5) | sw_off | <= 4 | 0.61 | 0.79 | 0.75 | 0.48 |
| DAC current from vref / from vdd at 500 kS/s (uA) (C5) | dac_charge | <= 6 / <= 5 | 5.37 / 0.045 | | | |
| SR output low before the decision that raises it (C5) | comp_decide | 1 | 1 | 1 | 1 | 1 |
| switch off before the preamp reconnects (ns) (S1) | sample_order | >= 1 | 16.4 | 18.2 | 20.2 | 15.5 |
| RTL bench failures / weight-table test failures | logic / weight_table | 0 / 0 | 0 / 0 | | | |

The whole converter's gain beside the top-plate figure: 515, 512, 512 and 518.5 codes/V (adc_dc,
tt, ss_cold, ss_hot, ff_hot); the DAC side's own capacitance is 11.09, 13.49, 13.49 and 9.02 pF
(top_plate's carray_ff). The preamp's rows (gain at least 10, bandwidth at least 30 MHz, noise,
current, the isolation's timing) and the DAC's settling and capacitance rows are in
`signoff/naksar.toml`, each met at every corner in this run; the tightest are the preamp's
bandwidth at ss_hot (30.4 MHz), the top-plate capacitance at ss_hot, CM 1.125 V (633 fF), and the
preamp alone's offset sigma (0.97 mV).

Printed and not a row: supply current with en low, 0.26 uA at tt and 6.7 uA at ff_hot (leakage at
125 C), besides the bench's own 10 uA bias (adc_mode).

Open, in `signoff/pending` (printed by CI): nothing.

### Every row, as signoff wrote it

Every row of signoff/naksar.toml and its locked limits, with the values that `signoff run
signoff/naksar.toml` wrote in the CI run of 4612349 (its spec/values.csv), tabulated by `python3
docs/results_table.py build/signoff/naksar` (generated: the script's output, pasted; a row with
several values at a corner shows their range and count; "stretch" rows gate nothing). In that run
adc_power's three rows read the stuck switch (supply_current 62.59 uA, power_gate_code_error 517
LSB, logic_supply_current 10.92 uA); with 9f472a0's time points they read 47.80 uA, 0 LSB and 11.04
uA (the run named above).

| row | figure | limit | unit | tt | ss_cold | ss_hot | ff_hot | other |
|---|---|---|---|---|---|---|---|---|
| dc_code_error | adc_dc.code_error_lsb | <= 2 | LSB | 5.684e-14 | 0.6 | 0.8 | 0.8 |  |
| comparator_offset | comp_offset.offset_mv | -6 to 6 | mV | -3.237 to 2.794 (2 values) |  |  |  |  |
| comparator_offset_stretch (stretch) | comp_offset.offset_mv | -4 to 4 | mV | -3.237 to 2.794 (2 values) |  |  |  |  |
| decision_time | comp_decide.t_decide_ns | <= 20 | ns | 0.9187 | 2.535 | 2.947 | 0.6471 |  |
| supply_current | adc_power.i_supply_ua | <= 160 | uA | 62.59 |  |  |  |  |
| model_sndr | model_sndr.sndr_db | >= 58 | dB | 61.36 to 61.55 (20 values) | 61.47 to 61.61 (20 values) | 61.27 to 61.37 (20 values) | 61.05 to 61.32 (20 values) |  |
| model_sndr_stretch (stretch) | model_sndr.sndr_db | >= 60 | dB | 61.36 to 61.55 (20 values) | 61.47 to 61.61 (20 values) | 61.27 to 61.37 (20 values) | 61.05 to 61.32 (20 values) |  |
| model_dnl | model_dnl.dnl_abs_max_lsb | <= 0.9 | LSB | 0.2855 to 0.4 (20 values) |  |  |  |  |
| model_missing_codes | model_dnl.missing_codes | <= 0 |  | 0 to 0 (20 values) |  |  |  |  |
| model_vs_transistors | model_match.code_diff_max_lsb | <= 1 | LSB | 0 |  |  |  |  |
| comp_sr_low_before_rise | comp_decide.sr_low_ok | >= 1 |  | 1 | 1 | 1 | 1 |  |
| comp_offset_corners | comp_offset.offset_mv | -6 to 6 | mV | -3.237 to 2.794 (2 values) | -3.18 to 2.847 (2 values) | -3.29 to 2.921 (2 values) | -3.488 to 2.92 (2 values) |  |
| comp_offset_corners_stretch (stretch) | comp_offset.offset_mv | -4 to 4 | mV | -3.237 to 2.794 (2 values) | -3.18 to 2.847 (2 values) | -3.29 to 2.921 (2 values) | -3.488 to 2.92 (2 values) |  |
| comp_offset_cm | comp_offset.offset_mv | -6 to 6 | mV | -3.241 to 2.799 (4 values) |  |  |  |  |
| comp_offset_cm_stretch (stretch) | comp_offset.offset_mv | -4 to 4 | mV | -3.241 to 2.799 (4 values) |  |  |  |  |
| power_gate_conversions | adc_power.n_done | 6 to 6 |  | 6 |  |  |  |  |
| power_gate_code_error | adc_power.code_error_lsb | <= 2 | LSB | 517 |  |  |  |  |
| logic_supply_current | adc_power.i_logic_ua | <= 20 | uA | 10.92 |  |  |  |  |
| logic_failures | logic.failures | <= 0 |  | 0 | 0 | 0 | 0 |  |
| logic_gates_failures | logic_gates.failures | <= 0 |  | 0 |  |  |  |  |
| weight_table | weight_table.weight_table_failures | <= 0 |  | 0 | 0 | 0 | 0 |  |
| flow_setup_slack | flow.setup_slack_ns | >= 0 | ns | 7.26 |  |  |  |  |
| flow_hold_slack | flow.hold_slack_ns | >= 0 | ns | 0.104 |  |  |  |  |
| flow_drc | flow.drc_violations | <= 0 |  | 0 |  |  |  |  |
| flow_klayout_drc | flow.klayout_drc_violations | <= 0 |  | 0 |  |  |  |  |
| flow_antenna | flow.antenna_violations | <= 0 |  | 0 |  |  |  |  |
| flow_electrical | flow.electrical_violations | <= 0 |  | 0 |  |  |  |  |
| flow_wires_timed | flow.spef_unannotated_drivers | <= 0 |  | 0 |  |  |  |  |
| zero_input_code | adc_dc.code_zero | 598 to 602 |  | 600 | 600 | 600 | 600 |  |
| dc_code_error_mismatch | adc_dc.code_error_lsb | <= 2 | LSB | 5.684e-14 to 0.6 (5 values) | 5.684e-14 to 0.4 (5 values) |  |  |  |
| zero_input_code_mismatch | adc_dc.code_zero | 596 to 604 |  | 599 to 601 (5 values) | 599 to 601 (5 values) |  |  |  |
| full_scale_low | adc_range.code_n11 | >= 10 |  | 33 | 36 | 36 | 30 |  |
| full_scale_high | adc_range.code_p11 | <= 1190 |  | 1167 | 1164 | 1164 | 1170 |  |
| over_range_high | adc_range.code_p12 | >= 1200 |  | 1200 | 1200 | 1200 | 1200 |  |
| over_range_low | adc_range.code_n12 | <= 0 |  | 0 | 0 | 0 | 0 |  |
| power_down_no_done | adc_mode.done_in_cut | <= 0 |  | 0 | 0 | 0 | 0 |  |
| power_up_code | adc_mode.next_code_diff | <= 1 | LSB | 0 | 0 | 0 | 0 |  |
| powerup_first_code | adc_powerup.first_code_diff | <= 1 | LSB | 0 | 0 | 0 | 0 |  |
| order_switch_then_isolation | sample_order.order_switch_ns | >= 1 | ns | 16.4 | 18.18 | 20.22 | 15.52 |  |
| order_short_then_isolation | sample_order.order_short_ns | >= 1 | ns | 16.8 | 18.67 | 20.66 | 15.81 |  |
| top_plate_switch_off | top_plate.gate_max_v | <= 0.1 | V | 6.286e-07 | 8.427e-09 | 1.781e-05 | 0.000375 |  |
| top_plate_parasitic | top_plate.cp_max_ff | <= 650 | fF | 517.5 | 470.9 | 633 | 549.5 |  |
| top_plate_charge | sample_qv.qv_departure_lsb | <= 0.3 | LSB | 0.05628 | 0.1057 | 0.09737 | 0.1668 |  |
| dac_reference_current | dac_charge.i_ref_ua | <= 6 | uA | 5.369 |  |  |  |  |
| dac_predriver_current | dac_charge.i_vdd_ua | <= 5 | uA | 0.0452 |  |  |  |  |
| dac_charge_search | dac_charge.resid_max_mv | <= 1.9 | mV | 1.218 |  |  |  |  |
| dac_level_one | dac_levels.lvl1_err_max_mv | <= 1 | mV | 0 | 0 | 0 | 0.001 |  |
| dac_level_zero | dac_levels.lvl0_max_mv | <= 1 | mV | 0.0002315 | 0.0001181 | 8.862e-05 | 5.684e-05 |  |
| dac_top_step_sign | dac_levels.top_step_sign | >= 1 |  | 1 | 1 | 1 | 1 |  |
| dac_settle_450 | dac_settle.settle_k0_frac | <= 0.05 |  | 0 | 1.867e-05 | 2.277e-06 | 0 |  |
| dac_settle_last_four | dac_settle.settle_late_lsb | <= 0.01 | LSB | 0 | 0 | 0 | 0 |  |
| dac_c450_units | dac_cap.c450_units | 449.5 to 450.5 | units | 450 | 450 | 450 | 450 |  |
| dac_c450_mismatch | dac_cap.c450_ff | 7e-05 to 0.00014 |  | 0.0001038 to 0.0001038 (1 values) |  |  |  |  |
| comp_preamp_offset | comp_parts.preamp_offset_mv | <= 1.05 | mV | 0.9698 to 0.9698 (1 values) |  |  |  |  |
| comp_latch_offset | comp_parts.latch_offset_mv | <= 5 | mV | 4.507 to 4.507 (1 values) |  |  |  |  |
| preamp_gain_089 | preamp_ac.gain_089 | >= 10 | V/V | 15 | 18.17 | 14.27 | 11.64 |  |
| preamp_gain_099 | preamp_ac.gain_099 | >= 10 | V/V | 15.18 | 18.38 | 14.15 | 11.78 |  |
| preamp_bw_089 | preamp_ac.bw_089_mhz | >= 30 | MHz | 38.94 | 36 | 30.41 | 44.37 |  |
| preamp_bw_099 | preamp_ac.bw_099_mhz | >= 30 | MHz | 39.26 | 36.22 | 30.44 | 44.47 |  |
| preamp_sign_1125 | preamp_ac.gain_1125 | >= 1 | V/V | 15.31 | 18.47 | 12.79 | 11.91 |  |
| preamp_noise | preamp_noise.vn_in_mv | <= 0.35 | mV | 0.1542 | 0.1289 | 0.1805 | 0.2096 |  |
| preamp_load_noise | preamp_noise.rload_frac_pct | >= 1 | % | 3.256 | 2.366 | 3.11 | 4.171 |  |
| preamp_current | preamp_iq.i_on_ua | <= 40 | uA | 29.07 | 28.61 | 29.34 | 29.96 |  |
| preamp_off_current | preamp_iq.i_off_ua | <= 1 | uA | 0.008675 | 0.006885 | 0.02513 | 0.3911 |  |
| preamp_ibias_held | preamp_iq.v_ibias_off | 0.2 to 1.2 | V | 0.6287 | 0.686 | 0.5893 | 0.5578 |  |
| preamp_tail_headroom | preamp_headroom.headroom_min_mv | >= 50 | mV | 103 | 72.73 | 107.9 | 137.6 |  |
| preamp_iso_delay | preamp_iso.t_iso_on_ns | >= 5 | ns | 17.05 | 19.03 | 21.08 | 16.07 |  |
| preamp_iso_after_short | preamp_iso.gap_fall_ns | >= 0 | ns | 16.85 | 18.74 | 20.82 | 15.92 |  |
| preamp_iso_bbm | preamp_iso.gap_rise_ns | >= 0 | ns | 29.23 | 35.83 | 33.56 | 26.5 |  |
| preamp_iso_settle | preamp_iso.settle_err_pct | <= 1 | % | 0.001964 | 0.04569 | 0.07812 | 0.003302 |  |
| latch_decision_time | latch_decide.t_latch_ns | <= 3 | ns | 0.8035 | 1.515 | 1.789 | 0.6101 |  |
| sw_turn_off | sw_off.t_off_ns | <= 4 | ns | 0.6141 | 0.7876 | 0.7466 | 0.4767 |  |
| sw_vgs_max | sw_stress.vgs_max_v | <= 1.95 | V | 1.848 | 1.773 | 1.75 | 1.931 |  |
| sw_vgd_max | sw_stress.vgd_max_v | <= 1.95 | V | 1.842 | 1.772 | 1.736 | 1.931 |  |
| sw_vds_max | sw_stress.vds_max_v | <= 1.95 | V | 1.842 | 1.813 | 1.737 | 1.931 |  |
| sw_vgb_nochan | sw_stress.vgb_nochan_max_v | <= 1.95 | V | 1.842 | 1.773 | 1.737 | 1.931 |  |
| sw_well_forward | sw_stress.well_fwd_max_v | <= 0.3 | V | 0.1845 | 0.1823 | 0.1507 | 0.1906 |  |
| sw_settle | sw_stress.settle_err_lsb | <= 0.1 | LSB | 0.0015 | 0.001 | 0.0035 | 0.0245 |  |
| sw_hold_off | sw_stress.hold_step_lsb | <= 0.1 | LSB | 0 | 0 | 0.0002 | 0.0005 |  |
| sw_hold_off_mismatch | sw_hold.gate_hold_max_v | <= 0.1 | V | 0.002355 to 0.003063 (20 values) | 0.002996 to 0.004085 (20 values) | 0.007391 to 0.009996 (20 values) | 0.002096 to 0.00255 (20 values) |  |
| sw_ron | sw_ron.ron_max_ohm | <= 300 | ohm | 95.58 | 92.07 | 133.9 | 135.9 |  |
| sw_droop | sw_droop.droop_lsb | <= 0.1 | LSB | 0.001 | 0.0008 | 0.0045 | 0.003 |  |
| model_redundancy_code_diff | model_redundancy.code_diff_max_lsb | <= 1 | LSB | 1 |  |  |  |  |
| model_redundancy_flips | model_redundancy.flipped_decisions | >= 1 |  | 255 |  |  |  |  |

## The drawn core

![The drawn comparator core](docs/layout.png)

naksar_preamp (left, 3725 um2) and naksar_latch (right, 319 um2), signoff's
naksar_preamp.area_um2 and naksar_latch.area_um2 from the run above; extracted wiring 208 fF and
58 fF (wiring_fF). The picture is made by `make plots` (docs/plots.py) from the GDS that `make
layout` draws. The preamp, from the left: the delay resistor; the logic and switches as a PMOS row
over an NMOS row with a routing channel, the tail mirror beneath; the input pair as a
cross-coupled quad of two-finger units with a dummy at each end of its rows, the neutralization
capacitors under it; the loads as eight strip pairs interleaved between dummies, each pair in its
own guard ring. The latch: an NMOS and a PMOS row mirror-symmetric about one axis, the clock gate
on the axis. Substrate and well taps lie inside each cell; ports are labelled on metal.

## Known limits

- The sampling switch's main devices sit in a p-well that follows the boot capacitor's bottom plate
  (the input while tracking, vss in hold), so that no gate sees more than 1.95 V to its bulk without
  a channel. Through the bench's 1 kohm a side the well stays within 0.19 V of forward bias
  (sw_well_forward: at turn-off, where the falling gate pulls the input down through the 1 kohm;
  0.14 V at the start of tracking); through a stiffer source it goes further at the start of
  tracking, 0.38 V through 100 ohm and 0.55 V through 10 ohm at ff_hot (scratch copies of sw_stress,
  not benches of the project, re-run on the switch as it now is), where the parasitic bipolar into
  the deep n-well, which the simulation does not model, would conduct. Drive each input through
  about 1 kohm. The well's junction is simulated as a 50 fF capacitor without its leakage (the kit's
  diode model stalls the transient; docs/failures.md).
- The sampling switch's turn-off is a race inside the cell: CK's kick on px has to flip the gate
  latch before MQA, which joins px to q until q has risen, shares the kick with q's load. MQC
  now lifts q from sx, two stages before the kick; the switch as first drawn (MQC from sb) stayed
  on in hold in 2 of 20 mismatch draws at tt and ff_hot at vin 0.3-0.35 V (sw_hold_off_mismatch,
  10 ps step), and at a coarse step ngspice can resolve the race wrongly in either form: benches
  whose step is coarse (sample_qv in the model's copy, adc_power at 2 ns) put a time point every
  50 ps through each turn-off (docs/failures.md). The margin is still not wide.
- The top-plate wiring of the undrawn switch and DAC is an estimate, 331 fF a side
  (spice/naksar_core.spice).
- The logic's share of the supply current (adc_power's i_logic_ua) is a lower bound: the kit's
  cell netlists give their transistors no drain and source areas, and the synthesized netlist
  has no wiring, so junction and wire capacitance are not charged.
- The logic block's LVS is not run: the OpenROAD flow's `make lvs` on sky130hd stops as soon as
  KLayout reads the platform's cell CDL, whose sky130_fd_sc_hd__conb_1 holds two resistors valued
  `short` ("Can't find a value for a R, C or L device"). The routed block is checked by the
  detailed router's DRC, the platform's KLayout DRC deck and the antenna check (bench flow).
- The logic is timed from -40 to 100 C and at 1.60 V (slow) and 1.95 V (fast): the kit's
  Liberty has no view above 100 C and none at 1.7 V.
- The comparator's output goes straight to several flip-flops; a decision that changed it at the
  clock's rising edge could be taken differently by each. Decision times are a few nanoseconds
  against the 62.5 ns clock-low phase, and no model run met an unresolved decision, but no check
  covers the case.
- The model leaves out the DAC's settling, the comparator's offset change with common mode and
  the latch's own noise; its comparator noise is the preamp's `.noise` estimate.

## Use

Two commands:

- `make demo` converts the six DC inputs at tt on transistors and prints the codes and their
  errors from the endpoint line (`signoff sim signoff/naksar.toml adc_dc --corner tt`, about 6
  minutes).
- `make test` is the CI test: the RTL bench and the product test of the weight table, then
  `signoff run signoff/comparator.toml` (the drawn core: DRC, LVS, extraction, decision time) and
  `signoff run signoff/naksar.toml` (every row); it fails when either fails, and its last line is
  naksar.toml's verdict (4681 s, about 78 minutes, on 8 cores, in the CI run of 4612349, the
  last whole run). `.ci/run` runs it on a clean clone with an empty HOME and ends with both
  verdicts, naksar.toml's last.

`make test-logic` runs the RTL bench, the same bench on the gate netlist and the weight-table test
alone; `make` netlists the xschem leaf cells into `build/spice/`, draws the comparator core into
`build/gds/` (`make layout`), compiles the logic for d_cosim, synthesizes it (`make synth`) and
writes its gates as SPICE (`make gates-spice`); `make flow` places and routes the logic by hand
(about 7 minutes); `make model` compiles the model; `make plots` makes the datasheet's pictures
from the build and a signoff run's folder (`RUNS=...`).

## Tools it needs

- `signoff`, the sign-off command of this workplace: it judges every row of the specification
  and the project's own rows. Its last line is the verdict, and only SIGNOFF PASS is signed off;
  SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with XSPICE and d_cosim (its Icarus shim, ivlng), Icarus Verilog 13, Yosys with
  read_slang, xschem, Magic, Netgen and KLayout (its Python module in `$PYTHON_EXE` for the
  plots), OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (platform sky130hd), GNU make and
  Python 3, with the sky130A kit under `$PDK_ROOT` (its sky130_fd_sc_hd cells for the logic).
- `make plots` alone fetches one package, matplotlib from PyPI, into a venv under `build/`.

## Tree

`xschem/` leaf cells and symbols; `spice/` the levels above (naksar_top with its logic in d_cosim,
naksar_top_gates with its logic as the kit's cells on transistors, and the generator of the gate
netlist's SPICE); `benches/` one deck a bench (and the post scripts, the model's bench script);
`rtl/` the logic and its bench; `model/` the real-number model and its harness; `layout/` the one
script of the drawn core; `flow/` the logic's synthesis (Yosys) and its OpenROAD set-up; `tests/`
the weight-table test, `tests/faults/` the planted-bug patches; `signoff/` the two configurations
(naksar.toml, comparator.toml), the locked limits and `pending`; `docs/` the datasheet, its plots
and their script, the review table (`review.md`), the design failures (`failures.md`); `.ci/run`.
