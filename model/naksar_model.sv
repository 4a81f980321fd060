// naksar_model: the real-number model of naksar, one conversion at a time.
//
// The analog core is written as its equations in real numbers; the logic is the product's own RTL
// (naksar_logic: sar_ctrl and weight_acc with naksar_pkg's weight table, start levels and up set),
// so the model's search is the converter's. Every figure comes from a file that the bench writes
// from the block decks of its run (+params=FILE; benches/model_bench.py names each source), and the
// seed of its noise from +seed=N; +noise_off leaves out both noises (kT/C and the comparator's),
// to compare with a transistor run that has neither. No figure of the circuit is written here.
//
// Charge on a top plate. Each side's charge is counted from its balanced state: top plate at v0
// (sample_qv's forcing voltage), bottom plates at their start levels. Sampling leaves
//     q_s = Q_s(vd) + sqrt(k T C_s) g                         (g a unit Gaussian draw)
// on side s (p or n), where Q_s(vd) is the charge that benches/sample_qv.sp measures on that side
// once the switch has opened and the preamp has reconnected (all that the sampling network adds:
// the switch's charge, junctions, the preamp's gates), linear between its inputs, and
// C_s = C_arr,s + Cp_s(v0) is the side's capacitance (kT/C noise of the sampled charge).
// Moving bottom plate j from its start level to b_j (1: vref, 0: 0 V) adds c_sj (b_j - start_j)
// vref, with c_sj side s's fourteen weights (dac_cap, each side its own instance). The top plate
// then sits at the voltage v that holds that charge:
//     C_arr,s (v - v0) + (Cp_s(v0) + Cp_s(v))/2 (v - v0) = q_s + sum_j c_sj (b_j - start_j) vref
// with C_arr,s the sum of the side's weights and Cp_s its top-plate parasitic (top_plate, at three
// common modes, linear between them; its charge from v0 to v by the trapezoid).
//
// Decision k (clk low, len high): the comparator sees the overdrive
//     od = (v_p - v_n) - v_os + sigma_n g
// with v_os its offset (the trip point of comp_decide's bisection, as comp_offset's) and sigma_n its
// input-referred noise (the .noise estimate of preamp_noise, an estimate), a fresh draw g each
// decision. It decides "above" when od > 0, in the time t(od) that comp_decide measures against
// overdrive (its rise time for od > 0, its fall time for od < 0), linear in ln|od| between the
// overdrives measured, growing as ln(1/|od|) below the smallest (the latch's regeneration) and
// held at the largest's above it. A decision not resolved by the clock's next rising edge (the
// latch precharges) leaves the SR output, cmp, in its previous state.
`timescale 1ns / 1ps
module naksar_model
  import naksar_pkg::*;
(
  input  real                  vd,     // differential input (V), about the benches' 0.9 V common mode
  input  logic                 clk,
  input  logic                 en,
  input  logic                 start,
  output logic [CODE_BITS-1:0] code,
  output logic                 done
);

  localparam int  NMAX = 64;                 // longest table the file may hold
  localparam real K_BOLTZMANN = 1.380649e-23;
  // The SR output waits at most this long for a decision (see resolve below): a bound of the
  // simulation, not a figure of the circuit.
  localparam real T_WAIT_NS = 1.0e6;

  // ---- the figures of this run (read from +params) ------------------------------------------
  real vref, temp_c, v0;                     // V, C, V
  real c_p [N_DEC], c_n [N_DEC];             // weights of each side (F)
  real v_os, sigma_n;                        // comparator offset and noise (V)
  // the tables, a row each:
  typedef enum int {
    CP_V,                                    // top_plate's common modes (V)
    CP_P, CP_N,                              //   each side's parasitic there (F)
    Q_VD,                                    // sample_qv's inputs (V)
    Q_P, Q_N,                                //   each side's charge (C)
    OD,                                      // comp_decide's overdrives (V)
    T_RISE, T_FALL,                          //   its decision times (ns), above and below
    NTAB
  } tab_t;
  real tab [NTAB][NMAX];
  int  n_cp, n_q, n_od;
  integer seed;
  real noise_on;                             // 1, or 0 with +noise_off

  // derived once read
  real c_arr_p, c_arr_n;                     // each side's weights summed (F)
  real cp0_p, cp0_n;                         // each side's parasitic at v0 (F)

  // ---- the logic: the product's RTL ---------------------------------------------------------
  logic                 cmp = 1'b0;          // the SR output
  logic                 sample, len;
  logic [N_DEC-1:0]     bp, bn;
  wire  [41:0]          out_vec;
  naksar_logic u_logic (.in_vec({en, clk, start, cmp}), .out_vec(out_vec));
  assign {sample, len, done, code, bp, bn} = out_vec;

  // ---- reading the figures --------------------------------------------------------------------
  // The file holds lines "name n v1 .. vn"; a line starting with # is a comment.
  task automatic read_params(input string file);
    int    fd, got, n;
    string name, line;
    real   v [NMAX];
    tab_t  dest;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "naksar_model: cannot open parameter file %s", file);
    forever begin
      got = $fscanf(fd, "%s", name);
      if (got != 1) break;
      if (name.substr(0, 0) == "#") begin
        got = $fgets(line, fd);
        continue;
      end
      got = $fscanf(fd, "%d", n);
      if (got != 1 || n < 1 || n > NMAX) $fatal(1, "naksar_model: bad count for %s", name);
      for (int i = 0; i < n; i++) begin
        got = $fscanf(fd, "%f", v[i]);
        if (got != 1) $fatal(1, "naksar_model: %s has fewer than %0d values", name, n);
      end
      dest = NTAB;                           // a table, or none
      // (if-else: Icarus 13 takes no case statement on strings)
      if      (name == "vref_v")      vref    = v[0];
      else if (name == "temp_c")      temp_c  = v[0];
      else if (name == "v0_v")        v0      = v[0];
      else if (name == "offset_v")    v_os    = v[0];
      else if (name == "noise_v")     sigma_n = v[0];
      else if (name == "weights_p_f" || name == "weights_n_f") begin
        if (n != N_DEC) $fatal(1, "naksar_model: %s has %0d weights, the table %0d", name, n, N_DEC);
        for (int i = 0; i < N_DEC; i++)
          if (name == "weights_p_f") c_p[i] = v[i]; else c_n[i] = v[i];
      end
      else if (name == "cp_cm_v")     begin n_cp = n; dest = CP_V; end
      else if (name == "cp_p_f")      dest = CP_P;
      else if (name == "cp_n_f")      dest = CP_N;
      else if (name == "qv_vd_v")     begin n_q = n;  dest = Q_VD; end
      else if (name == "qv_p_c")      dest = Q_P;
      else if (name == "qv_n_c")      dest = Q_N;
      else if (name == "od_v")        begin n_od = n; dest = OD; end
      else if (name == "t_rise_ns")   dest = T_RISE;
      else if (name == "t_fall_ns")   dest = T_FALL;
      else $fatal(1, "naksar_model: unknown figure %s", name);
      if (dest != NTAB) for (int i = 0; i < n; i++) tab[dest][i] = v[i];
    end
    $fclose(fd);
    if (n_cp < 1 || n_q < 2 || n_od < 2) $fatal(1, "naksar_model: %s lacks a table", file);
  endtask

  initial begin
    string file;
    if (!$value$plusargs("params=%s", file)) $fatal(1, "naksar_model: no +params=FILE");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "naksar_model: no +seed=N");
    read_params(file);
    noise_on = $test$plusargs("noise_off") ? 0.0 : 1.0;
    c_arr_p = 0.0;
    c_arr_n = 0.0;
    for (int j = 0; j < N_DEC; j++) begin
      c_arr_p += c_p[j];
      c_arr_n += c_n[j];
    end
    cp0_p = cp_side(1, v0);
    cp0_n = cp_side(0, v0);
  end

  // ---- helpers -------------------------------------------------------------------------------
  function automatic real gauss();           // a unit Gaussian draw (the standard's $dist_normal)
    gauss = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // y(x) on the tables xs and ys of n points, linear between them, held beyond the ends
  function automatic real interp(input real x, input tab_t xs, input tab_t ys, input int n);
    if (x <= tab[xs][0]) return tab[ys][0];
    for (int i = 1; i < n; i++)
      if (x <= tab[xs][i])
        return tab[ys][i-1] + (tab[ys][i] - tab[ys][i-1]) * (x - tab[xs][i-1])
                              / (tab[xs][i] - tab[xs][i-1]);
    return tab[ys][n-1];
  endfunction

  function automatic real cp_side(input bit p, input real v);
    return interp(v, CP_V, p ? CP_P : CP_N, n_cp);
  endfunction

  // the top plate's voltage that holds the charge q: the charge equation above, solved by one
  // step from the estimate v1 that takes Cp_s(v0) alone. Cp_s changes by at most about 1% of the
  // side's capacitance over the swing, and the step leaves about the square of half that share
  // of the swing: a few microvolts at the largest swing (decision 1, up to 1.125 V), far less at
  // the late decisions near v0.
  function automatic real top_plate(input bit p, input real q);
    real c_arr, cp0, v1;
    c_arr = p ? c_arr_p : c_arr_n;
    cp0   = p ? cp0_p : cp0_n;
    v1 = v0 + q / (c_arr + cp0);
    return v0 + q / (c_arr + 0.5 * (cp0 + cp_side(p, v1)));
  endfunction

  // decision time (ns) against overdrive (V), as described above
  function automatic real decision_time(input real od);
    real  a, tau;
    tab_t t;
    if (od == 0.0) return T_WAIT_NS;
    a = (od > 0.0) ? od : -od;
    t = (od > 0.0) ? T_RISE : T_FALL;
    if (a < tab[OD][0]) begin
      tau = (tab[t][0] - tab[t][1]) / $ln(tab[OD][1] / tab[OD][0]);   // ns per e-fold
      if (tau < 0.0) tau = 0.0;                       // never faster on a smaller input
      return tab[t][0] + tau * $ln(tab[OD][0] / a);
    end
    for (int i = 1; i < n_od; i++)
      if (a <= tab[OD][i])
        return tab[t][i-1] + (tab[t][i] - tab[t][i-1]) * $ln(a / tab[OD][i-1])
                             / $ln(tab[OD][i] / tab[OD][i-1]);
    return tab[t][n_od-1];
  endfunction

  // ---- the bottom plates: each adds c_sj (b_j - start_j) vref when it moves -------------------
  // b_j - start_j: +1 up to vref, -1 down to 0 V, 0 at the start level (or before the logic's reset)
  function automatic real moved(input logic b, input logic s);
    return (b === s || b === 1'bx) ? 0.0 : (b ? 1.0 : -1.0);
  endfunction

  real q_dac_p = 0.0, q_dac_n = 0.0;         // charge that each side's bottom plates have added
  for (genvar j = 0; j < N_DEC; j++) begin : g_plate
    real added_p = 0.0, added_n = 0.0;       // this plate's share of q_dac_p and q_dac_n
    always @(bp[j] or bn[j]) begin
      q_dac_p -= added_p;
      q_dac_n -= added_n;
      added_p = moved(bp[j], START_LEVELS[j]) * c_p[j] * vref;
      added_n = moved(bn[j], START_LEVELS[j]) * c_n[j] * vref;
      q_dac_p += added_p;
      q_dac_n += added_n;
    end
  end

  // ---- sampling: the switch opens when sample falls --------------------------------------------
  real q_sp, q_sn;                           // sampled charge on each side (C)
  int  k_dec;                                // the decision being made
  int  conversions = 0, unresolved = 0;
  always @(negedge sample) if (en) begin
    real ktc_p, ktc_n;
    ktc_p = $sqrt(K_BOLTZMANN * (temp_c + 273.15) * (c_arr_p + cp0_p));
    ktc_n = $sqrt(K_BOLTZMANN * (temp_c + 273.15) * (c_arr_n + cp0_n));
    q_sp = interp(vd, Q_VD, Q_P, n_q) + noise_on * ktc_p * gauss();
    q_sn = interp(vd, Q_VD, Q_N, n_q) + noise_on * ktc_n * gauss();
    k_dec = 0;
    conversions++;
  end

  // ---- a decision: the latch evaluates while clk is low and len high -------------------------
  real  v_tp, v_tn, od, t_dec;
  logic decided;
  int   rises = 0;                           // rising edges of clk so far
  always @(posedge clk) rises++;
  always @(negedge clk) if (en && len) begin
    v_tp = top_plate(1, q_sp + q_dac_p);
    v_tn = top_plate(0, q_sn + q_dac_n);
    od = (v_tp - v_tn) - v_os + noise_on * sigma_n * gauss();
    decided = (od > 0.0);
    t_dec = decision_time(od);
    fork
      resolve(decided, t_dec, rises);
    join_none
    k_dec++;
  end

  // The SR output takes the decision once resolved, unless the clock has risen since the latch
  // began (it then precharged first). A wait past the next rising edge gives that same answer,
  // so the wait is cut at T_WAIT_NS.
  task automatic resolve(input logic d, input real t, input int rises_at_start);
    #(t < T_WAIT_NS ? t : T_WAIT_NS);
    if (rises == rises_at_start) cmp = d;
    else unresolved++;
  endtask

  final $display("naksar_model: %0d conversions, %0d decisions unresolved by the next rising edge",
                 conversions, unresolved);

endmodule
