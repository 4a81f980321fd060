naksar adc_power: supply current at 500 kS/s with the logic's gates on transistors (row supply_current, tt)
* i_supply_ua: the average current from the supply (vdd), the reference (vref) and the bias source
* over six whole conversions at 500 kS/s (clock 8 MHz, start held high), after two conversions of
* settling. The converter is naksar_top_gates: the synthesized logic (303 sky130_fd_sc_hd cells
* from `make synth`, written as the kit's cell subcircuits by `make gates-spice`) and one kit clock
* buffer run on transistors from the same vdd as the analog core, so i_vdd_ua counts the logic.
* The bias source (10 uA) has its own supply so that its share is counted once.
* Also printed: i_vdd_ua, i_vref_ua, i_bias_ua; i_logic_ua, the logic's own share of i_vdd_ua (the
* current through naksar_top_gates' 0 V source vlogic, which feeds the gates and the clock buffer
* from vdd); i_core_ua = i_vdd_ua - i_logic_ua, the analog core's share. The bench's clk, en and
* start sources feed gates only (the core's line buffers and the clock buffer), so what they deliver
* is left out, as from a chip's own logic. What the logic's share leaves out: the kit's cell netlists
* give their transistors no drain and source areas (no junction capacitance) and the synthesized
* netlist has no wiring, so i_logic_ua counts gate and channel charge only (a lower bound).
* Conversions: the logic is held in reset by en low until 200 ns (so its flip-flops do not depend
* on where they settled in the operating point); conversion 0 samples from 0.5 us (0 V), conversion
* 1 from 2.5 us (-1.0 V): these two settle the converter. The six conversions that sample from
* 4.5 us to 16.5 us are measured; their inputs change every conversion across the range (-0.6,
* -0.2, 0.2, 0.6, 1.0, 0.3 V), so that the DAC switches as in use. Timing as adc_dc.
* That the gate form converts while it is measured: n_done, the done pulses of the measured
* conversions (6: at 6.5 to 16.5 us, counted from 4.65 to 16.58 us), and
* the codes of conversions 1 to 6 (inputs -1.0, -0.6, -0.2, 0.2, 0.6, 1.0 V, as adc_dc's), each read
* 60 ns after its done rises (code_1 .. code_6), with code_error_lsb, their largest distance from the
* line through the first and the last, computed as adc_dc computes it.
* Simulation: the logic adds 3856 transistors to the core's 330 or so, each an instance of the kit's
* binned model subcircuit; at the default largest step (tstep, 0.2 ns) the deck ran past signoff's 30
* minutes (docs/failures.md). Here the largest step is 2 ns (the step control still shortens it at
* every edge) and the solver KLU: on a copy of this deck to 1 us the logic's and vdd's average
* currents moved 0.5% and 0.2% from 0.2 ns, and KLU gave the same timepoints and currents as the
* default solver; the d_cosim form of this bench gives 36.820 uA at 2 ns against 36.817 uA at 0.2 ns.
* Run time at tt: 32 minutes (1900 s; `signoff sim signoff/naksar.toml adc_power --corner tt` on a
* copy of commit 0009b18 without the time points, one core of 8 with the machine shared by other
* runs); with them, 48 minutes on commit ddf7e36.
* The kit's cell file below is for a hand run: signoff drops the deck's .include of it and writes the
* cells that the deck uses into the run's cells.spice, each equal to the kit's.
.include $ROOT/spice/naksar_comparator.spice
.include $ROOT/spice/naksar_sampler.spice
.include $ROOT/spice/naksar_analog.spice
.include $ROOT/spice/naksar_core.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/synth/naksar_logic.spice
.include $ROOT/spice/naksar_top_gates.spice

vdd vdd 0 {vdd}
vref vref 0 {vref}
vbsup bsup 0 {vdd}
ibias bsup ibias 10u
vclk clk 0 pulse(0 {vdd} 125n 0.2n 0.2n 62.3n 125n)
ven en 0 pwl(0 0 200n 0 200.2n {vdd})
vstart start 0 {vdd}
vvd vd 0 pwl(0 0 0.9u 0 0.92u -1.0 2.9u -1.0 2.92u -0.6 4.9u -0.6 4.92u -0.2
+ 6.9u -0.2 6.92u 0.2 8.9u 0.2 8.92u 0.6 10.9u 0.6 10.92u 1.0 12.9u 1.0 12.92u 0.3)
bsp sp 0 v = 0.9 + v(vd)/2
bsn sn 0 v = 0.9 - v(vd)/2
rsp sp vinp 1k
rsn sn vinn 1k

xadc vinp vinn vref ibias clk en start
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done vdd 0 naksar_top_gates

* No time points through the switches' turn-offs: the race that needed them is gone from the switch,
* and without them the codes are exact at the 2 ns step (docs/failures.md, time points through the
* turn-off).
* KLU: the same timepoints and currents as the default solver on this deck, 1.8 times as fast (header)
.options klu

.control
save i(vdd) i(vref) i(vbsup) i(v.xadc.vlogic) v(done)
+ v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 0.2n 16.6u 0 2n
meas tran ivdd avg i(vdd) from=4.5u to=16.5u
meas tran ivref avg i(vref) from=4.5u to=16.5u
meas tran ibs avg i(vbsup) from=4.5u to=16.5u
meas tran ilogic avg i(v.xadc.vlogic) from=4.5u to=16.5u
let i_vdd_ua = -ivdd*1e6
let i_vref_ua = -ivref*1e6
let i_bias_ua = -ibs*1e6
let i_logic_ua = ilogic*1e6
let i_core_ua = i_vdd_ua - i_logic_ua
let i_supply_ua = i_vdd_ua + i_vref_ua + i_bias_ua
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_vref_ua = $&i_vref_ua"
echo "i_bias_ua = $&i_bias_ua"
echo "i_logic_ua = $&i_logic_ua"
echo "i_core_ua = $&i_core_ua"
echo "i_supply_ua = $&i_supply_ua"
* done pulses in the window: its rising edges from 4.65 us (conversion 1's done has fallen) to 16.58 us
let done_hi = (v(done) gt 0.9) * (time gt 4.65u) * (time lt 16.58u)
let n_pts = length(done_hi)
let done_up = done_hi[1,n_pts-1] - done_hi[0,n_pts-2]
let n_done = mean(done_up gt 0.5) * length(done_up)
echo "n_done = $&n_done"
let code = 1024*(v(code10) gt 0.9) + 512*(v(code9) gt 0.9) + 256*(v(code8) gt 0.9) + 128*(v(code7) gt 0.9) + 64*(v(code6) gt 0.9) + 32*(v(code5) gt 0.9) + 16*(v(code4) gt 0.9) + 8*(v(code3) gt 0.9) + 4*(v(code2) gt 0.9) + 2*(v(code1) gt 0.9) + (v(code0) gt 0.9)
meas tran code_1 find code at=4.56u
meas tran code_2 find code at=6.56u
meas tran code_3 find code at=8.56u
meas tran code_4 find code at=10.56u
meas tran code_5 find code at=12.56u
meas tran code_6 find code at=14.56u
let vin = vector(6)
let vin[0] = -1.0
let vin[1] = -0.6
let vin[2] = -0.2
let vin[3] = 0.2
let vin[4] = 0.6
let vin[5] = 1.0
let c = vector(6)
let c[0] = code_1
let c[1] = code_2
let c[2] = code_3
let c[3] = code_4
let c[4] = code_5
let c[5] = code_6
let gain = (c[5] - c[0]) / (vin[5] - vin[0])
let code_error_lsb = vecmax(abs(c - (c[0] + gain*(vin - vin[0]))))
echo "code_1 = $&code_1"
echo "code_2 = $&code_2"
echo "code_3 = $&code_3"
echo "code_4 = $&code_4"
echo "code_5 = $&code_5"
echo "code_6 = $&code_6"
echo "code_error_lsb = $&code_error_lsb"
.endc
.end
