naksar_cdac capacitance: every weight of both DAC sides, by small-signal AC at 1 kHz (where the drivers' R C of a few ns is 1e-5 of a period)
* Two naksar_cdac instances, the P and N sides as naksar_core has them, so that each side has its own
* mismatch draw. Each top plate is held by an ideal source (0.9 V) through its own 0 V ammeter, so
* the current measured is that side's DAC alone; the 0.33 pF of top-plate wiring is left out.
* Run 1: AC on both top sources, every bottom plate at AC ground through its driver:
*   ctot = Im(I)/(w Vtop), each side.
* Runs 2 to 15, k = 0..13: AC on vref with only b[k] = 1 (on both sides), so only bottom plate k
*   moves: c_k = Im(I/v(botk))/w, taken against the inner node so the driver's on-resistance drops
*   out. Each is printed as a line "weight k: p C_P fF, n C_N fF" (read by benches/model_bench.py,
*   the model's weights).
* Figures (the P side, as the rows read them): ctot_ff, c450_ff (weight 0), cu_ff = ctot/1200 and
* c450_units = c450/cu.
vdd  vdd  0 {vdd}
vss  vss  0 0
vref vref 0 dc {vref} ac 0
vtopp ntopp 0 dc 0.9 ac 1
vtopn ntopn 0 dc 0.9 ac 1
vmeasp ntopp topp 0
vmeasn ntopn topn 0
* the bits, k = 0 (the 450) to 13 (the 1), each set by the control block
vb0  b0  0 0
vb1  b1  0 0
vb2  b2  0 0
vb3  b3  0 0
vb4  b4  0 0
vb5  b5  0 0
vb6  b6  0 0
vb7  b7  0 0
vb8  b8  0 0
vb9  b9  0 0
vb10 b10 0 0
vb11 b11 0 0
vb12 b12 0 0
vb13 b13 0 0
xdutp topp b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vref vdd vss naksar_cdac
xdutn topn b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vref vdd vss naksar_cdac
.control
* results are kept in variables: each analysis makes a new plot, where earlier vectors are not seen
let bit_high = @vdd[dc]
set bit_high = "$&bit_high"
ac lin 1 1e3 1e3
let cp_ff = abs(imag(i(vmeasp)))/(2*pi*1e3)*1e15
let cn_ff = abs(imag(i(vmeasn)))/(2*pi*1e3)*1e15
set ctot_p = "$&cp_ff"
set ctot_n = "$&cn_ff"
alter vtopp acmag = 0
alter vtopn acmag = 0
alter vref acmag = 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  alter vb$k dc = $bit_high
  ac lin 1 1e3 1e3
  let cp_ff = abs(imag(i(vmeasp)/v(xdutp.bot$k)))/(2*pi*1e3)*1e15
  let cn_ff = abs(imag(i(vmeasn)/v(xdutn.bot$k)))/(2*pi*1e3)*1e15
  echo "weight $k: p $&cp_ff fF, n $&cn_ff fF"
  if $k = 0
    set c450 = "$&cp_ff"
  end
  alter vb$k dc = 0
end
let ctot_ff = $ctot_p
let ctot_n_ff = $ctot_n
let c450_ff = $c450
let cu_ff = ctot_ff/1200
let c450_units = c450_ff/cu_ff
echo "ctot_n_ff = $&ctot_n_ff"
echo "ctot_ff = $&ctot_ff"
echo "c450_ff = $&c450_ff"
echo "cu_ff = $&cu_ff"
echo "c450_units = $&c450_units"
.endc
.end
