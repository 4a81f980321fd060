naksar adc_powerup: the whole converter started from a supply ramp, its first two codes (first-cut review C1)
* Row powerup_first_code (adc_powerup.first_code_diff <= 1 LSB at every corner): the first code after
* power-up against the second, the same input converted twice. Printed: code_first, code_second,
* first_code_diff = |code_first - code_second|.
* No operating point: `uic` and no .ic, so every node starts at 0 V, as on a chip that is switched on;
* the benches that start from the operating point begin with the bootstrap's gate latch half-way.
* Supply: vdd and vref ramp from 0 V at 30 ns to their corner values at 2.03 us (2 us); the bias
* current (10 uA into ibias), start and the clock's high level follow vdd, as the rest of the chip
* would. The logic's output bridges (naksar_top) swing to the corner's vdd from t = 0; the logic is
* held in reset by en low through the ramp, so its outputs sit at their reset levels (sample, len
* low; the bottom plates' controls at their start levels).
* Timing: clk rises at 125 ns + n x 125 ns; en rises at 2.72 us (clock low, 32.5 ns after a falling
* edge, 30 ns before a rising one); the logic takes en's rise through two flip-flops, so the first
* conversion samples from 3.0 us and its done rises at 5.0 us; the second (start high) samples from
* 5.0 us and its done rises at 7.0 us. Each code is read 60 ns after its done rises. The ramp's ends
* (30 ns, 2.03 us) sit 30 ns or more off the clock's edges (docs/failures.md: a breakpoint on a
* clock edge stalled a transient).
* Input: Vd = +1.0 V (0.9 V +- Vd/2 through 1 kohm a side), present from t = 0: the first sample
* takes the top plates from where the ramp left them (the DAC's bottom plates rise with vdd) to
* 1.4 V and 0.4 V.
* Step: the largest time step is 1 ns (the step control shortens it at every edge); at the default
* 0.2 ns the codes were the same at every corner, and on four of adc_dc's mismatch draws
* (docs/failures.md, CI time).
.include $ROOT/spice/naksar_comparator.spice
.include $ROOT/spice/naksar_sampler.spice
.include $ROOT/spice/naksar_analog.spice
.include $ROOT/spice/naksar_core.spice
.include $ROOT/spice/naksar_top.spice

vdd vdd 0 pwl(0 0 30n 0 2.03u {vdd})
vref vref 0 pwl(0 0 30n 0 2.03u {vref})
* 10 uA of bias, scaled with the supply during the ramp
bbias vdd ibias i = 10u * v(vdd) / {vdd}
vclk0 clk0 0 pulse(0 1 125n 0.2n 0.2n 62.3n 125n)
bclk clk 0 v = v(clk0) * v(vdd)
ven en 0 pwl(0 0 2.72u 0 2.7202u {vdd})
bstart start 0 v = v(vdd)

vvd vd 0 1.0
bsp sp 0 v = 0.9 + v(vd)/2
bsn sn 0 v = 0.9 - v(vd)/2
rsp sp vinp 1k
rsn sn vinn 1k

xadc vinp vinn vref ibias clk en start
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done vdd 0 naksar_top

.control
save v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)
tran 0.2n 7.2u 0 1n uic
let code = 1024*(v(code10) gt 0.5) + 512*(v(code9) gt 0.5) + 256*(v(code8) gt 0.5) + 128*(v(code7) gt 0.5) + 64*(v(code6) gt 0.5) + 32*(v(code5) gt 0.5) + 16*(v(code4) gt 0.5) + 8*(v(code3) gt 0.5) + 4*(v(code2) gt 0.5) + 2*(v(code1) gt 0.5) + (v(code0) gt 0.5)
meas tran code_first find code at=5.06u
meas tran code_second find code at=7.06u
let first_code_diff = abs(code_first - code_second)
echo "code_first = $&code_first"
echo "code_second = $&code_second"
echo "first_code_diff = $&first_code_diff"
.endc
.end
