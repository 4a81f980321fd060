naksar adc_dc: the whole converter on transistors, 6 DC inputs across the range, and 0 V
* Row dc_code_error (adc_dc.code_error_lsb <= 2 LSB at every corner): the largest |code - line| over
* the six inputs -1.0, -0.6, -0.2, 0.2, 0.6, 1.0 V, the line through the first and the last
* (endpoint offset and gain removed). Also printed: each code (code_1 .. code_6) and its distance
* from the line (err_1 .. err_6, LSB), code_zero for 0 V (design-review R1: 600 +- 2) and the
* endpoint gain in codes per volt.
* Timing: clk rises at 125 ns + n x 125 ns; en rises at 200 ns (clock low); start is held high, so
* conversion k samples from 500 ns + k x 2 us and its done rises at 2.5 us + k x 2 us. Conversion 0
* is a first conversion at 0 V; conversions 1 to 6 take the six inputs, conversion 7 takes 0 V.
* Each input changes during decision 1 of the conversion before the one that samples it, 25 ns after
* the clock's rising edge: a source breakpoint on a clock edge stalled the transient (docs/failures.md).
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

vvd vd 0 pwl(0 0 0.9u 0 0.92u -1.0 2.9u -1.0 2.92u -0.6 4.9u -0.6 4.92u -0.2
+ 6.9u -0.2 6.92u 0.2 8.9u 0.2 8.92u 0.6 10.9u 0.6 10.92u 1.0 12.9u 1.0 12.92u 0)
bsp sp 0 v = 0.9 + v(vd)/2
bsn sn 0 v = 0.9 - v(vd)/2
rsp sp vinp 1k
rsn sn vinn 1k

xadc vinp vinn vref ibias clk en start
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done vdd 0 naksar_top

.control
save v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(done) v(vd)
tran 0.2n 16.6u 0 1n
let code = 1024*(v(code10) gt 0.5) + 512*(v(code9) gt 0.5) + 256*(v(code8) gt 0.5) + 128*(v(code7) gt 0.5) + 64*(v(code6) gt 0.5) + 32*(v(code5) gt 0.5) + 16*(v(code4) gt 0.5) + 8*(v(code3) gt 0.5) + 4*(v(code2) gt 0.5) + 2*(v(code1) gt 0.5) + (v(code0) gt 0.5)
* each code is read 60 ns after its done rises, while done is high
meas tran code_1 find code at=4.56u
meas tran code_2 find code at=6.56u
meas tran code_3 find code at=8.56u
meas tran code_4 find code at=10.56u
meas tran code_5 find code at=12.56u
meas tran code_6 find code at=14.56u
meas tran code_zero find code at=16.56u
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
let err = abs(c - (c[0] + gain*(vin - vin[0])))
let code_error_lsb = vecmax(err)
let err_1 = err[0]
let err_2 = err[1]
let err_3 = err[2]
let err_4 = err[3]
let err_5 = err[4]
let err_6 = err[5]
let gain_codes_per_v = gain
echo "code_1 = $&code_1"
echo "code_2 = $&code_2"
echo "code_3 = $&code_3"
echo "code_4 = $&code_4"
echo "code_5 = $&code_5"
echo "code_6 = $&code_6"
echo "code_zero = $&code_zero"
echo "err_1 = $&err_1"
echo "err_2 = $&err_2"
echo "err_3 = $&err_3"
echo "err_4 = $&err_4"
echo "err_5 = $&err_5"
echo "err_6 = $&err_6"
echo "gain_codes_per_v = $&gain_codes_per_v"
echo "code_error_lsb = $&code_error_lsb"
.endc
.end
