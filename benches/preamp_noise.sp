* preamp_noise: the preamp's integrated input-referred noise (.noise, the default solver), in its place
* in the comparator (latch precharged), input CM 0.9 V, sample low, en high.
* Band: 1 kHz to 10 GHz of the differential output noise v(pop, pon), divided by the DC gain; the
* output falls off beyond the preamp's pole, so the upper end adds nothing; below 1 kHz the noise
* is slower than 500 conversions and acts as offset.
* Prints vn_in_mv (mV rms, input-referred), vn_out_mv (mV rms at the preamp output) and gain. The
* deck also writes every noise source's integrated output noise (noise_total.txt) and its density
* at 1 kHz (noise_1k.txt); benches/preamp_noise_parts.py (the bench's post script) finds the load
* resistors' segments in the run's netlist, whatever extraction named them, and prints
* rload_frac_pct: their share (percent of output noise power), which shows that the poly resistors
* make noise in .noise (no 4kT/R is added by hand), and rload_nv: one load's output noise density
* at 1 kHz (nV/rtHz), near sqrt(4kTR) = 33 nV/rtHz at tt (R = 64.5 kohm).
.include $ROOT/spice/naksar_comparator.spice
vdd vdd 0 {vdd}
ib vdd ibias 10u
ven en 0 {vdd}
vsam sample 0 0
vlen len 0 {vdd}
vclk clk 0 {vdd}
vcm cm 0 0.9
vp inp cm dc 0 ac 0.5
vn cm inn dc 0 ac 0.5
x1 inp inn clk en len sample ibias outp outn vdd 0 naksar_comparator
.control
ac dec 10 1e3 1e4
let g = abs(v(x1.pop) - v(x1.pon))
meas ac gain find g at=1e3
set gdc = "$&gain"
noise v(x1.pop,x1.pon) vp dec 20 1e3 1e10 1
setplot noise2
let vout = onoise_total
let vin = vout/$gdc*1e3
let vo = vout*1e3
echo "vn_in_mv = $&vin"
echo "vn_out_mv = $&vo"
print all > noise_total.txt
noise v(x1.pop,x1.pon) vp lin 1 1e3 1e3 1
setplot noise3
print all > noise_1k.txt
.endc
