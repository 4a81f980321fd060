naksar adc_range: full scale and over-range at every corner (design-review R5)
* +-1.1 V must convert inside codes 10 to 1190 at every corner (the top-plate parasitic does not
* scale with the MIM, which falls 19% at ff_hot); +-1.2 V, beyond full scale, must give 1200 and 0,
* never a wrapped code. Timing as adc_dc: clk rises at 125 ns + n x 125 ns, en rises at 200 ns,
* start held high; conversion k samples from 500 ns + k x 2 us and its done rises at 2.5 us + k x 2 us.
* Conversion 0 takes 0 V, then +1.1, -1.1, +1.2 and -1.2 V; each input changes 25 ns after the
* clock edge that starts decision 1 of the conversion before. Source: 0.9 V +- Vd/2, 1 kohm a side.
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
ven en 0 pwl(0 0 200n 0 200.2n {vdd})
vstart start 0 {vdd}
vvd vd 0 pwl(0 0 0.9u 0 0.92u 1.1 2.9u 1.1 2.92u -1.1 4.9u -1.1 4.92u 1.2 6.9u 1.2 6.92u -1.2)
bsp sp 0 v = 0.9 + v(vd)/2
bsn sn 0 v = 0.9 - v(vd)/2
rsp sp vinp 1k
rsn sn vinn 1k

xadc vinp vinn vref ibias clk en start
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done vdd 0 naksar_top

.control
save v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)
tran 0.2n 10.6u 0 1n
let code = 1024*(v(code10) gt 0.5) + 512*(v(code9) gt 0.5) + 256*(v(code8) gt 0.5) + 128*(v(code7) gt 0.5) + 64*(v(code6) gt 0.5) + 32*(v(code5) gt 0.5) + 16*(v(code4) gt 0.5) + 8*(v(code3) gt 0.5) + 4*(v(code2) gt 0.5) + 2*(v(code1) gt 0.5) + (v(code0) gt 0.5)
meas tran code_p11 find code at=4.56u
meas tran code_n11 find code at=6.56u
meas tran code_p12 find code at=8.56u
meas tran code_n12 find code at=10.56u
echo "code_p11 = $&code_p11"
echo "code_n11 = $&code_n11"
echo "code_p12 = $&code_p12"
echo "code_n12 = $&code_n12"
.endc
.end
