naksar model_match: the whole converter on transistors at the eight inputs of model_match
* Run by benches/model_bench.py (bench model_match), not by signoff alone: the transistor half of the
* locked row model_vs_transistors, which compares these raw codes with the model's on the same
* inputs. The inputs are adc_dc's six (-1.0, -0.6, -0.2, 0.2, 0.6, 1.0 V) and adc_range's -1.1 and
* +1.1 V, none of them a point of the model's Q(Vd) (-1.2, 0 and +1.2 V at model_sndr's settings).
* The circuit, source and timing are adc_dc's: clk rises at 125 ns + n x 125 ns; en rises at 200 ns
* (clock low); start is held high, so conversion k samples from 500 ns + k x 2 us and its done rises
* at 2.5 us + k x 2 us. Conversion 0 is a first conversion at 0 V; conversions 1 to 8 take -1.1,
* -1.0, -0.6, -0.2, 0.2, 0.6, 1.0 and 1.1 V, conversion 9 takes 0 V. Each input changes during
* decision 1 of the conversion before the one that samples it, 25 ns after the clock's rising edge
* (a source breakpoint on a clock edge stalled the transient: docs/failures.md). Ten conversions,
* two more than adc_dc's eight.
* Prints a line "conversion K: vd VD V, code C" for K = 1 to 9, VD read from the source 50 ns before
* sample falls, the code 60 ns after done rises (while done is high).
* Source: 0.9 V +- Vd/2 through 1 kohm a side; bias 10 uA; vref from the corner.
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

vvd vd 0 pwl(0 0 0.9u 0 0.92u -1.1 2.9u -1.1 2.92u -1.0 4.9u -1.0 4.92u -0.6 6.9u -0.6 6.92u -0.2
+ 8.9u -0.2 8.92u 0.2 10.9u 0.2 10.92u 0.6 12.9u 0.6 12.92u 1.0 14.9u 1.0 14.92u 1.1 16.9u 1.1
+ 16.92u 0)
bsp sp 0 v = 0.9 + v(vd)/2
bsn sn 0 v = 0.9 - v(vd)/2
rsp sp vinp 1k
rsn sn vinn 1k

xadc vinp vinn vref ibias clk en start
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done vdd 0 naksar_top

.control
save v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(done) v(vd)
tran 0.2n 20.6u 0 1n
let code = 1024*(v(code10) gt 0.5) + 512*(v(code9) gt 0.5) + 256*(v(code8) gt 0.5) + 128*(v(code7) gt 0.5) + 64*(v(code6) gt 0.5) + 32*(v(code5) gt 0.5) + 16*(v(code4) gt 0.5) + 8*(v(code3) gt 0.5) + 4*(v(code2) gt 0.5) + 2*(v(code1) gt 0.5) + (v(code0) gt 0.5)
* conversion k: its input 50 ns before sample falls (0.7 us + k x 2 us), its code 60 ns after done
* rises (2.56 us + k x 2 us)
let k = 1
while k <= 9
  let t_vd = 0.7e-6 + k*2e-6
  let t_code = 2.56e-6 + k*2e-6
  meas tran vd_k find v(vd) at=$&t_vd
  meas tran code_k find code at=$&t_code
  echo "conversion $&k: vd $&vd_k V, code $&code_k"
  let k = k + 1
end
.endc
.end
