naksar adc_mode: en falls mid-conversion and rises in the clock's low phase (design-review R6)
* clk rises at 125 ns + n x 125 ns; en rises at 200 ns; start is held high. Conversions 0 and 1 take
* Vd = 0.37 V (conversion 1's code is the reference). en falls at 5.40 us, in the high phase of
* decision 5 of conversion 2, stays low to 8.72 us and rises in the clock's low phase; the logic takes
* en's rise through two flip-flops, so the next conversion samples from 9.0 us and its done rises at
* 11.0 us. Printed: done_in_cut (1 if done rose between en's fall and that done: the cut conversion
* must give none), next_code_diff (|code after - reference code|), i_off_ua (supply and reference
* current while en is low, 6.0 to 8.5 us) and i_off_bias_ua (the bench's 10 uA bias source, which
* keeps sinking into the ibias pin while en is low).
* Step: the largest time step is 1 ns (the step control shortens it at every edge); at the default
* 0.2 ns the codes were the same at every corner, and on four of adc_dc's mismatch draws
* (docs/failures.md, CI time).
.include $ROOT/spice/naksar_comparator.spice
.include $ROOT/spice/naksar_sampler.spice
.include $ROOT/spice/naksar_analog.spice
.include $ROOT/spice/naksar_core.spice
.include $ROOT/spice/naksar_top.spice

vdd vdd 0 {vdd}
vref vref 0 {vref}
vbsup bsup 0 {vdd}
ibias bsup ibias 10u
vclk clk 0 pulse(0 {vdd} 125n 0.2n 0.2n 62.3n 125n)
ven en 0 pwl(0 0 200n 0 200.2n {vdd} 5.40u {vdd} 5.4002u 0 8.72u 0 8.7202u {vdd})
vstart start 0 {vdd}
vvd vd 0 0.37
bsp sp 0 v = 0.9 + v(vd)/2
bsn sn 0 v = 0.9 - v(vd)/2
rsp sp vinp 1k
rsn sn vinn 1k

xadc vinp vinn vref ibias clk en start
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done vdd 0 naksar_top

.control
save v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(done) i(vdd) i(vref) i(vbsup)
tran 0.2n 11.2u 0 1n
let code = 1024*(v(code10) gt 0.5) + 512*(v(code9) gt 0.5) + 256*(v(code8) gt 0.5) + 128*(v(code7) gt 0.5) + 64*(v(code6) gt 0.5) + 32*(v(code5) gt 0.5) + 16*(v(code4) gt 0.5) + 8*(v(code3) gt 0.5) + 4*(v(code2) gt 0.5) + 2*(v(code1) gt 0.5) + (v(code0) gt 0.5)
meas tran code_ref find code at=4.56u
meas tran code_next find code at=11.06u
meas tran done_max max v(done) from=5.40u to=10.95u
meas tran ioff_vdd avg i(vdd) from=6.0u to=8.5u
meas tran ioff_vref avg i(vref) from=6.0u to=8.5u
meas tran ioff_bias avg i(vbsup) from=6.0u to=8.5u
let done_in_cut = done_max gt 0.5
let next_code_diff = abs(code_next - code_ref)
let i_off_ua = -(ioff_vdd + ioff_vref)*1e6
let i_off_bias_ua = -ioff_bias*1e6
echo "code_ref = $&code_ref"
echo "code_next = $&code_next"
echo "done_in_cut = $&done_in_cut"
echo "next_code_diff = $&next_code_diff"
echo "i_off_ua = $&i_off_ua"
echo "i_off_bias_ua = $&i_off_bias_ua"
.endc
.end
