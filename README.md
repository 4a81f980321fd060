# naksar

naksar is a 10-bit differential successive-approximation ADC, product IP for housekeeping on a
SKY130 power-management chip: rail voltages and current-sense outputs, where offset and matching
matter more than speed. It converts at 500 kS/s from an 8 MHz clock, from one 1.7 to 1.9 V
supply, at -40 to 125 C, a differential input of +-1.1 V at 0.9 V common mode against a 1.2 V
reference, from a source of 0 to 2 kohm on each input. Fourteen decisions on sub-binary capacitor
weights (1, 2, 3, 4, 7, 10, 17, 27, 43, 69, 110, 176, 281 and 450 units of one cap_mim_m3_1, radix
about 1.6, 1200 in all) give the code as the sum of the kept weights, 0 to 1200, about 2 mV a
unit; the redundancy of the weights absorbs wrong early decisions. The DAC switches one side
only, from a balanced start. The datasheet is `docs/datasheet.md`.

## Block diagram

```
            clk 8 MHz   en   start                                code[10:0]  done
                |        |     |                                        ^       ^
         +------v--------v-----v----------------------------------------+-------+--+
         | naksar_logic: sar_ctrl (one flip-flop captures cmp), weight_acc, table  |
         +--+-----------------+---------------------------+--------------------^---+
            | sample          | bp[13:0], bn[13:0]         | len, clk          | cmp
         +--v-----+      +----v----------+                 |                   |
 vinp -->| boot_p |----->| cdac (P side) |--top_p--+       |                   |
         +--------+      +---------------+         |  +----v-------------------+-----+
         +--------+      +---------------+         +->| naksar_comparator            |
 vinn -->| boot_n |----->| cdac (N side) |--top_n---->| preamp (R load) -> latch, SR |
         +--------+      +---------------+            +----^-------------------------+
   naksar_sampler, drawn   naksar_cdac x 2, drawn          ibias         drawn
   all four assembled and routed as naksar_analog (drawn)
 (source 0 to 2 kohm on each input; the code settles within 0.1 LSB at every
  corner through 1 kohm: Known limits)
```

| block | drawn | file | what it is |
|---|---|---|---|
| naksar_bootstrap | yes, 3107 um2 | xschem/, layout/naksar_bootstrap.tcl | bootstrapped NMOS sampling switch (top-plate sampling), its gate driven by a latch floating on the boot capacitor; its main devices in an isolated p-well that follows the boot capacitor's bottom plate |
| naksar_sampler | yes, 6281 um2 | spice/, layout/naksar_sampler.tcl | the converter's two switches as one pair: naksar_bootstrap placed twice, the N side mirrored, sample, vdd and vss joined across the axis (xsw in naksar_core) |
| naksar_cdac | yes, 30636 um2 | xschem/, layout/naksar_cdac.tcl, layout/naksar_cdac_drv.tcl | one DAC side: 14 weights of 1200 cap_mim_m3_1 units in common centroid (point-symmetric about the array's centre, the 1 to 3 unit weights at the centre) in a ring of dummies; each bottom plate driven by a vdd pre-driver and a vref/vss inverter, the 14 drivers in a row under the array (naksar_cdac_drv) |
| naksar_preamp | yes, 3725 um2 | xschem/, layout/naksar_core.tcl | isolation switches and gate short (reconnect after a delay, once the sampling switch is off), resistor-loaded NMOS pair with cross-coupled neutralization capacitors |
| naksar_latch | yes, 319 um2 | xschem/, layout/naksar_core.tcl | StrongARM latch evaluating while clk is low and len high, buffered into a NAND SR latch |
| naksar_comparator | yes, 4982 um2 | spice/, layout/naksar_core.tcl | the preamp and the latch placed as used, with the route between them |
| naksar_analog | yes, 86544 um2 | spice/, layout/naksar_analog.tcl | the analog core assembled: the two DAC sides (the N side mirrored), the pair of switches between them, the comparator under it, the top-plate routes mirror images of each other |
| naksar_core, naksar_top | no | spice/ | naksar_analog with the logic lines' buffers, and the converter; naksar_top runs the logic through d_cosim, naksar_top_gates as the kit's cells on transistors |
| naksar_logic | placed and routed | rtl/, flow/ | the sequence, the code and the weight table (SystemVerilog), synthesized by Yosys on sky130_fd_sc_hd, placed and routed by the OpenROAD flow |

Every bench that holds a drawn cell simulates its extraction with the wiring's capacitance
(`signoff/naksar.toml`, its [[cell]] entries): every bench of the whole converter simulates the
assembled analog core's one flat extraction (every block, its wiring and the routes between them;
no wire load is estimated), the DAC's benches the drawn side's. A real-number SystemVerilog model
(model/naksar_model.sv), fed in each run with the figures of the blocks simulated in that run,
gives SNDR, DNL and INL over mismatch draws.

## Results

Every figure in this section is from the CI run of commit 40eb589 (`.ci/run` on a clean clone, empty
HOME, 8 cores, 1734 s), which ran `signoff run signoff/drawn.toml` (the drawn cells: DRC, LVS,
extraction, one row on each block alone) and `signoff run signoff/naksar.toml` (every row of the
specification and of the project) at the specification's corners: tt (1.8 V, 27 C), ss_cold (1.7 V,
-40 C, R and C high), ss_hot (1.7 V, 125 C, high), ff_hot (1.9 V, 125 C, low). The bench named is
the deck or command that printed the figure. The drawn configuration ended SIGNOFF PASS; the
whole one SIGNOFF OPEN, which is not a sign-off: every row is met but the two of `signoff/pending`,
dac_reference_current and sw_settle_source_max (Known limits). Every row with its values:
`docs/results.md` (generated from that run by `docs/results_table.py`). The commits after 40eb589
change documents (these figures, the plots and docs/results.md from that run, the texts of
signoff/pending, and what the settling, supply and en figures hold for).

The specification's rows:

| row | bench | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| dc_code_error, six DC inputs, endpoint fit (LSB) | adc_dc | <= 2 | 0.4 | 0.0 | 0.0 | 0.6 |
| comparator_offset, mean +- 3 sigma of 40 seeds (mV) | comp_offset | within +-6 (stretch +-4) | -2.27 to +2.07 | | | |
| decision_time, 1 mV beyond the trip point (ns) | comp_decide | <= 20 | 0.82 | 1.54 | 1.71 | 0.62 |
| supply_current at 500 kS/s, the logic's gates on transistors (uA) | adc_power | <= 160 | at least 55.9 (the logic's share a lower bound) | | | |
| model_sndr, worst of 20 draws (dB) | model_sndr | >= 58 (stretch 60) | 61.29 to 61.49 | 61.17 to 61.57 | 61.17 to 61.42 | 61.15 to 61.32 |
| model_dnl, worst of 20 draws (LSB) | model_dnl | <= 0.9 | 0.35 | | | |
| model_missing_codes, 20 draws | model_dnl | 0 | 0 | | | |
| model_vs_transistors, raw codes at 8 inputs (LSB) | model_match | <= 1 | 0 | | | |

(model_sndr: the range of the 20 draws at each corner; the row reads the worst.)

The main rows of the project (design reviews R, S, C and D: `docs/review.md`):

| row | bench | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| 0 V converts to (R1) | adc_dc | 598 to 602 | 600 | 600 | 600 | 600 |
| code error / 0 V with mismatch, 5 draws (C2) | adc_dc | <= 2 / 596 to 604 | 0.4 to 0.8 / 599 to 600 | 0.0 / 599 to 600 | | |
| -1.1 V / +1.1 V convert to (R5) | adc_range | >= 10 / <= 1190 | 44 / 1156 | 45 / 1155 | 45 / 1155 | 42 / 1158 |
| -1.2 V / +1.2 V convert to (over-range) | adc_range | 0 / 1200 | 0 / 1200 | 0 / 1200 | 0 / 1200 | 0 / 1200 |
| done in a conversion cut by en / next code after en rises, against before (LSB) (R6) | adc_mode | 0 / <= 1 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| first code after a supply ramp, en low through the ramp, against the second (LSB) (C1) | adc_powerup | <= 1 | 0 | 0 | 0 | 0 |
| comparator offset, mean +- 3 sigma of 40 seeds (mV) (C2) | comp_offset | within +-6 | -2.27 to +2.07 | -2.21 to +2.06 | -2.30 to +2.10 | -2.47 to +2.19 |
| top-plate charge Q(Vd), departure from a line (LSB) (R2) | sample_qv | <= 0.3 | 0.07 | 0.06 | 0.18 | 0.07 |
| top-plate capacitance outside the weights, largest over CM (fF) (C6, D2) | top_plate | <= 650 | 296 | 223 | 287 | 344 |
| DAC weights against nominal, worst of both sides: under 69 units (unit) / the five largest (%) | dac_cap | <= 0.5 / <= 0.5 | 0.026 / 0.024 | 0.022 / 0.020 | 0.022 / 0.020 | 0.032 / 0.029 |
| DAC reference current at 500 kS/s (uA) | dac_charge | <= 6 | 7.38 (pending) | | | |
| preamp bandwidth at CM 0.89 V (MHz) (D2) | preamp_ac | >= 30 | 42.7 | 41.6 | 34.0 | 48.5 |
| switch off before the preamp reconnects (ns) (S1) | sample_order | >= 1 | 15.8 | 17.2 | 19.4 | 15.1 |
| switch: p-well forward bias, ideal source / 1 kohm (V) (D3) | sw_stress | <= 0.3 | 0.097 / 0.136 | 0.100 / 0.124 | 0.056 / 0.096 | 0.101 / 0.145 |
| switch: one input's settled error at 250 ns after its 1.1 V step, through 1 kohm / 2 kohm, the largest source (LSB) (D3) | sw_stress | <= 0.1 | 0.001 / 0.062 | 0.001 / 0.25 | 0.003 / 0.32 | 0.017 / 0.048 |
| switch: largest Vgs, Vgd, Vds of any device, 1 kohm (V) (R4) | sw_stress | <= 1.95 | 1.840 | 1.749 | 1.741 | 1.930 |
| switch: gate in hold, 20 mismatch draws, vin 0.3-1.5 V (V) (D5) | sw_hold | <= 0.1 | 0.003 to 0.004 | 0.004 to 0.005 | 0.011 to 0.014 | 0.003 |
| switch: one input's held charge for a 1.1 V move of its source in hold (LSB) | sw_stress | <= 0.1 | 0.074 | 0.062 | 0.062 | 0.089 |
| switch: on-resistance (ohm) | sw_ron | <= 300 | 89 | 87 | 133 | 130 |
| switch: turn-off time (ns) (C5) | sw_off | <= 4 | 1.26 | 1.77 | 1.63 | 0.95 |
| logic: RTL bench / gate netlist failures; flip-flops reading cmp (D4) | logic, logic_gates | 0 / 0; 1 | 0 / 0; 1 | | | |
| logic routed: worst setup / hold slack, slow and fast Liberty (ns) | flow | >= 0 | 7.08 / 0.107 | | | |

(sw_vgs_max: Vgs; the Vgd and Vds rows are in docs/results.md. At ff_hot vdd is 1.9 V, so a device
across the supply sees 1.9 V against the 1.95 V rating: that margin is set by the supply and the
rating, not by the design. The switch's settling and hold rows are one input's; a full-scale
differential step or move errs by twice as much, which the code sees (Known limits). The 2 kohm
settling is pending at ss_cold and ss_hot: Known limits.)

On the drawn cells alone (`signoff run signoff/drawn.toml`, the same run): decision time of a 1 mV
overdrive 0.82 / 1.54 / 1.71 / 0.62 ns, the switch's gate in hold 0.004 / 0.005 / 0.012 / 0.003 V
and the DAC side's worst weight 0.052 / 0.044 / 0.044 / 0.063 of its tolerance (dac_weights; tt,
ss_cold, ss_hot, ff_hot); DRC (KLayout and Magic), LVS and extraction pass for naksar_preamp,
naksar_latch, naksar_comparator, naksar_bootstrap, naksar_sampler, naksar_cdac and naksar_analog.

The supply current at tt is at least 55.9 uA (adc_power): a lower bound, because the logic's share
in it, 11.5 uA, is one (Known limits); the DAC's reference 7.7 uA, the rest the analog core and the
bench's 10 uA bias (the datasheet's table). The model: SFDR at least 74.8 dB and ENOB at least
9.87 bits in every draw.

Tightest margins (docs/results.md lists every row under 10%), each the least distance of any
value from the limit as a share of it (the two pending rows apart):

| row | limit | worst | margin | what sets it |
|---|---|---|---|---|
| sw_vgs_max, sw_vgd_max, sw_vds_max, sw_vgb_nochan (and at an ideal source) | <= 1.95 V | 1.930 V (ff_hot) | 1.0% | the supply and the rating: vdd is 1.9 V at ff_hot, so a device across the supply sees 1.9 V; the switch's peaks sit 30 mV over it |
| full_scale_high, +1.1 V converts to | <= 1190 | 1158 (ff_hot) | 2.7% | the gain, 505 to 507 codes/V: over_range_high (+1.2 V converts to 1200) needs at least 500 codes/V, and this row's limit allows at most 536, so no gain gives both rows 5%; 32 codes, 63 mV of input, before the limit |
| model_sndr, worst of 20 draws | >= 58 dB | 61.15 dB (ff_hot) | 5.4% | the quantization of a sine of 497 codes peak (61.7 dB alone), the comparator's noise estimate (0.18 mV at ff_hot) and the drawn weights (docs/failures.md: the array's edges) |
| sw_droop | <= 0.1 LSB | 0.092 LSB (ff_hot) | 8.5% | the drawn switch's 1.65 fF from vin to vout (one input's figure; a full-scale differential move, twice: Known limits) |
| preamp_current | <= 40 uA | 34.87 uA (ff_hot) | 12.8% | the tail of 25 uA that keeps the preamp's bandwidth with the comparator's route |
| preamp_bw_089 | >= 30 MHz | 34.01 MHz (ss_hot) | 13.4% | the loads and the route to the latch |

## Known limits

- Source resistance: 0 to 2 kohm on each input. The sampling switch's p-well stays within 0.3 V
  of forward bias with an ideal source and through 1 kohm (sw_well_forward_stiff,
  sw_well_forward). Settling is the drawn array's: its top plate is 12.4 pF at tt and 13.7 pF at
  the MIM's high corner. The switch's settling rows are one input's error, |vout - source| at the
  end of the 250 ns of tracking after a 1.1 V step of that input (sw_stress); the code follows the
  difference of the two inputs, and a full-scale step moves both the other way each, so the code
  errs by the sum of both, twice the one-input figure. Through 1 kohm one input settles within
  0.017 LSB at every corner (sw_settle), the code within 0.034 LSB: 1 kohm is the source that
  settles the code within 0.1 LSB at every corner. Through 2 kohm one input settles within 0.062
  LSB at tt and 0.048 at ff_hot but not at ss_cold and ss_hot, 0.25 and 0.32 LSB
  (sw_settle_source_max, pending); the code's error is twice these, 0.12 (tt), 0.096 (ff_hot),
  0.50 (ss_cold) and 0.64 LSB (ss_hot), over 0.1 LSB at tt too. By the time-constant estimate in
  docs/failures.md, not a run, a switch of no resistance would still leave one input about
  0.19 LSB at ss_hot through 2 kohm. The
  p-well's junctions are simulated as the extraction's area capacitance, without their diodes
  (Magic extracts none; the kit's diode model stalls the transient), so the parasitic bipolar into
  the deep n-well is not simulated: the rows keep the well far from forward bias instead.
- The DAC's reference current is over the plan's budget of 6 uA: 7.38 uA at tt (dac_charge,
  pending), the drawn array's bottom-plate wiring charged from vref each conversion (the weights
  alone with their fringe draw 5.86 uA; docs/failures.md, three attempts). The converter's supply
  current stays far under the specification's 160 uA.
- The drawn switch couples vin to vout by 1.65 fF: a source that moves by 1.1 V while the switch
  holds moves that input's held sample by 0.06 to 0.09 LSB (sw_hold_off, sw_droop; limit 0.1 LSB,
  one input's). A full-scale move of the differential source in hold moves both inputs, so the
  held differential sample moves by the sum of both, up to 0.18 LSB (twice ff_hot's 0.089 and
  0.092).
- The logic's share of the supply current (adc_power's i_logic_ua) is a lower bound: the kit's
  cell netlists give their transistors no drain and source areas, and the synthesized netlist
  has no wiring, so junction and wire capacitance are not charged.
- The logic block's LVS is not run: the OpenROAD flow's `make lvs` on sky130hd stops as soon as
  KLayout reads the platform's cell CDL, whose sky130_fd_sc_hd__conb_1 holds two resistors valued
  `short` ("Can't find a value for a R, C or L device"). The routed block is checked by the
  detailed router's DRC, the platform's KLayout DRC deck and the antenna check (bench flow).
- The logic is timed from -40 to 100 C and at 1.60 V (slow) and 1.95 V (fast): the kit's
  Liberty has no view above 100 C and none at 1.7 V.
- The model leaves out the DAC's settling, the comparator's offset change with common mode and
  the latch's own noise; its comparator noise is the preamp's `.noise` estimate. SNDR, DNL and
  INL are the model's; on transistors the converter is checked at DC inputs, over-range, mode
  changes and power-up.
- The converter draws the same current between conversions as while converting (no sleep mode).
  en low turns every analog block off, but the logic's clock buffer and flip-flops still switch
  while clk runs and draw current; stop clk to remove it.
- The logic has no power-on reset: en low is its only reset. Hold en low until vdd is up and clk
  runs (adc_powerup does so); with en high while the supply ramps, the first done's code is not
  valid (the logic starts in whatever state the ramp leaves), the later ones are.

## Use

- `make demo` converts -1.0, -0.6, -0.2, 0.2, 0.6, 1.0 V and 0 V once on transistors at tt, without
  mismatch draws (`signoff sim signoff/naksar.toml adc_dc --corner tt --samples 0`), says what it
  runs and reports each minute while it simulates, and prints the codes and their errors from the
  endpoint line (about 3 minutes on one core).
- `make test` is the CI test: the RTL bench, the gate-netlist bench and the weight-table test,
  then `signoff run signoff/drawn.toml` and `signoff run signoff/naksar.toml`; it fails when either
  fails, and its last line is naksar.toml's verdict (29 minutes on 8 cores in the run above, adc_power's
  18 minutes the longest bench).
  `.ci/run` runs it on a clean clone with an empty HOME, prints `signoff/pending` and a table of
  each bench's time, and ends with both verdicts, naksar.toml's last.

`make` netlists the xschem leaf cells into `build/spice/`, draws the drawn cells into `build/gds/`
(`make layout`), compiles the logic for d_cosim, synthesizes it (`make synth`) and writes its
gates as SPICE (`make gates-spice`); `make test-logic` runs the logic's benches alone; `make flow`
places and routes the logic (about 7 minutes); `make model` compiles the model; `make plots`
makes the datasheet's pictures from the build and a signoff run's folder (`RUNS=...`).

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

`xschem/` leaf cells and symbols; `spice/` the levels above (naksar_comparator, naksar_sampler,
naksar_analog, naksar_core, naksar_top with its logic in d_cosim, naksar_top_gates with its logic as the kit's
cells on transistors, and the generator of the gate netlist's SPICE); `benches/` one deck a bench
(and the post scripts, the model's bench script, the generator of dac_charge's bit lines); `rtl/` the logic and its bench; `model/` the
real-number model and its harness; `layout/` one script a drawn cell (naksar_core.tcl for the
comparator's cells, naksar_bootstrap.tcl, naksar_sampler.tcl for the pair of switches,
naksar_cdac_drv.tcl and naksar_cdac.tcl for a DAC side, naksar_analog.tcl for the assembled core)
and their common procedures (common.tcl); `flow/` the logic's synthesis (Yosys) and its OpenROAD set-up;
`tests/` the weight-table test, `tests/faults/` the planted-bug patches; `signoff/` the two
configurations (naksar.toml, drawn.toml), the locked limits and `pending`; `docs/` the datasheet,
its plots and their script, every row's values (`results.md`) and their script, the review table
(`review.md`), the design failures (`failures.md`); `.ci/run`.
