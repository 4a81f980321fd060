# Design failures

Each failure met while building naksar: what failed, its cause, its fix. Newest last. The figures
in these notes describe the failed versions, not the shipped design: each was read from the bench
the note names, at the corner it names, run with `signoff sim signoff/naksar.toml BENCH --corner C`
on that version, or, where a note says so, from a scratch run outside the project. The shipped
design's figures are in the README's table of results.

## Logic through d_cosim: the transient stopped at t = 0 (ngspice's Icarus shim)
- Seen: with naksar_logic's 42-bit `out_vec` as the d_cosim output, the transient never advanced
  once any of bits 10 to 31 was 1 (a one-line module driving a single bit of a 42-bit port showed
  it: bits 0-9 and 32-41 ran, 10-31 hung).
- Cause: ngspice 45's Icarus shim keeps one 32-bit word a Verilog port and walks a changed port
  with a 32-bit mask that starts at bit (width - 1); for a 42-bit port the mask starts at bit 9 and
  a change in bits 10 to 31 is never cleared, so the shim loops.
- Fix: `rtl/naksar_cosim.sv`, a simulation harness, hands the same 42 bits to the shim as two
  ports of 10 and 32 bits, which it places one after the other on d_cosim's single output vector.
  naksar_logic keeps its one input and one output vector; the A-device in naksar_top keeps one
  input vector and one output vector.

## A source breakpoint on a clock edge stalled the whole-converter transient
- Seen: the adc_dc deck, with its input PWL changing at 4.875 us (a rising clock edge), stopped one
  half-cycle later with "Timestep too small ... trouble with node ven#branch" (with stand-in cells;
  the bridges' and d_cosim's delays made no difference).
- Cause: two breakpoints at the same instant from different sources, next to the bridges' event
  times; moving the input's breakpoints by 25 ns, or the clock by 50 ps, cleared it.
- Fix: every bench's input and enable changes sit at least 20 ns away from the clock's edges.

## naksar_cdac: a bus pin netlisted as one comma-joined token
- Seen: xschem wrote the pin `b[13:0]` on the `.subckt` line as `b[13],b[12],...,b[0]`.
- Cause: the symbol's pin sets the port list, and a bus pin stays one token.
- Fix: fourteen separate pins, b[13] down to b[0], on the symbol and the schematic.

## naksar_cdac: the reference PMOS too weak at ss_cold
- Seen: with a 4 um PMOS on the 450 (scaled by weight), weights 281 to 43 were still 10-19% off
  their step at 62.5 ns at ss_cold (dac_settle), the 450 at 2.3%.
- Cause: the reference switch's gate drive is only vref, 1.2 V, against a pfet_01v8 threshold of
  0.93 V at ss_cold.
- Fix: 8 um on the 450, scaled by weight; the worst weight is then at 2.1e-3 of its step.

## naksar_cdac: the capacitance bench read 450.12 units at 1 MHz
- Cause: the drivers' few-ns RC matters at 1 MHz.
- Fix: dac_cap measures at 1 kHz.

## naksar_preamp: isolation switches off at low common mode
- Seen: with standard 1.8 V transmission gates the preamp's bandwidth through them was 0.54 MHz at
  ss_cold, CM 0.89 V (over 1 Mohm on).
- Fix: LVT switches (n 0.84/0.15, p 3/0.35), 38 MHz.

## naksar_preamp: the delay chain inverted
- Seen: with three inversions the delayed sample was the inverse of sample, so the isolation stayed
  off after sampling and the gain was about 0.
- Fix: four inversions.

## naksar_latch: the SR latch's load decided 10 mV wrongly
- Seen: with the NAND SR latch directly on the StrongARM's outputs, a 10 mV input after an
  opposite decision was decided wrongly at tt and ff_hot (20 mV was right).
- Cause: the SR latch's input load depends on its state, and unbalances the StrongARM.
- Fix: two inverters a side between them; the trip then moved by under 0.001 mV with the previous
  decision.

## naksar_latch: slow at the preamp's low output common mode; offset over budget
- Seen: with a 3/0.5 pair and a 2 um tail, 10 mV took 3.6 ns at ss_cold (the preamp's output CM
  is 0.64-0.74 V at the ss corners); with a 5/0.3 pair and 1/0.3 cross-coupled devices the
  latch's offset sigma was 4.87 mV in comp_parts, at its 5 mV budget.
- Fix: pair 8/0.3, tail 5 um, cross-coupled 2/0.3: 1.73 ns and 3.58 mV. The cost is more
  kickback: comp_decide at ss_cold went from 3.0 to 3.8 ns.

## naksar_preamp: gain margin at ff_hot
- Seen: with 73 kohm loads the gain at ff_hot was 10.39.
- Fix: 88 kohm (0.69 x 185 um of res_high_po): 12.3, still 36 MHz at ss_cold.

## naksar_bootstrap: the pull-down stack overstressed at turn-off
- Seen: holding the stack's middle node at vdd while tracking did not cover turn-off: the middle
  node dropped at once while the gate was still at vin + vdd, 2.59 V across the upper device at tt.
- Fix: the gate is driven by a latch floating on the boot capacitor and first falls to the
  capacitor's bottom plate (at vin); the boot domain is pulled down 0.5 ns later, by a delayed
  copy of the control, so no device sees vin + vdd.

## naksar_bootstrap: turn-off and track-start faults met on the way
- Pulling the boot capacitor's bottom plate down with the gate disturbed vin by about 40 mV while
  the switch was still on: fixed by the delayed copy of the control.
- A capacitive kick alone did not flip the gate latch at track start (the latch's feedback pulled
  its input back, the bottom plate went to -0.24 V): fixed by a path that pulls the latch input to
  the bottom plate, held at 0 V for the delay.
- A kick capacitor on the gate made its driver overshoot to 1.966 V at ff_hot: removed, and the
  latch's NMOS feedback weakened so the input kick alone flips it.
- A PMOS pulling the kick node up leaked into vin at ff_hot (0.08-0.13 LSB of settling error),
  and a weaker one left a device at 1.96 V at ss_cold: replaced by an LVT NMOS gated by the
  inverted control with a small long PMOS.
- With 100 ps control edges the inverted control overshot to 1.956 V at ff_hot through the
  inverter's gate-drain coupling: fixed with an input buffer that slows the edge.
- A load capacitor on the inverted control slowed its edge until the kick no longer flipped the
  latch at tt and ss_cold (the switch stayed on in hold): removed.
- A 0.3 ns delayed control let the bottom plate fall before the switch was off at low vin (0.32 LSB
  of pedestal spread at tt): 0.5 ns, 0.09 LSB.
- A stronger track-start path drained the turn-off kick at ss_cold; with it weaker and the latch's
  PMOS feedback at 2 um, track start failed at ss_hot. In the whole converter that first showed as
  a converter that never sampled at ss_hot (sign-off run on an intermediate commit: codes 600 for
  +-1.1 V, Q(Vd) 199 LSB off a line). Fix: feedback PMOS 1.5 um with the weaker path, which starts
  tracking at every corner.
- The idle gate latch has a metastable DC operating point (gate near 1 V in hold): the block
  benches start with `.ic` on the gate and the latch input. The whole-converter benches start
  from power-up with no `.ic`; their first judged conversion, the second after power-up, is right
  at every corner (adc_dc, adc_range, adc_mode). The first conversion after power-up is not
  judged yet.

## sample_order: a measure found nothing at ss_hot
- Seen: at ss_hot the time at which the preamp's gate-short PMOS turns off could not be measured.
- Cause: the preamp's gates float while isolated and sat near vdd at 125 C, so that PMOS was never
  on: there was no falling crossing to find.
- Fix: a device that is already off (or, for an isolation device, already on) 1 ns before sample
  falls counts from that instant; an isolation device already on gives a negative margin.

## The RTL bench raced with itself under signoff
- Seen: one sign-off run voided the logic row at ss_hot: "build/tb_naksar_logic.vvp: syntax error".
- Cause: signoff starts a command bench at every corner at once, and all four compiled the bench
  into the same file; one run read it half written.
- Fix: under signoff, `make rtl-bench` compiles into the run's own folder ($SIGNOFF_DIR).

## naksar_latch layout: the cross wires loaded ln more than lp
- Seen: in the first extraction (`signoff extract signoff/comparator.toml naksar_latch`) ln carried
  6.70 fF of wiring and lp 6.10 fF; ln ran 1.11 fF to outp, lp 0.09 fF to outn (sums of the
  extracted netlist's capacitors on each net, a scratch count).
- Cause: the wire from lp to the right-hand gates ran on one m3 level across the channel and ln's
  on the next one up, right under outp's track; two wires on two levels are not each other's
  mirror image. Moving outp and outn two levels up still left lp 6.08 fF, ln 6.29 fF.
- Fix: lp and ln change levels at the axis (lp over a short m4 bridge, ln on m3), so each runs half
  its length on each level; outp runs over the pfets' row and outn over the nfets' row, where each
  passes both sides' devices alike. Then lp 6.26 fF, ln 6.23 fF, xp 3.09 fF, xn 3.08 fF.

## naksar_latch layout: Magic's DRC on the first draw
- Seen: 122 errors in the cell's top: met1.6 (minimum area) on every gate contact whose gates are
  joined on li, met1.2 (spacing) around the via on the NOR's ev bar and at lp's via beside the
  precharge bar.
- Cause: the generator's m1 pad on a gate contact (0.29 x 0.23 um) is under 0.083 um2 when nothing
  else touches it; a 0.32 um via pad on a 0.23 um bar, or 0.035 um from one, leaves notches under
  0.14 um.
- Fix: the gate line grows both of its m1 pads by 0.07 um; the ev bar is drawn as high as its via
  pad; the precharge bar overlaps lp's via pad.

## naksar_preamp drawn: the loads' length against the schematic (LVS)
- Seen: `signoff extract` on the first drawing (with a copy of signoff/comparator.toml that lists
  only the preamp): "XRLP is res_high_po W=0.69 L=185 in the schematic and W=0.69 L=179.4 in the
  layout" (and RLN, RDLY).
- Cause: the loads and RDLY were drawn as series strips, each with its own two heads, while the
  schematic held one long strip each.
- Fix: the schematic follows the drawing, with each strip's length chosen so that the series
  chain has the single strip's resistance (DC operating point, scratch run): RLP and RLN eight
  strips of 0.69 x 22.15 um (within 0.01% at tt), RDLY five of 0.35 x 31.2 um (within 0.1%).

## naksar_preamp drawn: bandwidth lost to the layout
- Seen: on the first drawing's extracted cell, preamp_ac gave bw_089_mhz = 28.0 at ss_cold (row:
  at least 30; 38.1 on the schematic) and bw_099_mhz = 36.8 at tt (57.4 on the schematic), with
  `signoff sim signoff/naksar.toml preamp_ac --corner C`.
- Cause: wiring capacitance, found by deleting groups of extracted capacitors from a copy of the
  run's netlist (scratch runs at ss_cold): on the outputs, which ran 20 um side by side to the
  loads' far strips with tail beside them; between the loads' P and N strips, anti-phase (about
  0.8 fF a pair; 1.7 MHz); and between the pair's drain contacts and its gates, 1.5 fF a side,
  which the gain multiplies onto the input pole behind the isolation switch (2.2 MHz).
- Fix, in steps (preamp_ac bw_089_mhz at ss_cold): the mirror moved under the logic and the loads
  next to the pair, the outputs leaving from the strips nearest the pair at row 1's height, 1.5 um
  apart, tail on the far side (28.9 MHz); each pair of load strips in its own guard ring, so a
  grounded ring lies between every P and N strip (29.4 MHz); the isolation NMOS MIPN and MINN from
  0.84 to 1.68 um wide, which lowers the switch's resistance at 0.89 V (32.1 MHz). The drain-to-gate
  coupling stays: contacts along a 24 um pair's fingers have it however they are drawn. The
  switches grew again for the offset fix below.

## naksar_preamp drawn: the preamp's offset over its row
- Seen: comp_parts on the drawn cell, with the bandwidth fixes above: preamp_offset_mv sigma 1.133
  mV over 40 seeds at tt (row comp_preamp_offset: at most 1.05; 0.97 on the first-cut schematic),
  `signoff sim signoff/naksar.toml comp_parts --corner tt --samples 40`. The latch alone, not
  changed, went from 3.58 to 4.11 mV.
- Cause: the plan's pair (W L 24 um2 for 1.0 mV, loads 0.3 mV: 1.04 mV expected) had no margin
  against a 40-seed estimate, and two things moved it. Extraction gives one device a finger, whose
  threshold mismatch the kit's model scales by (0.035 x 7 / w + 0.965), 3% more at w = 6 um than
  for one 24 um device; and the extracted netlist's device order deals the seeds' draws anew, as the
  latch's change shows.
- Fix: pair L from 1 to 1.5 um (W L 36 um2; W/L 16): 0.88 mV. The larger gate cost bandwidth (a
  scratch run with the extracted netlist's pair lengthened: 30.5 MHz at ss_cold, CM 0.89 V), so
  the isolation switches grew to N 3.36 um and P 4.5 um (Ron at most 3.9 kohm over 0.6-1.45 V, a
  scratch DC sweep at the four corners): preamp_ac's smallest bandwidth is 33.7 MHz (ss_hot, CM
  0.99 V), its smallest gain 11.6 (ff_hot).

## naksar_preamp drawn: nt shorted to ibias (LVS)
- Seen: `signoff extract`: "port ibias also has 1 nfet_01v8 gate, 2 nfet_01v8 source/drain;
  unmatched nets of the schematic: nt".
- Cause: with the mirror moved under the logic, its gate lines run left from their metal2
  verticals, and the nt line crossed the ibias vertical, which reached further down.
- Fix: the two verticals swapped places, so that each line crosses no foreign vertical.

## preamp_noise: the load resistors' names were gone after extraction
- Seen: on the extracted preamp the deck stopped: "vector
  onoise_total_r.x1.xpre.xrlp.rbody_thermal is not available".
- Cause: the extracted netlist numbers its devices anew (x0, x1, ...), and ngspice has no pattern
  for vector names.
- Fix: the deck writes every noise source's contribution to a file, and its post script
  (benches/preamp_noise_parts.py) finds the load segments in the run's own netlist (res_high_po
  0.69 um wide, not a dummy) and sums theirs; the check that the poly resistors make noise stays.

## naksar_core.tcl: a stale cell in build/layout
- Seen: a GDS with the preamp's wires and no devices, after a run in a build/layout where an
  earlier run had saved naksar_preamp.mag.
- Cause: `load naksar_preamp` read that file, whose device cells were never saved, instead of
  starting an empty cell.
- Fix: the script deletes the file before it loads the cell, and saves no .mag.

## naksar_bootstrap: gate to bulk above 1.95 V while the channel is off (first-cut review C4)
- Seen: with the reading of the row sw_vgb_nochan (|Vgb| of every device while neither end of its
  channel is inverted, by BSIM4's own vth), sw_stress gave 2.43 V at tt, 2.48 V at ss_cold,
  2.41 V at ss_hot and 2.34 V at ff_hot, on MS, MX, MGN and MPN, at the turn-off after tracking
  1.5 V (`signoff sim signoff/naksar.toml sw_stress --corner C`, first-cut cell).
- Cause: those four nfets sat on the substrate at vss while their gates and channels ride on vin.
  At turn-off the gate falls through vin + vth (about 2.4 V at vin = 1.5 V): at that instant the
  channel is gone and the whole 2.4 V is across the oxide to the bulk, whatever the speed of the
  edge. No sizing or timing can avoid it with the bulk at vss.
- Fix: MS, MX, MGN and MPN in an isolated p-well tied to bb, in a deep n-well at vdd. bb is vin
  while tracking and 0 in hold, and falls with the gate at turn-off, so these gates stay within a
  threshold of their bulk. In hold bb = 0, so no well sits at vin while the top plate moves below
  it (design review R4); at the start of tracking the well runs at most 0.16 V above the n+ regions
  in it (well_fwd_max_v, all corners). sw_vgb_nochan: 1.84, 1.77, 1.74, 1.93 V (tt, ss_cold, ss_hot,
  ff_hot); the largest is now MQC's gate, sb, at vdd plus its overshoot, as in its Vgs.

## The kit's p-well to deep n-well diode stalled the switch's transient
- Seen: with sky130_fd_pr__model__parasitic__diode_pw2dn from bb to vdd, sw_stress at tt still ran
  after 20 minutes (35 s without it) at steps under a picosecond; alone, driven through 1 kohm by a
  1.5 V step, the diode stops ngspice 45 with "Timestep too small" (scratch deck outside the project).
- Cause: its series resistance rs: a copy of the model without rs runs normally (scratch run).
- Fix: the junction is drawn as its capacitance, CPW = 50 fF from bb to vdd (the kit's diode gives
  33 to 47 fF over bb's range at tt, by AC analysis of the kit's model); its reverse leakage is left
  out. The deep n-well to substrate diode (diode_ps2dn, at a fixed voltage) runs and stays.

## naksar_preamp: the top plate's parasitic over its budget (the pair's Miller capacitance)
- Seen: top_plate on the drawn preamp, `signoff sim signoff/naksar.toml top_plate -j 3`: cp_max_ff
  687.6 fF at tt, 719.1 at ss_cold, 799.6 at ss_hot (679.9 / 694.0 / 799.6 at CM 0.9 / 0.99 /
  1.125 V), 656.3 at ff_hot (row top_plate_parasitic: at most 650, design review R5). The preamp's
  input, preamp_ac cin_ff: 348.6 fF at tt, 375.6 at ss_cold, 357.0 at ss_hot, 318.7 at ff_hot.
- Cause: about half of that input is the Miller multiple of the pair's gate-drain capacitance (the
  24/1.5 um devices' own, and 1.8 fF a side of drawn drain-to-gate wiring), times the gain of
  12-18. The rest of a top plate (the sampling switch, the 331 fF wiring estimate) stays.
- Fix: cross-coupled neutralization, CN1 from gp to outp and CN2 from gn to outn (the opposite
  output swings the other way, so the current through CN cancels the Miller current): MIMs of
  2.2 x 2.2 um, 11.0 fF at tt, 13.3 at the cap-high ss corners and 9.1 at ff_hot, drawn under row 2
  of the pair with 1.2 fF of wiring beside each. The size sits in a narrow window at ss_hot, where
  the MIM is largest and both rows are tightest: as CN grows the top plate falls and the bandwidth
  with it. Drawn and extracted at 2.3 um: preamp_ac bw_089_mhz 29.9 at ss_hot (row preamp_bw_089:
  at least 30); at 2.15 um: top_plate 639.8 fF. A first drawing, with the bottom plate on the output
  and the wires in metal3 over the pair, lost 1.4 MHz at ss_hot against the same MIMs added to the
  extracted netlist alone (scratch run); with the plates swapped (the bottom plate's 0.7 fF of edge
  capacitance to the substrate on the gate) and the wires in metal4, 0.6 MHz of it came back.
  After, `signoff sim signoff/naksar.toml BENCH -j 3` at tt / ss_cold / ss_hot / ff_hot:
  - top_plate cp_max_ff: 517.5 / 470.9 / 633.0 / 549.5 fF (ss_hot: 492.1 / 507.9 / 633.0 at CM
    0.9 / 0.99 / 1.125 V); cp_p_ff and cp_n_ff within 1.3 fF of each other.
  - preamp_ac cin_ff: 179.6 / 128.0 / 170.4 / 212.4 fF; bw_089_mhz 38.9 / 36.0 / 30.4 / 44.4 and
    bw_099_mhz 39.3 / 36.2 / 30.4 / 44.5 (before: 49.9 / 38.3 / 38.0 / 56.6 and 48.8 / 38.0 / 36.4 /
    56.4); the gains did not move (11.6 at ff_hot the least).
  - At ss_hot, CM 1.125 V, the pair is near triode, where a fixed CN cancels less: that CM sets
    top_plate's figure, and a larger CN would cost the bandwidth row.
  - Other rows, before / after, worst corner: comp_decide t_decide_ns 3.415 / 2.947 (ss_hot);
    preamp_noise vn_in_mv 0.238 / 0.210 (ff_hot); preamp_iso settle_err_pct 0.041 (ss_cold) /
    0.078 (ss_hot), row at most 1; sample_qv qv_departure_lsb at tt 0.075 / 0.071. At tt with
    `--corner tt --samples 40`: comp_parts preamp_offset_mv sigma 0.881 / 0.970 (row 1.05) and
    latch_offset_mv 3.92 / 4.51, comp_offset -2.91 to +2.36 / -3.24 to +2.80 mV; the latch was not
    changed: the MIMs' own mismatch draws deal the seeds anew, as in the note on the preamp's
    offset above. preamp_headroom, latch_decide, preamp_iq, sample_order and preamp_iso's times
    did not move.

## naksar_preamp: the tail near triode (first-cut review C3)
- Seen: with the first cut's tail (MT 10/2, MB 5/2) the tail's Vds - Vdsat at input CM 0.85 V was
  15 mV at ss_cold and 18 mV at ss_hot (a scratch deck with a replica of MT, the forerunner of
  benches/preamp_headroom.sp, run with `signoff sim` at each corner on the schematic).
- Cause: at 20 uA a W/L of 5 needs a Vdsat of 134 mV (ss_cold) to 215 mV (ss_hot), while the pair's
  sources sit only 0.15 to 0.23 V above vss at CM 0.85 V.
- Fix: MT 40/2 and MB 20/2 (the same 2:1 mirror): Vdsat 74 to 122 mV; preamp_tail_headroom at
  least 73 mV (ss_cold). On the schematic, before and after (`signoff sim signoff/naksar.toml
  preamp_ac --corner ss_cold`): gain at CM 0.89 V 19.4 and 18.5, bandwidth 36.1 and 36.6 MHz;
  comp_offset at tt with 40 seeds -3.02 to +2.60 and -3.02 to +2.59 mV.

## preamp_noise's post script counted a missing noise source as zero
- Seen: on reading the change at the end, the script summed each load segment's noise with a
  default of 0 for a name the run had not written; a renamed source would have read as a quiet
  resistor, and no row read the loads' share.
- Fix: a missing name stops the script (the run fails), and the row preamp_load_noise (at least 1%
  of the output noise power) checks that the loads make noise: 2.4 to 4.2% over the corners.

## The logic's flow: the clock tree timed without its wires
- Seen: the first run of the OpenROAD flow (flow/run.sh) read its own final SPEF back with 74
  warnings, STA-1648 and STA-1650 (net clkbuf_3_5__f_in_vec\[2\] not found); its final report
  then timed 12 drivers without their wires and 10 with part of them, all of the clock tree.
  Worst setup slack 7.45 ns at the slow corner in that run, 7.26 ns in the next run, with the fix.
- Cause: clock tree synthesis names its buffers and nets after the clock's net, in_vec[2];
  OpenROAD writes the brackets escaped into the SPEF and its read_spef does not match them back.
- Fix: flow/post_cts.tcl (POST_CTS_TCL) renames the tree's buffers and nets with underscores; the
  bench counts drivers with loads that the SPEF leaves unannotated (row flow_wires_timed, 0).

## The logic's flow: `make lvs` stops on the platform's cell CDL
- Seen: `make lvs` of the OpenROAD flow on sky130hd stopped at once: KLayout "Can't find a value
  for a R, C or L device" in the concatenated CDL.
- Cause: the platform's sky130hd.cdl writes sky130_fd_sc_hd__conb_1 with two resistors valued
  `short`, which KLayout's CDL reader does not take; the file is read whole, whatever the block holds.
- Fix: none in the flow: the bench `flow` does not call `make lvs`, and the block's LVS is not run.
  Its layout is checked by the router's DRC, the platform's KLayout DRC deck and the antenna check.

## The logic's flow: report_worst_slack refused -corner
- Seen: flow/slack.tcl's first form, `report_worst_slack -max -corner slow`, stopped with
  STA-0562 (not a known keyword).
- Cause: this OpenROAD (26Q2) calls its corners scenes.
- Fix: `report_checks -scenes` and `sta::worst_slack_scene` in flow/slack.tcl.
## The model's block stage: sample_qv at a coarse time step
- Seen: to cut the minute a point that sample_qv takes at its 0.1 ns step, the model's benches ran
  it coarser; at 5 ns the 13-point Q(Vd) departed 0.51 LSB from its line, against 0.08 LSB at
  0.1 ns and 0.06 LSB at 1 ns (scratch runs of sample_qv's deck at tt, nominal), and the slope
  through -1.0 and +1.0 V moved by 0.1 to 0.4% with the step (11.431 pF at 0.1 ns, 11.412 at 1 ns,
  11.390 at 2 ns, 11.418 at 5 ns).
- Cause: the charge is a time integral of the forcing current through a 200 ohm switch (2.3 ns with
  the array) and includes the sampling edge: at a step of a few ns both are integrated with errors
  that differ from point to point, which reads as nonlinearity.
- Fix: sample_qv's resolution is set in three `set` lines (its row keeps 13 points at 0.1 ns);
  model_sndr, model_dnl and model_redundancy run it at 1 ns on 3 points (-1.2, 0, 1.2 V), where only
  its offset and curvature matter, about 27 s; model_match, which compares raw codes, runs it at the
  bench's own 0.1 ns on adc_dc's six inputs.

## The model's block stage: comp_decide's 0.1 mV overdrive at ss_hot
- Seen: model_sndr at ss_hot stopped: comp_decide's measure of the rise at 0.1 mV found no
  crossing (the SR output was high before the decision that must raise it).
- Cause: the trip point was bisected at a 1 ns step and the decisions run at 0.5 ns; at ss_hot
  (2.6 ns decisions) the 1 ns bisection put the trip 0.19 mV from the 0.05 ns one (-0.840 against
  -1.030 mV on that draw), so trip - 0.1 mV was still decided above.
- Fix: the model's copy bisects and decides at one step, 0.4 ns: on that draw the trip bisected at
  0.5 ns was the 0.05 ns one (-1.030 mV), at 0.4 ns with 10 halvings -1.035 mV (its bracket is
  0.04 mV), and the decision times at 0.4 ns lie within 0.09 ns of the bench's 0.02 ns at 0.1, 1 and
  10 mV. The bench stops, as it did, whenever a measure finds no crossing.

## The model in Icarus Verilog: ten milliseconds a conversion
- Seen: the first model took 42 s of one core for model_sndr's 4096 conversions (10 ms each).
- Cause: Icarus interprets each loop iteration in about 1.5 us, and each decision solved the
  top-plate charge equation by four Newton steps (each integrating the parasitic over its table)
  and summed fourteen weights per side. Verilator, tried instead, took 35 s to build the model in
  each run folder.
- Fix: each bottom plate adds its charge when it moves (one event), and the equation is solved by
  one step from the estimate that takes the parasitic at v0, with its charge by the trapezoid: 1.2
  ms a conversion, the same codes on the 1024 conversions compared.
## The RTL bench on the gate netlist: 85154 failing checks with a unit delay of 1 ns
- Seen: `tb_naksar_logic` on the synthesized netlist (build/synth/naksar_logic.v) with the kit's
  functional cell models compiled with `-DUNIT_DELAY=#1` failed every case but start_ignored and
  edges_only (first: "sample high for 0 cycles, not 2"); the same with `#0`, `#0.3` or `#0.5`
  passed every case (a scratch run of iverilog and vvp by hand).
- Cause: the bench reads the logic's outputs 1 ns after each rising clock edge (its `#1`); the
  kit's flip-flop models switch UNIT_DELAY after the clock, so at 1 ns the read and the flip-flops'
  change fall in one time step and their order is not defined.
- Fix: `make gate-bench` compiles with `-DUNIT_DELAY=#0.3`, near the kit's clock-to-output and
  below the bench's 1 ns; the bench's checks are unchanged.

## adc_power on the gate form ran out of signoff's 30 minutes
- Seen: the first run of adc_power on naksar_top_gates (`signoff sim signoff/naksar.toml adc_power
  --corner tt`, `tran 0.2n 16.6u`, the default solver) stopped at signoff's 30-minute time-out. A
  scratch copy of its deck run to 1 us took 580 s of analysis with KLU (5176 timepoints, one per
  0.19 ns) after about 7 minutes of set-up; the d_cosim form runs the whole 16.6 us in about 13
  minutes of CPU.
- Cause: the logic adds 3126 transistors to the core's 330 or so, each an instance of the kit's
  binned model subcircuit (ngspice holds 2.9 GB for the deck), and the largest step defaults to
  tstep, 0.2 ns, so every nanosecond costs five full solutions even while nothing switches. The
  device option bypass=1 gave no gain (a scratch run).
- Fix: a largest step of 2 ns (`tran 0.2n 16.6u 0 2n`; the step control still shortens it at every
  edge) and the KLU solver. On the scratch copy to 1 us: 822 timepoints, 121 s of analysis; the
  logic's average current over 0.3-1 us 8.83 uA against 8.79 uA at 0.2 ns, vdd's 29.81 against
  29.75 uA; KLU and the default solver gave the same timepoints and currents (the default solver
  took 223 s). The d_cosim form of the bench gives i_supply_ua 36.820 at 2 ns against 36.817 at
  0.2 ns. A largest step of 5 ns moved the logic's current by 2.6% and was not taken.

## model_sndr at ss_cold: the N side's charge at Vd = +1.2 V in 8 of 20 draws
- Seen: in the CI run of 26c1811 (`signoff run signoff/naksar.toml`), model_sndr at ss_cold read
  7.8 to 10.9 dB in 8 of its 20 mismatch draws (samples 6, 11, 12, 13, 14, 15, 18, 19), the
  others 61.2 to 61.6 dB. In each of the 8, the block stage's sample_qv run gave the N side's
  top-plate charge at Vd = +1.2 V (vinn = 0.3 V) as about -1.27e-10 C against -8.3e-12 C at
  -1.2 V on the P side; the model, which interpolates Q(Vd) between 0 and 1.2 V, then put a gross
  error on every positive input. The charge equals 0.6 V across the 1 kohm source for the 200 ns
  over which the forcing source is integrated, which is what a sampling switch on in hold would
  give. Re-run by hand on sample 6's deck: the same at a 0.5 ns step (so not the step), sane at
  +-1.0 V (6.9e-12 C each side).
- Cause, as far as found then: re-run on sample 6's deck with the N switch's nodes saved, at
  Vd = +1.2 V the N side's bootstrapped gate (xcore.xswn.gate) was at 1.72 V at 500 ns and 1.94 V
  at 700 ns, 150 ns and more after sample fell at 350 ns (at Vd = -1.2 V it stayed below 4 mV):
  the switch on again in hold, with vinn at 0.3 V and the N top plate at 0.23 V at 550 ns.
- Cause: the turn-off of naksar_bootstrap is a race. sb rises and CK kicks px up so that MGN pulls
  the gate down to bb and the latch flips; but q, which sits at bb (= vin) while tracking, is lifted
  by MQC only as sb rises, and while q is low MQA (gate at vdd) joins px to q and MCQ (17 fF) takes
  part of the kick. At vin = 0.3 V, ss_cold, this left px at 1.53 V 1 ns after sample fell (one
  draw at a 10 ps step), enough to flip the latch; at the model's 1 ns step ngspice integrated the
  race wrongly and the latch flipped back: px 0.52 V, q 0.80 V, MPN and MQA holding it there, the
  gate at bt. Run on the 8 draws' decks (scratch copies, with signoff's .spiceinit): at a 1 ns step
  5 of the 8 gave the N side's charge as -1.27e-10 C; with a time point every 20 ps through the
  turn-off (349.9 to 355.9 ns) and the rest at 1 ns, all 8 gave -8.28e-12 to -8.32e-12 C, and
  every 50 ps the same on the 5 that had missed. In these draws the circuit as drawn turned off
  at the finer steps, and the bench's step made the miss, on a race with little margin; in other
  draws it did not turn off at any step ((2) below).
- Fix: the bench. sample_qv.sp puts a time point every 50 ps from 349.9 to 355.9 ns (vtpts, a
  0 V pulse source whose edges are breakpoints), whatever its `set` step, so the model's 1 ns copy
  resolves the turn-off (about 4 s more a point).
- Fix of the switch, in three runs. (1) MQC's gate moved from sb to sx, two inverter stages
  earlier (the same logic level), so that q is on its way up before CK kicks px: px 1.72 V
  instead of 1.53 V 1 ns after sample falls (one draw, 10 ps step), all 8 draws right at the 1 ns
  step, turn-off 0.61 / 0.79 / 0.75 / 0.48 ns (tt, ss_cold, ss_hot, ff_hot; was 0.69 / 0.84 /
  0.78 / 0.56), the well's forward bias up to 0.19 V at turn-off (was 0.14 V, at the start of
  tracking; row sw_well_forward, at most 0.3 V). Its CI run (4612349) met every row but one:
  adc_power, the gate form at its 2 ns largest step, read codes 0, 291, 340, 1186, 909, 1115
  (code_error 517 LSB) and 36.3 uA of core current on vdd instead of 21.2; re-run with the
  switches' nodes saved (scratch copy to 3.2 us), at conversion 1 (vinp 0.4 V, tt) the P side's
  latch had flipped back after the kick (px 1.33 V, q 1.06 V half a nanosecond after sample fell,
  then px 0.64 V, q 0.98 V, gate 1.85 V through hold). (2) The switch as drawn before was
  restored (0dc041a); its CI run missed the new row sw_hold_off_mismatch at a 10 ps step: draws 6
  and 9 at tt (vin 0.3 V) and at ff_hot (vin 0.3 and 0.35 V, the latter inside full scale) held
  the gate at 1.80 to 1.84 V in hold, so the old switch stays on in hold in some draws, and not
  through the step. (3) A scratch copy of 4612349's adc_power deck with a time point every 50 ps
  through each of its eight turn-offs (the 2 ns step elsewhere) converted right with MQC on sx:
  codes 85, 291, 497, 703, 909, 1115, core current 21.19 uA, supply 47.80 uA; so that miss was
  the step. Kept: MQC on sx (it met sw_hold_off_mismatch on all 80 draws in 4612349's run: at
  most 10 mV), and adc_power with those time points (benches/adc_power.sp): on 9f472a0,
  `signoff sim signoff/naksar.toml adc_power --corner tt` gave the same six codes, 47.80 uA of
  supply and 11.04 uA of logic, in 36 minutes of one thread.
- What is left: the race keeps some margin only; q reaches about vdd - Vt through MQC, about where
  MQA turns off. A stronger finish of q (MQP) or keeping px from q while the kick lands would
  widen it; not done in this issue.
- Row added: sw_hold_off_mismatch (benches/sw_hold.sp): 20 mismatch draws at every corner, vin 0.3
  to 1.5 V, the main switch's gate at most 0.1 V from 10 to 100 ns after sample falls, at a 10 ps
  step. It is the row that found the old switch's fault in (2).

## CI over its 90 minutes
- Seen: the CI run of 26c1811 took 5789 s on 8 cores (the issue allows 90 minutes); the benches'
  own times summed to 43,200 s of ngspice, of which comp_offset's 240 runs were 11,300 s and
  comp_parts' 40 runs 3,800 s.
- Cause: each bisection step of comp_offset and comp_parts simulated 62.5 ns of precharge at the
  0.05 ns step before its one decision, from an operating point that is already the precharged
  state, and ran 12 halvings (a 0.01 mV bracket against a 6 mV row); comp_parts swept the preamp's
  zero at 0.02 mV over +-10 mV (1001 operating points, 93 s of its run).
- Fix: the decision at 10 ns, read 61.5 ns later as before, and 10 halvings (0.039 mV): on 6 draws
  over the corners and both common modes the trip points moved 0.015 mV at most, a run 38 s
  instead of 64 s (one thread, tt). comp_parts' sweep at 0.1 mV: the same preamp offset and gain
  to the printed digit on a tt draw, 21 s instead of 93 s. comp_decide keeps its 12 halvings, as
  the model reads decisions at 0.1 mV overdrive from its trip point. The CI run of 4612349, with
  these and the new row sw_hold_off_mismatch (80 runs), took 4681 s.

## The model: its gain 0.16% under the transistors' at model_sndr's settings (design review D1)
- Seen: the model with model_sndr's block settings (Q(Vd) on 3 points, -1.2, 0 and 1.2 V, at a 1 ns
  step), noise off, converted -1.1, -1.0, -0.6, -0.2, 0.2, 0.6, 1.0 and 1.1 V at tt to 34, 86, 291,
  497, 703, 909, 1114, 1166, against the transistors' 33, 85, 291, 497, 703, 909, 1115, 1167 (adc_dc
  and adc_range in the CI run of 4612349): 1 LSB apart at four of the eight, gain 514.41 against
  515.21 codes/V (least-squares line through the eight). A scratch command bench running
  model_bench.py's block stage and the model on those inputs, in a throw-away configuration that
  includes signoff/naksar.toml, on the tree of d08bae0. model_match, which took Q(Vd) at 0.1 ns on
  adc_dc's six inputs, had read 0 LSB.
- Cause: not the circuit but the measure. sample_qv's held top plate at 599 ns, before the forcing,
  was the same at both steps (P side at Vd = -1.2 V: 0.309345 V at 1 ns, 0.309352 V at 0.1 ns); the
  charge read from the forcing current was not. ngspice's `meas tran ... integ` (com_measure2.c,
  measure_rms_integral) sums by Simpson's 3/8 and 1/3 rules wherever neighbouring time steps are
  equal, by trapezoids elsewhere, while each step of the transient (ngspice's default method,
  trapezoidal) moves the trapezoid of the current; at a step that is coarse against the forcing
  switch's 2.3 ns the Simpson sum is not the charge moved. An RC alone (11.5 pF from 0.3 to 0.9 V through sample_qv's 200 ohm
  switch) read 6.842 pC at a 1 ns step and 6.899 pC at 0.1 ns against 6.900 pC, where integ() of
  the same saved current read 6.900 pC at 1 ns (ngspice 45, a scratch deck). sample_qv's deck at
  tt, 3 points (scratch copies through signoff's tt header): slope 11.4098 pF at 1 ns and 11.4290 pF
  at 0.1 ns with `meas integ`, 11.4300 and 11.4301 pF with integ(); time points every 20 ps through
  600-602 ns gave 11.4136 pF, through 600-610 ns 11.4261 pF, and reltol 1e-4 gave 11.4146 pF. The
  slope's move with the step in "The model's block stage: sample_qv at a coarse time step" above
  was this measure.
- Fix: the model's copies of sample_qv take each side's charge as integ() of the saved current,
  read at 600 and 800 ns (benches/model_bench.py, MEASURES); the step, the points and the block
  stage's time are unchanged. With it the model at model_sndr's settings gave the transistors'
  eight codes, gain 515.21 codes/V both (the same scratch bench). model_match now takes those
  settings and compares the eight inputs, none a point of Q(Vd), with a transistor run of its own
  (benches/model_match.sp: adc_dc's circuit and timing, ten conversions). sample_qv's own row still
  reads `meas integ`, at its 0.1 ns step, where the two measures differ by 1e-4 of the slope.

## The logic: the RTL bench alone cannot see a decision taken two ways (design review D4)
- Seen: the RTL bench's new case cmp_at_edge (cmp turned 1 to 3 ps before, on, and 1 to 3 ps after
  the rising edge that ends a decision, both ways) passed on the RTL of d08bae0 too, where cmp went
  into 48 flip-flops of the synthesized netlist, the 28 plate registers and the sum's and the
  code's through the adder (flow/cmp_flops.py on that tree's `make synth` netlist).
- Cause: in a simulation without delays every flip-flop takes cmp at the same instant; a decision
  split between flip-flops needs their different paths and setup windows, which neither the RTL
  nor the gate bench's functional cell models hold.
- Fix: the count itself is the check: rows logic_cmp_flops (the synthesized netlist) and
  flow_cmp_flops (the routed one) want 1, sar_ctrl's dec. The case stays, as the check that the
  plates and the code agree however dec takes an edge-time change.

## naksar_comparator drawn: the loads lost their RPM layer in the comparator's GDS
- Seen: the first drawn naksar_comparator (the two cells placed by layout/naksar_core.tcl, one
  Magic run writing all three GDS files) failed LVS in `signoff run signoff/drawn.toml --only
  drc,lvs,pex`: "res_generic_po: 3 in the layout, 0 in the schematic; res_high_po: 0 in the
  layout, 3 in the schematic" (RDLY, RLP, RLN), while naksar_preamp.gds of the same run passed.
- Cause: Magic writes a cell's GDS rightly only once a session. The RPM layer (86/20), which the
  tech file makes by bloat-all from the resistor's body, is missing from the resistor cells the
  second time they are written: a scratch run writing naksar_preamp.gds twice in one session gave
  10 RPM shapes in the first file and none in the second.
- Fix: the script draws all three cells and writes the one NAKSAR_CELL names; `make layout` runs
  it once for each cell. naksar_preamp.gds is then the same layout as before (KLayout's
  LayoutDiff), and the comparator's passes LVS. The same bloat-all makes the deep n-well's NWELL
  (rpw dnwell), so a script that writes two cells with such a well in one session would lose it.

## naksar_comparator drawn: the route took the preamp's last bandwidth; the preamp resized
- Seen: naksar_comparator drawn as placed (the latch over the preamp, its inputs dropping 3.4 and
  5.2 um in metal2 onto the outputs, the supplies strapped) and simulated as one flat extraction,
  the preamp's sizes of d08bae0: the route and straps added 1.75 fF of wiring (wiring_fF 268.1
  against 208.3 + 58.1 for the cells apart), far from the review's 5 fF, but the margins the issue
  asks for (5%: at least 31.5 MHz, at most 617 fF) were not there before it either. With `signoff
  sim signoff/naksar.toml BENCH --corner C` (tt / ss_cold / ss_hot / ff_hot): preamp_ac
  bw_089_mhz 38.57 / 35.66 / 30.14 / 43.92 (30.41 at ss_hot without the route), bw_099_mhz 38.88
  / 35.88 / 30.18 / 44.02; top_plate cp_max_ff 518.0 / 471.4 / 633.3 / 549.8; comp_decide
  t_decide_ns 0.918 / 2.529 / 2.943 / 0.647; comp_parts at tt, 40 seeds: preamp alone 0.974 mV,
  latch alone 4.08 mV (the flat extraction deals the seeds anew; 0.970 and 4.51 before).
- Cause: the bandwidth is the outputs' pole, 88 kohm against the outputs' capacitance. The top
  plate's largest figure, at ss_hot and input CM 1.125 V, is the pair near triode: the loads (R
  high at ss_hot) drop 1.0 V, so the outputs sit at 0.67 V under a gate at 1.125 V, and the
  gate-drain capacitance times the gain grew the top plate from 507 fF at CM 0.99 V to 633 fF.
- Tried (scratch runs: the drawn comparator's extracted netlist with the sizes changed in it,
  through the preamp_ac and top_plate decks of the runs above; bandwidth at ss_hot, CM 0.89 V;
  top plate and gain at their worst corner):
  1. Tail 25 uA (MT 50/2), loads 0.8 times as long, so the same drop: 38.0 MHz, gain 11.37, but a
     top plate of 663 fF at ss_hot: the same outputs' level with more current in the same pair
     brought it nearer triode. The pair at W/L 20 (26.8/1.34, the same area) as well: 37.0 MHz,
     670 fF.
  2. The pair at W/L 36 (36/1, the same 36 um2 for the offset, near weak inversion, so its gm/Id
     keeps the gain with less drop across the loads), tail 25 uA, loads 0.70 times as long: 546 fF
     at ss_hot (out of triode) but 581 fF at ff_hot (the wider pair's overlap, times the gain, less
     than CN takes back), gain 11.27; with CN1 and CN2 at 2.5 um: 555 fF at ff_hot, 37.0 MHz.
  3. The same pair, CN at 2.5 um and the tail kept at 20 uA (loads 0.9 times as long): 28.9 MHz:
     the current is what buys the bandwidth.
- Fix: the pair 36/1 (four fingers of 9 um), the tail 25 uA by MB 16/2 (MT 40/2 kept, so the
  mirror is 2.5:1 and fits the drawn rows; its Vdsat rises, the pair's Vgs falls), loads of
  eight 0.69 x 16.0 um strips (64.5 kohm at tt), CN1 and CN2 2.7 x 2.7 um; the pair's rows, the
  loads and CN redrawn (layout/naksar_core.tcl), and the vdd line in metal3 moved from over row
  1's drains to over its tap. Scratch run of these sizes on the old drawing: 35.3 MHz, 534.5 fF,
  gain 11.52. Drawn and extracted (`signoff sim signoff/naksar.toml BENCH --corner C`, tt /
  ss_cold / ss_hot / ff_hot):
  - preamp_ac bw_089_mhz 42.72 / 41.56 / 34.01 / 48.48, bw_099_mhz 43.30 / 42.01 / 34.79 / 48.63;
    gain_089 14.89 / 18.01 / 14.30 / 11.51, gain_099 15.08 / 18.24 / 14.33 / 11.66, gain_1125
    15.25 / 18.39 / 13.98 / 11.81; cin_ff 148.9 / 75.3 / 110.5 / 197.9 fF.
  - top_plate cp_max_ff 487.3 / 414.1 / 478.1 / 535.6 (ss_hot: 444.1 / 448.1 / 478.1 at CM 0.9 /
    0.99 / 1.125 V): ff_hot now sets it, 81 fF under 617 for the drawn switch's junctions and
    wiring.
  - comp_decide t_decide_ns 0.820 / 1.542 / 1.710 / 0.621 (the preamp's outputs sit 0.06 to 0.1 V
    higher, where the latch is faster); latch_decide t_latch_ns 0.788 / 1.215 / 1.301 / 0.608.
  - preamp_noise vn_in_mv 0.136 / 0.119 / 0.161 / 0.183, rload_frac_pct 3.26 / 2.23 / 3.06 / 4.29;
    preamp_headroom headroom_min_mv 107.1 / 77.7 / 111.0 / 141.0; preamp_iq i_on_ua 33.99 /
    33.56 / 34.35 / 34.88 (row 40), i_off_ua at most 0.39; preamp_iso settle_err_pct at most
    0.049, its delays as before.
  - comp_parts at tt, 40 seeds: preamp alone 0.741 mV, latch alone 4.33 mV.
  - comp_offset, 40 seeds, mean +- 3 sigma (`--samples 40`, which at each corner also ran the CM
    0.89 and 0.99 V draws): tt -2.27 to +2.07 mV (0.89 and 0.99 V: -2.27 to +2.07), ss_cold -2.21
    to +2.06 (-2.21 to +2.07), ss_hot -2.30 to +2.10 (-2.30 to +2.10), ff_hot -2.47 to +2.19
    (-2.47 to +2.19); before, -3.24 to +2.79 at tt and -3.49 to +2.92 at ff_hot. One run of the
    deck at tt, one thread: 17.0 s against 24.4 to 26.2 s for the sizes of d08bae0 (the same
    draw, back to back).
  - Benches that hold the comparator through naksar_core, at tt: adc_dc's codes as before (85,
    291, 497, 703, 909, 1115; 0 V to 600), sample_qv qv_departure_lsb 0.057.

## naksar_comparator drawn: sample_order's probes of the preamp through naksar_core
- Seen: with the comparator simulated as one flat extraction, `signoff sim signoff/naksar.toml
  sample_order --corner tt` stopped: "no such vector as ov_shn" and 16 more.
- Cause: signoff maps a probe of an inner net of a cell that the deck itself instantiates to the
  flat netlist's name (preamp_headroom's v(x1.xpre.tail) runs as v(x1.xpre_tail)), but not one
  through a level that the deck includes: sample_order reaches the preamp's iso, isob, sh, shb, gp
  and gn through naksar_core (v(xcore.xcmp.xpre.iso)), which stays as written and names no vector.
- Fix: those probes written with the flat names, v(xcore.xcmp.xpre_iso) and so on (at the merge
  of the drawn switch; the CI run of b2273cb, before it, failed here). A scratch copy so written ran at tt (the comparator
  resized as above, the switch a schematic): order_switch_ns 16.40, order_short_ns 16.80. Under
  `--schematic` the flat names do not exist, so that copy runs only on the extraction.

## naksar_bootstrap: the p-well forward-biased from a stiff source (review D3)
- Seen: a scratch copy of sw_stress with its source at 1 mohm, on the cell of d08bae0: the well's
  forward bias 0.51 V at tt and 0.57 V at ff_hot, about 2 ns into tracking after the 0.3 to 1.5 V
  step (510 ns), and MS's gate 2.15 V (tt) and 2.26 V (ff_hot) above its drain (vout) there.
- Cause: MX (1/0.15) took bb to vin in about 2 ns while the top plate, 11.37 pF through MS, was
  still at the old sample; the gate rides on bb, so it too ran ahead of vout. Through the bench's
  1 kohm the source's own drop held vin, and so bb, back.
- Fix, in three steps (scratch runs of sw_stress at 0 ohm and 1 kohm, ss_cold and ff_hot, on
  hand-edited copies of the netlist): (1) MX 0.42/1, so that bb climbs over some 10 ns: 0.10-0.11 V
  at the start of tracking, but the turn-off now set the figure, bb lifted by the kick and by the
  gate's charge with a weaker hold: 0.18-0.19 V at 0 ohm, 0.22 V at 1 kohm; (2) MCB 24 x 2 um:
  0.14 and 0.12 V at 0 ohm, 0.17 V at 1 kohm; (3) CBK, 3 x 3 um from sy to bb: sy falls a stage
  before the kick, so bb starts lower by what the kick then adds: 0.03-0.04 V at 0 ohm and 0.10 V
  at 1 kohm on the schematic. On the drawn switch (b39ff79, `signoff sim signoff/naksar.toml
  sw_stress --corner C`): 0.136 / 0.124 / 0.093 / 0.145 V through 1 kohm and 0.097 / 0.101 /
  0.056 / 0.101 V from an ideal source (tt, ss_cold, ss_hot, ff_hot; rows sw_well_forward and
  sw_well_forward_stiff), every device within 1.84 / 1.75 / 1.74 / 1.93 V at both.
- The largest source the IP takes: the settled error at 250 ns grows with the source's time
  constant and with leakage through it (ff_hot): 0.078 LSB at 2 kohm and 0.123 LSB at 2.2 kohm on
  the schematic at ff_hot (scratch); on the drawn switch at 2 kohm 0.029 / 0.029 / 0.047 / 0.068
  LSB (row sw_settle_source_max, 0.1 LSB).

## naksar_bootstrap: the turn-off race removed (review D5)
- The race: CK's kick on px had to flip the gate latch while MQA joined px to q, which sat at bb
  with MCQ's 17 fF until MQC lifted it; the kick's charge went partly into q.
- Removed: MQB (q to bb) is gated by sample itself, so q is cut from bb three stages before sb
  rises, and MCQ is gone, so q is a node of a few fF that nothing holds when the kick lands.
  Shown on scratch copies of the cell: with MQC and MQP both taken out (no lift of q at all) the
  switch still turned off at every corner (sw_hold's deck, nominal: gate at most 4 mV at tt, 12 mV
  at ss_hot); the cell of d08bae0 with MCQ kept and MQC taken out stayed on in hold at ff_hot
  (1.82 V). MQC and MQP stay, for MQA's Vds while px rides at vin + vdd (1.83 V at ss_cold without
  MQC).
- On the way: with MQB on sample at 1 um and no MCQ, sample's edge lifted q 38 mV over vdd at
  ff_hot and px went 0.17 V under vss at ss_cold (MQB 0.42 um); without MCQ's charge bb went 40 mV
  under vss at the start of tracking (MBB's Vgd 1.95 V at ff_hot; CBK gives that charge back); a
  weak sb pull-down to soften the start-of-tracking kick left sb 49 mV under vss (not kept); MQB
  in series with a device on sd1 started tracking too late (ss_hot: the switch never tracked,
  sw_stress's settled error 488 LSB; not kept); MQB and MQP both on sample coupled sample's edge
  into the small q (2.09 V at ff_hot; not kept).

## naksar_bootstrap drawn: a short between gate and bb (LVS)
- Seen: the first draw failed LVS, gate and bb one net: MS's lower gate stub and the p-well tap's
  stub to the bb track ran in metal2 at x = 1.6 and 1.67 um.
- Fix: the tap's stub went; MX's bb strip, already on its way down to the tap, rises to the track.

## naksar_bootstrap drawn: the kick too weak for px's wiring
- Seen: on the first extraction, sw_stress at tt (`signoff sim ... sw_stress --corner tt`, before
  b39ff79) held 556 LSB in hold: after tracking 1.5 V the kick lifted px only 1.0 V above bb, the
  latch did not flip and the switch stayed on.
- Cause: 12 fF of wiring on px (CK then far off under the chain) against CK's 38 fF; the
  schematic with a capacitor on px failed the same way from 10-15 fF at tt, ss_cold and ff_hot.
- Fix: CK 6 x 6 um, placed over the bt well beside px's devices (px's wiring 13 fF, 4.8 of them to
  sb, which helps the kick). The window, a scratch copy of sw_hold that also reads the gate while
  tracking, with a capacitor added on px: on the schematic 4 x 4 um failed at 12 fF, 5 x 5 um
  at 40 fF, 6 x 6 um held to 40 fF and failed to start tracking from 60 fF; the drawn switch
  holds with 40 fF added on px at every corner and fails with 60 fF (turn-off at tt and ss_cold,
  the start of tracking at ss_hot).

## naksar_bootstrap drawn: sx under vss as sample fell
- Seen: on the extraction sx went 70 mV under vss at ff_hot as sample fell (MI1P's Vds 1.97 V,
  over the 1.95 V of the stress rows).
- Cause: about 1.7 fF of wiring from sample to sx, beside the minimum inverter MI1 that drives sx.
- Fix: tracks reordered and MI1's and MI2's gate stubs turned away from their outputs (49 mV
  left); MCX 2 x 1 um and MCXP, a 2 x 1 um pfet on sx, which holds sx while low, where an nfet
  load does not: 1.930 V at ff_hot (MCX doubled alone gave 1.945 V, MI1 doubled 1.953 V).

## naksar_bootstrap drawn: vin coupled to vout in hold
- Seen: the extraction put 2.45 fF between vin and vout, 0.12 LSB of held charge for a 1.1 V step
  of the source in hold against sw_hold_off's 0.1 LSB.
- Cause: 1.54 fF are MS's own strips (the kit's generator, metal1 and li along 5 um fingers, the
  vout strip between the two vin strips); the rest was vout's stub beside vin's.
- Fix: vout leaves its strip at the foot, away from vin's stubs: 1.65 fF, sw_hold_off 0.08 LSB and
  sw_droop 0.081-0.086 LSB (the source moving 1.1 V in hold) at every corner on b39ff79; both
  were at most 0.005 LSB on the schematic. Less metal on the strips (the generator's via
  coverage at 20%) took it to 0.93 fF but leaves li's resistance along the fingers, which a
  capacitance-only extraction does not simulate; not taken.

## naksar_bootstrap drawn: the well's junctions in the extraction
- The schematic's stand-ins (CPW, 50 fF from bb to vdd, and the diode DDN from vss to vdd) went:
  LVS refuses the ideal capacitor, and Magic extracts no device for either junction of the deep
  n-well, only area capacitance (0.12 fF/um2 between p-well and deep n-well, about 10 fF on bb
  here, and the same from the deep n-well to the substrate). The kit's diode_pw2dn gives the
  junction about 0.38 fF/um2 and 0.37 fF/um of edge. A scratch run of the extraction with 50 fF
  more from bb to vdd: the well's forward bias 0.134 V at ff_hot and 0.109 V at ss_cold (0.145 and
  0.124 V without), the stress unchanged, the turn-off and the start of tracking at every corner
  as before: more capacitance on bb only slows its moves.

## CI time: the whole-converter benches at a 0.2 ns largest step
- Seen: in the CI run of b2273cb (4267 s on 8 cores) adc_dc's 14 runs took 7456 s of ngspice (589 s
  the longest), adc_mode 1506 s, adc_range 1413 s and adc_powerup 808 s (four runs each); with the
  drawn switch in every bench adc_dc at tt took about 580 s of one core.
- Cause: their transients ran at the default largest step, tstep (0.2 ns), so that every
  nanosecond of the 16.6 us cost five solutions of the whole converter even while nothing switches.
- Fix: a largest step of 1 ns (`tran 0.2n T 0 1n`; the step control still shortens it at every
  edge) in adc_dc, adc_range, adc_mode, adc_powerup and model_match. Checked against the 0.2 ns
  step on the drawn switch and comparator (scratch runs of the merged switch, one bench at one
  corner): the same codes at all four corners for adc_dc (85 ... 1115 and 600 at tt; 87 ... 1113
  at ss_cold and ss_hot; 81 ... 1119 at ff_hot), adc_range (33 / 1167, 36 / 1164, 36 / 1164,
  30 / 1171, and 0 / 1200 at +-1.2 V), adc_mode (next_code_diff 0, codes 791 / 790 / 790 / 792)
  and adc_powerup (first_code_diff 0); on adc_dc's mismatch draws the same codes at tt (draws 1 to
  3) and ss_cold (draw 1; draws 2 and 3 at 0.2 ns were not finished). A run costs about a third:
  adc_dc 210 s instead of 580 s, adc_range 120 s instead of 340 s, adc_mode 110 s instead of
  375 s, adc_powerup 70 s instead of 230 s (tt). model_match at 1 ns (`signoff sim
  signoff/naksar.toml model_match --corner tt`): the same nine transistor codes (33, 85, 291, 497,
  703, 909, 1115, 1167 and 600) and gain (515.211 codes/V) as at 0.2 ns, its whole bench 286 s
  instead of about 570 s.

## Time points through the turn-off: still needed at a coarse step, for the charge (review D5)
- Question: the time points that sample_qv (its model copies at 1 ns) and adc_power (2 ns) put
  through each turn-off were added for the race inside the old switch; with the race removed, the
  review asks that benches keep them only where a coarse step needs them.
- Run: model_sndr at ss_cold, 20 draws (`signoff sim signoff/naksar.toml model_sndr --corner
  ss_cold -j 3`), on this tree and on a scratch copy without vtpts in sample_qv.sp (drawn switch
  and comparator). Every draw's switch turned off at the 1 ns step without them, but the SNDR fell
  in 17 of 20 draws, by up to 0.30 dB (draw 6: 61.59 dB with, 61.29 dB without; worst of 20 61.41
  against 61.29 dB); in draw 6 the N side's charge at Vd = 0 read 2.4 fC (0.09 LSB) apart, and
  the fitted Q(Vd)'s departure 0.10 against 0.23 LSB. The turn-off's charge into the top plate
  moves within a nanosecond, which a 1 ns step integrates badly.
- Kept: sample_qv's time points, now argued by the charge (its header). adc_power: see the next note.
- adc_power (2 ns step): on a scratch copy of 0009b18 without its eight turn-offs' time points
  (`signoff sim signoff/naksar.toml adc_power --corner tt`), all six measured conversions done and
  their codes exact (85, 291, 497, 703, 909, 1115; code error 0), supply 53.36 uA, logic 11.28 uA,
  1900 s. Its rows read codes within 2 LSB and currents, which a charge error of 0.1 LSB in one
  turn-off does not move: taken out. The same deck with them, on 0009b18 (the same command, run
  beside the CI run of 76b8d41): the same codes, supply 53.34 uA, logic 11.28 uA (2585 s on a
  machine more loaded than the first run's, so the two times do not compare): the supply moved by
  0.04%.

## sw_stress: replicas of the whole width for devices drawn as fingers
- Seen: reading the change at the end of issue 12: sw_stress's threshold replicas of MCB, MIP and
  MD2P had the schematic's widths (24, 16 and 6 um), while the drawing, and so the extraction that
  the bench simulates, has them as parallel devices of 4, 4 and 3 um, which the kit's model puts
  in other width bins (another vth for the gate-to-bulk reading).
- Fix: one finger's width for each of the three replicas. Re-run at every corner (`signoff sim
  signoff/naksar.toml sw_stress -j 6`): every row the same to the printed digit (sw_vgb_nochan
  1.7376 to 1.9301 V, as in the CI run of 76b8d41).

## naksar_cdac drawn: the MIM's spacing rules set the unit's pitch
- Seen: a first array of the kit's 2 x 2 um units at 5.1 x 2.7 um with five metal2 tracks in each
  column's gap: Magic's full rules flagged capm.2a (MIM to MIM 0.84 um; 0.7 between rows),
  capm.11 (a MIM 1.34 um from any metal3 of another plate: every neighbouring unit's plate, and
  the metal3 tab that carries each unit's via2), and metal2 spacing at the via pads (0.4 um pads on
  tracks 0.42 apart).
- Fix: the pitch from the rules, 5.5 um across (the tab ends 1.375 from the next MIM) and 3.6 um up
  (1.4 from the next row's plate); narrow via2 pads (0.28 um, as the tracks). The kit's KLayout
  deck writes its MIM rules on metal2 and via2 (capm.2b, capm.3, capm.11 there): no metal2 touches
  a MIM's footprint, so both decks pass. The array is 30,636 um2 a side, the MIM 4 um2 of each
  19.8 um2 place.

## naksar_cdac drawn: the top plate's via4 over the unit's via3, and metal3's least area
- Seen: Magic refused a via4 drawn on a unit's top-plate pad ("can't overlap those layers"): the
  generator's via3 array fills the pad; and the driver outputs' via stacks had 0.11 um2 of metal3
  (0.24 the least).
- Fix: each column's strap runs 2.5 um on into the gap above the top row, where its via4 takes it
  up to the metal5 bar; a 0.5 x 0.5 um metal3 pad on each stack.

## naksar_cdac_drv drawn: three on the way (the driver row's script)
- MRP0 drawn twice as wide: the generator's w is one finger's width, the schematic's W the total;
  w = W / nf.
- metal1 spacing: the NMOS drains' metal1 0.10 um from the vss rail (0.14); the NMOS row and every
  band above it raised by 0.05 um.
- b[k] open in LVS: the via joining b to the pre-driver's gates was centred half a grid step off
  the 5 nm grid, its via1 rounded to 0.255 um and Magic wrote no cut; its centre snapped to 10 nm.

## dac_cap: ngspice has no sum()
- Seen: the weights' errors against their nominal took the side's unit as sum(wp)/1200: ngspice 45
  stopped on "no such function as sum".
- Fix: mean(wp) x 14 (14 weights).

## dac_charge on the drawn array: its bit patterns were computed for the schematic's unit
- Seen: `signoff sim signoff/naksar.toml dac_charge --corner tt` on the drawn DAC: i_ref_ua 7.75
  (row at most 6) and resid_max_mv 5.43 (at most 1.9). Its bit lines were precomputed decisions for
  a unit of 9.245 fF and 0.33 pF beside the array; the drawn unit is 10.08 fF (the MIM's 8.8 fF and
  0.83 fF of each unit's own fringe, dac_cap at tt) and the array's top plate has 110 fF of its own,
  so the fixed decisions were no longer a search, and the residues grew with the charge they moved.
- Fix: benches/dac_charge_patterns.py, the plan's search on the charge model, which gives the deck's
  old lines exactly for 9.245 fF and 330 fF; its lines for the drawn array in the deck.

## dac_reference_current on the drawn DAC: three attempts, still over the plan's 6 uA
- Seen: dac_charge at tt (`signoff sim signoff/naksar.toml dac_charge --corner tt`, patterns
  recomputed for the drawn unit): 7.75 uA from vref against the plan's budget of 6 uA; the
  schematic's DAC with the same patterns (`--schematic`) 5.36 uA.
- Where it goes (the same run's deck by hand on edited copies of the extraction): without every
  wiring capacitance of the DAC but those to the top plate (the units' own fringe, part of the
  weights) 5.86 uA; without the capacitance between bottom plates of different weights 6.25 uA;
  without the bottom plates' capacitance to the substrate 7.37 uA. A coupling between two bottom
  plates is charged from vref when either moves while the other sits at vref or at 0, on rising and
  falling steps, so it costs more than the same capacitance to the substrate.
- Attempt 1: the tracks of a column as far apart as its five places allow (0.56 um instead of
  0.14): 7.58 uA. The lateral coupling was not the main part.
- Attempt 2: the last place (under no plate, only under the tabs of its own units) for the weight
  whose track passes the most units of other weights, the metal3 tab only where a via needs it:
  7.46 uA.
- Attempt 3: the tracks on metal1 instead of metal2, further from the plates they pass under:
  7.35 uA (the best, kept).
- Analysis: the weights with their fringe alone, 5.86 uA, leave 0.14 uA for every bottom-plate
  wire and plate of a 1200-unit array; the plates alone over the substrate (0.76 fF a unit in a
  lone generated unit) exceed that. The row stays unmet and pending with 7.35 uA; the converter's
  supply_current (160 uA, locked) is far from it.

## sw_settle_source_max: the switch's benches loaded with the drawn array at its corner
- Seen: the switch's benches held an ideal 11.37 pF (the schematic's array and the wiring estimate)
  at every corner. The drawn top plate is 12.39 pF at tt (12.09 pF of weights, 0.30 pF besides,
  top_plate), and its MIM part follows the kit's MIM corner (2.0 fF/um2 typical, -11% low,
  +11.5% high).
- Changed: a MIM of the 1200 units (m = mult = 1200) and 1.30 pF fixed from vout to vss, so the
  load is the drawn array's at each corner. sw_stress with 2 kohm (`signoff sim
  signoff/naksar.toml sw_stress --corner ss_hot`, then ff_hot): 0.32 LSB at ss_hot (13.7 pF),
  0.048 at ff_hot (11.2 pF); with a fixed 12.39 pF, 0.1045 at ff_hot and 0.0615 at ss_cold.
- Analysis: the error after 250 ns of tracking is about exp(-t / ((Rsrc + Ron) C)); at ss_hot
  (Ron 133 ohm, sw_ron) 0.32 LSB of a 1.1 V step reads as 7.5 time constants of 29 ns, so the
  input tracks for about 220 ns of the 250; 0.1 LSB needs 8.6. With Ron = 0 the same estimate gives
  8.0 time constants, about 0.19 LSB: no switch makes 2 kohm settle at the MIM's high corner in
  that time, so no design attempt was made on the switch.
- Scan (a scratch configuration including naksar.toml, sw_stress at rsrc 1.4, 1.6 and 1.8 kohm,
  ss_hot and ss_cold): 0.0225 / 0.0635 / 0.1535 LSB at ss_hot, 0.0115 / 0.041 / 0.1105 at
  ss_cold: one input's error after its 1.1 V step. A full-scale differential step moves both
  inputs and the code errs by the sum, twice these, so 1.6 kohm does not settle the code within
  0.1 LSB at ss_hot (2 x 0.0635); 1 kohm does at every corner (2 x sw_settle's 0.017 at worst).
  sw_settle_source_max stays at 2 kohm and pending; the datasheet and README give 1 kohm and the
  doubled figures.

## naksar_cdac drawn: the units by the dummy ring are not the units inside
- Seen: the CI run of 0a8fefe: model_sndr 60.51 dB at its worst (ff_hot), a margin of 4.3% on
  58 dB, against 61.27 dB on the schematic's DAC; model_dnl 0.49 LSB. dac_cap at tt had every
  weight within its row (0.5 unit, 0.5%) but the 110 0.148 unit low, the 450 0.095 low, the 69 0.070
  low and the 281 0.061 high. The model on that run's ff_hot figures (model_params.txt of sample 1,
  by hand): 60.69 dB as run, 61.32 dB with the same figures and nominal weights; with each weight
  alone set to nominal, the 450 and the 110 gave back 0.31 dB each.
- Cause: a unit's capacitance depends on where it sits. Scratch runs of dac_cap at tt with the
  weight-1 unit swapped into other places: 10.13 fF inside, 10.69 in the top row (its bottom plate
  near the metal5 bar and the straps' via4 in the gap above), 9.93 in the bottom row (no strap in
  the gap below it), 10.01 in column 29 (no top-plate strap beyond it), 10.13 in column 0. A point
  pair in rows 0 and 39 carries about +0.35 fF, one in columns 0 and 29 about -0.12 fF; the first
  table gave the 110 fifteen units in column 0 and two column ends, the 450 nine ends for its 450
  units. The routes add little: a track run on five rows further in eight columns added 0.2 fF to
  its weight, a metal3 tab under every unit of the 110 0.56 fF.
- Tried: the straps run on 1.0 and 1.5 um into the gap below the bottom row, to make it like the
  rows inside: worse (the 110 -0.161, the 450 -0.121), as the top row's excess then stood alone.
- Fix: the table's segments in the order drawn, each weight's share of the column ends and of
  column 0 near its size (layout/naksar_cdac.tcl, the table's rules). dac_cap at tt: every weight
  within 0.039 unit (the 450), the 110 -0.018; rows dac_weights_small 0.032 units and
  dac_weights_large 0.029% at worst over the corners (`signoff sim signoff/naksar.toml dac_cap`).
  model_sndr at ff_hot (`signoff sim signoff/naksar.toml model_sndr --corner ff_hot`): 61.15 to
  61.32 dB over the 20 draws; model_dnl at tt 0.35 LSB at worst; dac_reference_current 7.38 uA
  (7.35 before; pending).

## make layout kept a drawn cell's old GDS when its script failed
- Seen: an edit of layout/naksar_cdac.tcl with a stray brace: Magic stopped at the parse error
  but exits 0 in batch, and the rule's check (`test -s` on the GDS) found the GDS of the run
  before, so `make layout` passed and the benches ran on the old array.
- Fix: every drawn cell's rule deletes its GDS (the array's also its map) before Magic runs, as the
  comparator's cells' rule already did; a script that stops now leaves no GDS and make fails.

## The extracted array in the whole-converter benches: what it costs
- Measured: adc_range at tt (`signoff sim signoff/naksar.toml adc_range --corner tt`) on the
  assembled core's flat extraction, 52 s, against 35 s on the schematics (the same command with
  `--schematic`); one run each, on an otherwise idle machine. The extraction holds the 2400 units as
  2400 instances of the kit's MIM (each its own mismatch draw, as dac_c450_mismatch needs) and 1118
  wiring capacitors.
- Done: nothing was merged or left out; the units stay separate instances, so the MIM's mismatch
  acts per unit. The CI run of 40eb589 took 1734 s on 8 cores (1377 s in that of e89f390, before the
  DAC was drawn); its longest bench is adc_power, 1071 s, the logic's gates on transistors.
