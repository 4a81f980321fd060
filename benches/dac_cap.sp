naksar_cdac capacitance: every weight of both DAC sides, by small-signal AC at 1 kHz (where the drivers' R C of a few ns is 1e-5 of a period)
* Two naksar_cdac instances, the P and N sides as naksar_core has them, so that each side has its own
* mismatch draw: the drawn side's extraction (layout/naksar_cdac.tcl), whose 1200 units are 1200
* instances of the kit's MIM, each its own mismatch draw, and whose wiring adds what couples each
* bottom plate's route to the top plate. Each top plate is held by an ideal source (0.9 V) through its
* own 0 V ammeter, so the current measured is that side's DAC alone (the rest of the converter's top
* plate is benches/top_plate.sp's).
* Run 1: AC on both top sources, every bottom plate at AC ground through its driver:
*   ctot = Im(I)/(w Vtop), each side.
* Runs 2 to 15, k = 0..13: AC on vref with only b[k] = 1 (on both sides), so only bottom plate k
*   moves: c_k = Im(I/v(botk))/w, taken against the inner node so the driver's on-resistance drops
*   out. Each is printed as a line "weight k: p C_P fF, n C_N fF" (read by benches/model_bench.py,
*   the model's weights).
* Figures (the P side, as the rows read them): ctot_ff, c450_ff (weight 0), cu_ff = (sum of the
* weights)/1200, the side's unit, c450_units = c450/cu, and ctop_par_ff = ctot - sum of the weights,
* what the array's top plate has besides its weights (its metal over the substrate and the dummy
* ring). Over both sides, each weight against its nominal w_k x cu of its own side:
* w_err_units = the largest |c_k/cu - w_k| of the nine weights under 69 units (k = 5..13), and
* w_err_pct = the largest |c_k/(w_k cu) - 1| x 100 of the five largest (k = 0..4); w_err_tol = the
* larger of w_err_units/0.5 and w_err_pct/0.5, the whole array against its tolerance in one figure.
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
set wlp = ( )
set wln = ( )
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  alter vb$k dc = $bit_high
  ac lin 1 1e3 1e3
  let cp_ff = abs(imag(i(vmeasp)/v(xdutp.bot$k)))/(2*pi*1e3)*1e15
  let cn_ff = abs(imag(i(vmeasn)/v(xdutn.bot$k)))/(2*pi*1e3)*1e15
  echo "weight $k: p $&cp_ff fF, n $&cn_ff fF"
  set wlp = ( $wlp "$&cp_ff" )
  set wln = ( $wln "$&cn_ff" )
  alter vb$k dc = 0
end
* the weights back into vectors of one plot (each ac run made its own), from the lists
let wp = vector(14)
let wn = vector(14)
let i = 0
foreach v $wlp
  let wp[i] = $v
  let i = i + 1
end
let i = 0
foreach v $wln
  let wn[i] = $v
  let i = i + 1
end
let nom = vector(14)
compose nom values 450 281 176 110 69 43 27 17 10 7 4 3 2 1
let cu_ff = (mean(wp)*14)/1200
let cu_n_ff = (mean(wn)*14)/1200
let ctot_ff = $ctot_p
let ctot_n_ff = $ctot_n
let ctop_par_ff = ctot_ff - (mean(wp)*14)
let ctop_par_n_ff = ctot_n_ff - (mean(wn)*14)
let c450_ff = wp[0]
let c450_units = c450_ff/cu_ff
let w_err_units = 0
let w_err_pct = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let ep = abs(wp[$k]/cu_ff - nom[$k])
  let en = abs(wn[$k]/cu_n_ff - nom[$k])
  if en > ep
    let ep = en
  end
  if $k < 5
    let ep = ep/nom[$k]*100
    if ep > w_err_pct
      let w_err_pct = ep
    end
  else
    if ep > w_err_units
      let w_err_units = ep
    end
  end
end
let w_err_tol = w_err_units/0.5
if w_err_pct/0.5 > w_err_tol
  let w_err_tol = w_err_pct/0.5
end
echo "ctot_n_ff = $&ctot_n_ff"
echo "ctop_par_n_ff = $&ctop_par_n_ff"
echo "cu_n_ff = $&cu_n_ff"
echo "ctot_ff = $&ctot_ff"
echo "ctop_par_ff = $&ctop_par_ff"
echo "c450_ff = $&c450_ff"
echo "cu_ff = $&cu_ff"
echo "c450_units = $&c450_units"
echo "w_err_units = $&w_err_units"
echo "w_err_pct = $&w_err_pct"
echo "w_err_tol = $&w_err_tol"
.endc
.end
