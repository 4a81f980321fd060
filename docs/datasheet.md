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
| vinp, vinn | analog in | differential input, +-1.1 V full scale (vinp - vinn), common mode 0.9 V; each pin sampled on its own capacitor array (top-plate sampling); the benches drive each through 1 kohm |
| vref | analog in | 1.2 V reference for the DAC's bottom plates; it carries the DAC's switching charge |
| ibias | analog in | 10 uA bias current into the pin (the preamp's mirror diode holds it) |
| clk | digital in | 8 MHz clock, 50 % duty; the latch decides while clk is low |
| en | digital in | high: converter on; low: an asynchronous return to idle, every block off, the code kept |
| start | digital in | high at a rising clk edge starts a conversion; held high, conversions follow back to back (500 kS/s); ignored while a conversion runs |
| code[10:0] | digital out | the code, 0 to 1200, code10 the MSB; new in the cycle of done, held until the next conversion ends |
| done | digital out | high for one clock cycle when a new code is out |
| vdd, vss | supply | 1.7 to 1.9 V; the logic runs on the same vdd |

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
| source resistance, each input (kohm) | | 1 | |

The four corners simulated: tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, resistors and
capacitors high), ss_hot (ss, 1.7 V, 125 C, high), ff_hot (ff, 1.9 V, 125 C, low).

## Results

Every figure below is from the CI run of commit 4612349 (`.ci/run` on a clean clone, 8 cores, whose
`make test` ran `signoff run signoff/naksar.toml` at the four corners), except adc_power's, which
are from `signoff sim signoff/naksar.toml adc_power --corner tt` on commit 9f472a0 (the two commits
simulate the same circuits and decks but for benches/adc_power.sp, to which 9f472a0 adds time points
through the switches' turn-offs); each row names the bench that printed it (a deck or command in
`benches/`, `flow/`). That CI run ended SIGNOFF FAIL on adc_power's code row alone (its 2 ns step
resolved the switch's turn-off wrongly once; README, docs/failures.md), and no whole run of 9f472a0
was completed in this session: nothing here is signed off by one run.

| row (specification) | bench | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| code error, 6 DC inputs, endpoint fit (LSB) | adc_dc | <= 2 | 0.0 | 0.6 | 0.8 | 0.8 |
| comparator offset, mean +- 3 sigma of 40 seeds (mV) | comp_offset | within +-6 (stretch +-4) | -3.24 to +2.79 | | | |
| decision time, 1 mV overdrive, extracted core (ns) | comp_decide | <= 20 | 0.92 | 2.54 | 2.95 | 0.65 |
| supply current at 500 kS/s, logic on transistors (uA) | adc_power | <= 160 | 47.8 | | | |
| model SNDR, -1 dBFS at 249.88 kHz, worst of 20 draws (dB) | model_sndr | >= 58 (stretch 60) | 61.36 | 61.47 | 61.27 | 61.05 |
| model DNL, worst of 20 draws (LSB) | model_dnl | <= 0.9 | 0.40 | | | |
| model missing codes, 20 draws | model_dnl | 0 | 0 | | | |
| model against transistors, 6 DC codes, raw (LSB) | model_match | <= 1 | 0 | | | |

Also from that run: SFDR of the model's sine at least 77.0 dB and ENOB at least 9.85 bits in every draw
(model_sndr); INL at most 0.30 LSB (model_dnl); 0 V converts to 600 at every corner
(adc_dc); the model and the transistor converter give the same codes, 85, 291, 497, 703, 909, 1115
and 600 at 0 V (model_match); with decision 3 flipped whenever its overdrive is below 10 mV, the
codes of the sine differ by at most 1 LSB (model_redundancy). The comparator's noise that the model
takes is the preamp's `.noise` estimate, 0.15, 0.13, 0.18 and 0.21 mV rms (tt, ss_cold, ss_hot,
ff_hot), an estimate. The README's table lists every row of the project.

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
| 0 | 450 | up | 750 | 150.5 | 292.2 | 151.50 |
| 1 | 281 | down | 469 | 94.5 | 183.5 | 95.50 |
| 2 | 176 | down | 293 | 59 | 114.6 | 60.00 |
| 3 | 110 | up | 183 | 37 | 71.8 | 38.00 |
| 4 | 69 | down | 114 | 23 | 44.7 | 24.00 |
| 5 | 43 | down | 71 | 14.5 | 28.2 | 15.50 |
| 6 | 27 | up | 44 | 9 | 17.5 | 10.00 |
| 7 | 17 | down | 27 | 5.5 | 10.7 | 6.50 |
| 8 | 10 | up | 17 | 4 | 7.8 | 5.00 |
| 9 | 7 | down | 10 | 2 | 3.9 | 3.00 |
| 10 | 4 | down | 6 | 1.5 | 2.9 | 2.50 |
| 11 | 3 | up | 3 | 0.5 | 1.0 | 1.50 |
| 12 | 2 | down | 1 | 0 | 0.0 | 1.00 |
| 13 | 1 | down | 0 | 0 | 0.0 | never |
(mV at tt: one code unit is 1/515 V, adc_dc's fitted gain at tt)

So the first decisions, made when the residue is largest, may err by tens to hundreds of
millivolts, and only the last few must be right to the unit: an early decision taken wrongly,
because the latch had a small overdrive and little time, or because noise or a settling error
moved the residue, costs nothing as long as it lies within that decision's range.
The model shows it on the circuit's own figures: model_redundancy (tt, that run) flips decision 3
whenever its overdrive is below 10 mV, far inside its range of 37 codes, and the codes of the
-1 dBFS sine move by at most 1 LSB (with the noise off in both copies, not at all).

## Supply current

At 500 kS/s, tt (adc_power on naksar_top_gates, in the run of 9f472a0 named above, and preamp_iq, in the CI run of 4612349):

| part | uA | how it is read |
|---|---|---|
| logic (281 cells and a clock buffer, on transistors) | 11.0 | adc_power's i_logic_ua: the gates' own 0 V source; a lower bound, without junction and wire capacitance |
| preamp, its own branches on vdd | 19.1 | preamp_iq's i_own_on_ua (the preamp alone, en high) |
| bias into ibias | 10.0 | the bench's bias source |
| DAC reference (vref) | 5.6 | adc_power's i_vref_ua |
| latch, sampling switches and DAC pre-drivers | 2.1 | the rest of the analog core's vdd (adc_power's i_core_ua, 21.2, less the preamp's 19.1) |
| total | 47.8 | adc_power's i_supply_ua (limit 160) |

## The drawn core

![The drawn comparator core](layout.png)

Only the comparator core is drawn (layout/naksar_core.tcl, one Magic script with the kit's device
generators): naksar_preamp (left) and naksar_latch (right). The preamp's input pair is a
cross-coupled quad of two-finger units with a dummy at each end of its rows, its loads eight strip
pairs interleaved between dummies; the latch's NMOS and PMOS rows are mirror-symmetric about one
axis. Both pass the kit's DRC (KLayout and Magic) and LVS, and every bench that holds the
comparator simulates their extracted netlists with wiring capacitance (signoff/comparator.toml).
naksar_preamp is 3725 um2 and naksar_latch 319 um2, with 208 fF and 58 fF of extracted wiring
(signoff/comparator.toml in that run).

![The logic block, placed and routed](logic_layout.png)

The logic (naksar_logic: sar_ctrl, weight_acc and the weight table) is synthesized by Yosys on
sky130_fd_sc_hd (flow/synth.tcl: 281 cells, 2734 um2 at the typical Liberty) and placed and routed by the OpenROAD flow as a small
block at the slow and fast corners with an 8 MHz clock (flow/, bench flow): 450 instances with taps, core 8636 um2; worst setup slack 7.26 ns (slow) and
9.11 ns (fast), worst hold slack 0.59 ns (slow) and 0.10 ns (fast), 0 DRC violations from the
router and from the platform's KLayout deck, 0 antenna violations (bench flow, that run).

*The routed logic block (docs/plots.py logic, from that run's flow bench).*

## What is an estimate, and what is not measured

Estimates, each named where its figure is used:
- The comparator's noise is the preamp's input-referred noise from a `.noise` analysis
  (preamp_noise), integrated over the preamp's band; the latch's own noise is not in it. The
  model takes it as the comparator's noise, as the specification asks, and the model's SNDR is
  only as good as that estimate.
- The top-plate wiring of the sampling switch and the DAC, which are not drawn, is an estimate,
  331 fF a side (spice/naksar_core.spice, the parameter cwire_top); top_plate and every
  whole-converter bench count it.
- The short connection between the preamp's outputs and the latch's inputs is not drawn (the two
  drawn cells are not assembled), so its capacitance is in no simulation.
- The sampling switch's p-well junction is simulated as a 50 fF capacitor without its leakage (the
  kit's diode model stalls the transient).

Not measured:
- SNDR, DNL and INL of the converter on transistors: they are the model's (model_sndr, model_dnl),
  with the figures of the circuit measured in each run; on transistors the converter is checked
  at six DC inputs (adc_dc), over-range, mode changes and power-up. The model leaves out the
  DAC's settling (dac_settle bounds it, a row), the change of the comparator's offset with common
  mode (comp_offset_cm bounds it, a row) and Q(Vd) away from 0.9 V input common mode.
- Supply rejection, reference noise and the reference's own settling: the benches feed vref from
  an ideal source, and vdd from an ideal supply.
- The timing of the logic from 100 to 125 C and at 1.7 V: the kit's Liberty stops at 100 C and
  has no slow view at 1.7 V, so the flow times 1.60 V at -40 C (slower) and 1.95 V at -40 C.
- The logic block's LVS: the OpenROAD flow's `make lvs` on sky130hd stops as soon as KLayout
  reads the platform's cell CDL, whose sky130_fd_sc_hd__conb_1 holds two resistors valued `short`;
  the routed block is checked by the router's DRC, the platform's KLayout DRC deck and the antenna
  check (bench flow).
- A late decision near the clock's rising edge: the comparator's output goes to several flip-flops
  at once, and no check covers a change of cmp at that edge. Decision times are at most a few
  nanoseconds against the 62.5 ns of the clock-low phase (model runs: no decision was unresolved).
- Source impedance: through 1 kohm a side the switch's p-well stays within 0.19 V of forward
  bias; a stiffer source drives it further (README, Known limits).

