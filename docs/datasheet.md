# naksar: 10-bit differential SAR ADC, 500 kS/s, SKY130

## What it is, and for whom

naksar is a successive-approximation ADC macro for housekeeping on a SKY130 power-management chip:
it reads rail voltages and current-sense outputs, where offset and matching matter more than
speed. It converts a differential input of +-1.1 V around 0.9 V against a 1.2 V reference at
500 kS/s from an 8 MHz clock, on one 1.7 to 1.9 V supply, from -40 to 125 C. It has no trim: every
offset in this sheet is untrimmed. The code is the sum of the weights that the search keeps, 0 to
1200 (one unit, one LSB, is about 1.9 mV of differential input); it is a redundant code, and a
foreground calibration that maps it to binary from a converted ramp is later work.

The user is an analog designer placing the macro next to a reference and a bias: this sheet gives
the pins, one conversion's timing, the operating conditions, what was simulated at which corner,
what is an estimate and what is not measured.

## Pins

| pin | direction | what |
|---|---|---|
| vinp, vinn | analog in | differential input, +-1.1 V full scale (vinp - vinn), common mode 0.9 V; each pin sampled on its own capacitor array (top-plate sampling); a source of 0 to 2 kohm each (Operating conditions) |
| vref | analog in | 1.2 V reference for the DAC's bottom plates; it carries the DAC's switching charge |
| ibias | analog in | 10 uA bias current into the pin (the preamp's mirror diode holds it) |
| clk | digital in | 8 MHz clock, 50 % duty; the latch decides while clk is low |
| en | digital in | high: converter on; low: an asynchronous return to idle, every analog block off, the code kept; the logic still draws current while clk runs (stop clk to remove it); hold low until vdd is up and clk runs (Power-up) |
| start | digital in | high at a rising clk edge starts a conversion; held high, conversions follow back to back (500 kS/s); ignored while a conversion runs |
| code[10:0] | digital out | the code, 0 to 1200, code10 the MSB; new in the cycle of done, held until the next conversion ends |
| done | digital out | high for one clock cycle when a new code is out |
| vdd, vss | supply | 1.7 to 1.9 V; the logic runs on the same vdd |

**Power-up.** The logic has no power-on reset: en low is its only reset, and until en has been low
its sequence starts wherever the supply ramp left it (the code register, which has no reset, is
written at the end of each conversion). Hold en low while vdd comes up, until vdd is up and clk
runs, then raise it; the first conversion after that gives a valid code (adc_powerup ramps vdd over
2 us with en low and raises en after the ramp: row powerup_first_code). With en high while the
supply ramps (en tied to vdd, or raised with it), the first done's code is not valid; the codes
after it are (that done returns the sequence and the bottom plates to their start).

**en low.** Every analog block is off: the preamp's own branches draw under 1 uA (preamp_iq, row
preamp_off_current), the sampling switches are open and the latch is in precharge. The logic is not:
its clock buffer and flip-flops keep switching while clk runs, and draw current; stop clk to remove
it. The bias current into ibias keeps flowing through the preamp's mirror diode.

## One conversion

Sixteen clock cycles, 2 us at 8 MHz (rtl/sar_ctrl.sv):

```
clk      _|~|_|~|_|~|_|~|_|~|_ ... _|~|_|~|_|~|_|~|_
start    ~~~~ (sampled at a rising edge)
sample   __|~~~~~~~|_____________ ... ______________|~~~   tracking: 2 cycles (250 ns)
len      __________|~~~~~~~~~~~~~ ... ~~~~~~~~~~~|_____   14 decisions, one a cycle
latch             d0   d1   d2        d12  d13            each decided while clk is low
bp, bn   start lvl |k=0 |k=1 |    ...     |k=12|start lvl  cap k moves at the edge after dk
done     ______________________________ ... ____|~~~|___   one cycle, with the new code
code     ======== old code ============ ... ====|= new code ======
```

- Cycles 1-2, `sample` high: both bootstrapped switches track the input onto the arrays' top
  plates; every bottom plate sits at its start level (the up set {450, 110, 27, 10, 3} at 0 V, the
  down set at vref), so the array starts balanced and 0 V converts to mid-scale, 600. The preamp's
  inputs are isolated from the top plates and shorted together while sampling; they reconnect
  about 16 to 21 ns after the switches open (sample_order).
- Cycles 3-16, `len` high: decision k is made in the clock-low half of its cycle and taken at the
  next rising edge; cap k then moves on one side only: an up-set cap rises (0 -> vref) on the N
  side when the input was above, on the P side when below; a down-set cap falls (vref -> 0) on the
  P side when above, on the N side when below. The weight-1 cap is decided and never moves.
- Then `done` is high for one cycle with the new code, the bottom plates return to their start
  levels, and a new conversion begins at once if `start` is high.
- `en` low at any time returns the logic to idle at once (no done, the code kept); its rise is
  taken through two flip-flops, so the logic leaves reset on clock edges only. Over-range inputs
  give 0 or 1200 and never wrap (adc_range, +-1.2 V).

## Operating conditions

| | min | typ | max |
|---|---|---|---|
| vdd (V) | 1.7 | 1.8 | 1.9 |
| temperature (C) | -40 | 27 | 125 |
| vref (V) | | 1.2 | |
| ibias (uA) | | 10 | |
| clk (MHz) | | 8 | |
| input, differential (V) | -1.1 | | +1.1 |
| input common mode (V) | | 0.9 | |
| source resistance, each input (kohm) | 0 | 1 | 2 |

The four corners simulated: tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, resistors and
capacitors high), ss_hot (ss, 1.7 V, 125 C, high), ff_hot (ff, 1.9 V, 125 C, low).

The source: anything from an ideal buffer to 2 kohm on each input; the code settles within 0.1 LSB
at every corner through 1 kohm. With an ideal source and through 1 kohm the sampling switch's
isolated p-well stays within 0.10 V and 0.15 V of forward bias (rows sw_well_forward_stiff and
sw_well_forward, limit 0.3 V: its parasitic bipolar into the deep n-well stays off), and no device
of the switch sees more than 1.93 V (1.95 V rating; vdd itself is 1.9 V at ff_hot). The input tracks
onto the drawn array's top plate, 12.4 pF at tt and 13.7 pF at the MIM's high corner, for the 250 ns
of sampling. The switch's settling and hold figures are one input's, for a 1.1 V step or move of
that input: settling is |vout - source| at the end of tracking after the step (sw_stress). The code
follows the difference of the two inputs, and a full-scale step (-1.1 V to +1.1 V) moves each input
1.1 V, the other way each, so the code errs by the sum of both errors, twice the one-input figure.
Through 1 kohm one input settles within 0.017 LSB at every corner (sw_settle), the code within 0.034
LSB. Through 2 kohm one input settles within 0.062 LSB at tt and 0.048 at ff_hot, but not at ss_cold
and ss_hot, 0.25 and 0.32 LSB (sw_settle_source_max, limit 0.1 LSB, pending); the code's error is
twice these, 0.12 (tt), 0.096 (ff_hot), 0.50 (ss_cold) and 0.64 LSB (ss_hot), over 0.1 LSB at tt
too. In hold, the drawn switch couples vin to vout by 1.65 fF: a 1.1 V move of one input's source
moves that input's held sample by at most 0.089 LSB (sw_hold_off) and 0.092 LSB over 1.75 us of hold
(sw_droop, both at ff_hot); a full-scale move of the differential source moves the held differential
sample by twice as much, up to 0.18 LSB.
The benches of the whole converter drive each input through 1 kohm.

## Results

Every figure below is from the CI run of commit 40eb589 (`.ci/run` on a clean clone, 8 cores, whose
`make test` ran `signoff run signoff/drawn.toml` and `signoff run signoff/naksar.toml` at the four
corners; the first SIGNOFF PASS, the second SIGNOFF OPEN with every row met but the two on the
pending list: the DAC's reference current and the 2 kohm source's settling at ss_cold and ss_hot,
both under Operating conditions and The drawn core); each row names the bench that printed it (a
deck or command in `benches/`, `flow/`). The whole analog core is drawn and simulated as
extracted, with its wiring's capacitance. Every row of the project with its values is in
`docs/results.md`.

| row (specification) | bench | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| code error, 6 DC inputs, endpoint fit (LSB) | adc_dc | <= 2 | 0.4 | 0.0 | 0.0 | 0.6 |
| comparator offset, mean +- 3 sigma of 40 seeds (mV) | comp_offset | within +-6 (stretch +-4) | -2.27 to +2.07 | | | |
| decision time, 1 mV overdrive (ns) | comp_decide | <= 20 | 0.82 | 1.54 | 1.71 | 0.62 |
| supply current at 500 kS/s, logic on transistors (uA) | adc_power | <= 160 | at least 55.9 (the logic's share a lower bound: Supply current) | | | |
| model SNDR, -1 dBFS at 249.88 kHz, 20 draws (dB) | model_sndr | >= 58 (stretch 60) | 61.29 to 61.49 | 61.17 to 61.57 | 61.17 to 61.42 | 61.15 to 61.32 |
| model DNL, worst of 20 draws (LSB) | model_dnl | <= 0.9 | 0.35 | | | |
| model missing codes, 20 draws | model_dnl | 0 | 0 | | | |
| model against transistors, 8 DC inputs, raw codes (LSB) | model_match | <= 1 | 0 | | | |

Codes of the six DC inputs (adc_dc; -1.0, -0.6, -0.2, 0.2, 0.6, 1.0 V), that run:

| corner | codes | gain (codes/V, as adc_dc prints it) |
|---|---|---|
| tt | 94, 296, 499, 701, 904, 1106 | 506 |
| ss_cold | 95, 297, 499, 701, 903, 1105 | 505 |
| ss_hot | 95, 297, 499, 701, 903, 1105 | 505 |
| ff_hot | 93, 296, 499, 702, 904, 1107 | 507 |

The gain follows the top plate's capacitance outside the weights (the sampled charge spreads over
it too): 296 fF at tt on the drawn core (top_plate) against 489 fF when the core held a wiring
estimate (the CI run of e89f390), so the gain fell from 515 to 506 codes/V, still inside the window that full_scale_high
(at most 536) and over_range_high (at least 500) leave.

Also from that run: SFDR of the model's sine at least 74.8 dB and ENOB at least 9.87 bits in
every draw (model_sndr); INL at most 0.26 LSB (model_dnl); 0 V converts to 600 at every
corner (adc_dc); the model, with the block settings of model_sndr and model_dnl, and the
transistor converter give the same raw codes at -1.1, -1.0, -0.6, -0.2, 0.2, 0.6, 1.0 and 1.1 V
(43, 94, 296, 499, 701, 904, 1106 and 1157; gain 506.245 codes/V both; model_match); with
decision 3 flipped whenever its overdrive is below 10 mV, the codes of the sine differ by at most
1 LSB (model_redundancy). The comparator's noise that the model takes is the preamp's
`.noise` estimate, 0.14 / 0.12 / 0.16 / 0.18 mV rms (tt, ss_cold, ss_hot, ff_hot), an estimate.
The model takes each weight and the top plate's parasitic from the drawn array's extraction in
the same run (dac_cap and top_plate on naksar_cdac and naksar_analog).

![Model: transfer, DNL and INL](model_dnl.png)

*model_dnl, tt, 20 draws, of that run (docs/plots.py dnl).*

![Model: spectrum of the sine](model_fft.png)

*model_sndr, tt, draw 1, of that run (docs/plots.py fft).*

![Decision time against overdrive](decision_time.png)

*comp_decide as the model benches run it (the extracted core), draw 1 at each corner, of
model_sndr in that run (docs/plots.py decision).*

![Offset of 40 seeds](offset_hist.png)

*comp_offset, tt, 40 seeds, of that run (docs/plots.py offset).*

## Why sub-binary, redundant weights

A binary search with binary weights trusts every decision: a decision made wrongly, because the
comparator had little time or the DAC had not settled, is never undone, and a weight that is off
opens a gap in the transfer that no code covers. naksar's fourteen weights, 450, 281, 176, 110,
69, 43, 27, 17, 10, 7, 4, 3, 2 and 1 units (radix about 1.6, 1200 in all), each no larger than one
unit plus the sum of all later weights, give up some of that trust's efficiency for redundancy:
fourteen decisions for 10 bits. This is a redundant positional number system with a natural basis
alpha between 1 and 2, as set out in M. R. Obertiukh, "Method and hardware for highly linear
redundant digital-to-analog conversion based on generators of identical currents" (PhD
dissertation, Vinnytsia National Technical University, 2021), section 2.3: there the condition
that a weight not exceed the sum of the lower ones, the relative redundancy of each digit, the
transfer without gaps that redundancy keeps when weights err (its Fig. 2.9, alpha = 1.6 against
2), and the shorter settling that each step then needs.

In this converter a decision k that goes the wrong way is absorbed by the decisions after it as
long as the comparator's input was within the correction range of that decision, r_k = (S_k -
w_k + 1) / 2 code units, S_k being the sum of the weights after k (the converter's DAC moves by
w_k/2 code units either way at decision k). The table (docs/plots.py redundancy: the formula, and
an ideal search over the whole input range with decision k forced wrong, which keeps the code
within 1 unit up to r_k + 1):

| k | weight | set | later sum S_k | r_k = (S_k - w_k + 1)/2 (codes) | r_k at tt (mV) | forced wrong: code off by > 1 from a residue of (codes) |
|---|---|---|---|---|---|---|
| 0 | 450 | up | 750 | 150.5 | 297.4 | 151.50 |
| 1 | 281 | down | 469 | 94.5 | 186.8 | 95.50 |
| 2 | 176 | down | 293 | 59 | 116.6 | 60.00 |
| 3 | 110 | up | 183 | 37 | 73.1 | 38.00 |
| 4 | 69 | down | 114 | 23 | 45.5 | 24.00 |
| 5 | 43 | down | 71 | 14.5 | 28.7 | 15.50 |
| 6 | 27 | up | 44 | 9 | 17.8 | 10.00 |
| 7 | 17 | down | 27 | 5.5 | 10.9 | 6.50 |
| 8 | 10 | up | 17 | 4 | 7.9 | 5.00 |
| 9 | 7 | down | 10 | 2 | 4.0 | 3.00 |
| 10 | 4 | down | 6 | 1.5 | 3.0 | 2.50 |
| 11 | 3 | up | 3 | 0.5 | 1.0 | 1.50 |
| 12 | 2 | down | 1 | 0 | 0.0 | 1.00 |
| 13 | 1 | down | 0 | 0 | 0.0 | never |
(mV at tt: one code unit is 1/506 V, adc_dc's gain at tt in the CI run of 40eb589)

So the first decisions, made when the residue is largest, may err by tens to hundreds of
millivolts, and only the last few must be right to the unit: an early decision taken wrongly,
because the latch had a small overdrive and little time, or because noise or a settling error
moved the residue, costs nothing as long as it lies within that decision's range.
The model shows it on the circuit's own figures: model_redundancy (tt, that run) flips decision 3
whenever its overdrive is below 10 mV, far inside its range of 37 codes, and the codes of the
-1 dBFS sine move by at most 1 LSB (with the noise off in both copies, not at all).

## Supply current

At 500 kS/s, tt (adc_power on naksar_top_gates and preamp_iq, in the CI run named above):

| part | uA | how it is read |
|---|---|---|
| logic (303 cells and a clock buffer, on transistors) | 11.5 | adc_power's i_logic_ua: the gates' own 0 V source; a lower bound, without junction and wire capacitance |
| preamp, its own branches on vdd | 24.0 | preamp_iq's i_own_on_ua (the preamp alone, en high) |
| bias into ibias | 10.0 | the bench's bias source |
| DAC reference (vref) | 7.7 | adc_power's i_vref_ua (the drawn array's bottom-plate wiring: The drawn core) |
| latch, sampling switches and DAC pre-drivers | 2.7 | the rest of the analog core's vdd (adc_power's i_core_ua, 26.7, less the preamp's 24.0) |
| total | at least 55.9 | adc_power's i_supply_ua (limit 160); a lower bound, because the logic's row is one |

## The drawn core

![The analog core as assembled](layout.png)

*The analog core, naksar_analog, from build/gds/naksar_analog.gds (docs/plots.py layout): the P side's
DAC at the left, the N side's mirrored at the right, the pair of sampling switches between them at
the top, the comparator under it.*

The whole analog core is drawn (Magic scripts with the kit's device generators, `make layout`), each
cell passing the kit's DRC (KLayout and Magic) and LVS, and simulated in every bench that holds it as
extracted, with its wiring's capacitance (signoff/drawn.toml and signoff/naksar.toml, the run named
in Results): every bench of the whole converter simulates naksar_analog's one flat extraction.

| cell | area (um2) | extracted wiring (fF) | script |
|---|---|---|---|
| naksar_analog: the two DAC sides, the pair of switches, the comparator and the routes between them | 86544 | 6743 | layout/naksar_analog.tcl |
| naksar_cdac, one DAC side: 1200 MIM units and 144 dummies, the channel, the driver row | 30636 | 2947 | layout/naksar_cdac.tcl |
| naksar_cdac_drv, its 14 drivers (in naksar_cdac) | 1778 | | layout/naksar_cdac_drv.tcl |
| naksar_comparator: naksar_preamp and naksar_latch placed as used, the route between them | 4982 | 274 | layout/naksar_core.tcl |
| naksar_preamp | 3725 | 214 | layout/naksar_core.tcl |
| naksar_latch | 319 | 58 | layout/naksar_core.tcl |
| naksar_sampler: naksar_bootstrap placed twice, the N side mirrored | 6281 | 393 | layout/naksar_sampler.tcl |
| naksar_bootstrap, one switch | 3107 | 190 | layout/naksar_bootstrap.tcl |

**The DAC side.** The unit is the kit's generated cap_mim_m3_1 of 2 x 2 um, placed 1344 times on a
pitch of 5.5 um across and 3.6 um up (set by the MIM's rules: 1.34 um from any metal3 of another
plate, 0.84 um between MIMs): 30 columns by 40 rows of active units in a ring of dummy units whose
plates are both tied to vss. The weights are common centroid by point symmetry: the unit at
(c, r) and the one at (29 - c, 39 - r) belong to the same weight, so every weight's centroid is the
array's centre under any linear gradient; the 450 has 15 units in every column and the 281 9 or 10
in most, the 176 and the 110 columns spread across the half, the smaller weights near the centre,
and the 1, 2 and 3 units in a block of twelve at the centre with the odd unit of each odd weight.
Every weight of 4 units or more has its centroid within 0.22 column and 0.08 row of the centre
(the 7's; the 450, 176, 110, 10 and 4 exactly there); the 2 is at the centre, the 3 0.5 column and
0.17 row off it, the 1, one unit, 1.5 columns and 0.5 row (the legend of the map). A unit by the
dummy ring is not quite a unit inside (10.69 fF in the top row, under the top plate's metal5 bar,
9.93 in the bottom row, 10.01 in the column at the axis side, against 10.13 inside: scratch runs
of dac_cap at tt, docs/failures.md), so each weight holds a share of the edge places near its
size: the order of the segments in each column is chosen for it.

![The weight map of one DAC side](cdac_map.png)

*The weight map of naksar_cdac as its script drew it (build/gds/naksar_cdac.map; docs/plots.py
weightmap).*

The top plate is the MIMs' upper plates, one metal4 strap down each column joined by a metal5 bar
over the top row, which leaves at the side facing the axis. Each unit's bottom plate drops by a via
stack to its weight's metal1 track in the gap right of its MIM; the tracks run down their column to
fourteen metal3 buses in a channel under the array, away from any top-plate metal, and the buses
to the drivers. What couples a route to the top plate moves with that route's bottom plate, so it
is part of that weight (in dac_cap's weights); each unit's own fringe, about 0.83 fF (its bottom
plate's metal4 strip beside its top-plate pad, the strap over its plate's edge), is the same in
every unit, so the unit is 10.08 fF at tt against the MIM's 9.24 fF and the weights keep their
ratios: every weight of both sides within 0.026 unit (the nine under 69 units) or 0.024% (the five
largest) of its nominal at tt, 0.032 unit and 0.029% at worst over the corners (dac_cap; rows
dac_weights_small and dac_weights_large at every corner, and dac_weights in signoff/drawn.toml).
The extraction writes the 1200 units as 1200 instances of the kit's MIM, each its own mismatch
draw: the 450's sigma/mean over 20 draws is 1.00e-4 at tt, the area law's 1.03e-4
(dac_c450_mismatch). The array's top plate has 111 fF of its
own (its metal over the substrate and the dummy ring; dac_cap's ctop_par_ff at tt).

**The assembly.** The two sides' top plates leave towards the axis; each runs on metal5 down over
its side's outer dummy column to a horizontal run under the sampler, to the axis and down onto the
comparator's input, with a branch to its switch's output; the two routes are mirror images. In the
assembled core's extraction they add 23.9 fF (top_p) and 24.0 fF (top_n) to what the cells
themselves put on the top plates, 17 fF of it to vss, 2.4 fF between the two plates, 1 fF to
sample. The supplies join on metal1 along the DACs' rails; the logic's lines leave at the bottom
edge, the analog inputs at the top.

**The comparator and the switch.** The preamp's input pair is a cross-coupled quad of two-finger
units with a dummy at each end of its rows, its loads eight strip pairs interleaved between dummies;
the latch's NMOS and PMOS rows are mirror-symmetric about one axis and sit over the preamp, its
inputs facing the preamp's outputs. The switch: its main device, the tie MX and the gate latch's
NMOS in an isolated p-well inside a deep n-well at vdd, the boot capacitor (16 x 16 um) under it,
the kick capacitor CK over the n-well at bt, then the turn-off path, the input buffer and the delay
chain; taps inside, ports and the probed inner nets labelled on metal. The pair places that one
cell twice, the N side mirrored, so that the two sides are alike device by device; in the pair's
extraction every net of the P side has its N twin's capacitance to 1 aF. sample's track, run
along its row through each switch to the axis, couples to each side's bb by 1.8 fF and to the delay
chain's nodes by at most 1.3 fF (layout/naksar_sampler.tcl).

![The logic block, placed and routed](logic_layout.png)

The logic (naksar_logic: sar_ctrl, weight_acc and the weight table) is synthesized by Yosys on
sky130_fd_sc_hd (flow/synth.tcl: 303 cells, 3402 um2 at the typical Liberty) and placed and
routed by the OpenROAD flow as a small block at the slow and fast corners with an 8 MHz clock
(flow/, bench flow): worst setup slack 7.08 ns, worst hold slack 0.107 ns (the
worse of slow and fast), 0 DRC violations from the router and from the platform's KLayout deck,
0 antenna violations, and the comparator's output read by one flip-flop (flow_cmp_flops), in that run.

*The routed logic block (docs/plots.py logic, from that run's flow bench).*

## What is an estimate, and what is not measured

Estimates, each named where its figure is used:
- The comparator's noise is the preamp's input-referred noise from a `.noise` analysis
  (preamp_noise), integrated over the preamp's band; the latch's own noise is not in it. The
  model takes it as the comparator's noise, as the specification asks, and the model's SNDR is
  only as good as that estimate.
- The switch's own benches (sw_*) load its output with a stand-in for the drawn top plate: the
  kit's MIM of the 1200 units (it follows the corner) and 1.30 pF beside it, the drawn array's
  fringe and the rest of the top plate at tt (12.39 pF at tt in all; top_plate and dac_cap). The
  benches of the whole converter simulate the drawn top plate itself.
- The DAC's own benches (dac_settle, dac_levels, dac_charge) put 0.33 pF beside one drawn side for
  the rest of its top plate (the switch, the comparator's input and the routes: 186 fF at tt by
  top_plate less the array's own 110 fF).
- The sampling switch's p-well and deep n-well junctions are simulated as the extraction's area
  capacitance, without the diodes (Magic extracts none, and the kit's diode model stalls the
  transient): the rows keep the p-well far from forward bias instead (Operating conditions).

Not measured:
- SNDR, DNL and INL of the converter on transistors: they are the model's (model_sndr, model_dnl),
  with the figures of the circuit measured in each run; on transistors the converter is checked
  at eight DC inputs (adc_dc, model_match), over-range, mode changes and power-up. The model
  leaves out the DAC's settling (dac_settle bounds it, a row), the change of the comparator's
  offset with common mode (comp_offset_cm bounds it, a row) and Q(Vd) away from 0.9 V input
  common mode.
- Supply rejection, reference noise and the reference's own settling: the benches feed vref from
  an ideal source, and vdd from an ideal supply.
- The timing of the logic from 100 to 125 C and at 1.7 V: the kit's Liberty stops at 100 C and
  has no slow view at 1.7 V, so the flow times 1.60 V at -40 C (slower) and 1.95 V at -40 C.
- The logic block's LVS: the OpenROAD flow's `make lvs` on sky130hd stops as soon as KLayout
  reads the platform's cell CDL, whose sky130_fd_sc_hd__conb_1 holds two resistors valued `short`;
  the routed block is checked by the router's DRC, the platform's KLayout DRC deck and the antenna
  check (bench flow).
- A decision that changes at the clock's rising edge: one flip-flop captures the comparator's
  output and every use reads it (rows logic_cmp_flops and flow_cmp_flops), so the DAC and the code
  cannot take it two ways; that flip-flop's own metastability is not simulated (decision times are
  at most a few nanoseconds against the 62.5 ns clock-low phase).
