// tb_naksar_logic: the RTL bench of naksar_logic (Icarus Verilog, `make test-logic`).
//
// It drives the logic through its two vectors, as d_cosim does, from an 8 MHz clock, and closes
// the loop with an ideal charge-redistribution model where a case needs one: the differential
// residue in units of Vref*Cu/Ct (1 mV at nominal), R = Vd + sum_k w_k ((bp_k - s_k) - (bn_k - s_k)),
// s_k the start level; the latch decides in the clock-low phase while len is high, and its SR holds
// otherwise. Each case counts its own failures; the bench prints every failing case by name and
// ends with `failures = N` (N = failing checks over all cases).
//
// Cases: sequence, dac_controls, code_random, code_closed_loop, over_range, redundancy,
// back_to_back, start_ignored, en_low_mid, en_rise_low_phase, edges_only, cmp_at_edge.
//
// cmp_at_edge (design review D4): cmp changes within 3 ps of the rising edge that ends a decision,
// before it, on it and after it, both ways (0 to 1 and 1 to 0), in six decisions of each conversion
// (the first, three in the middle, the last two). Whatever the logic took, the DAC and the code
// must agree: each weight's plates show one decision (one side moved, never both or neither), and
// the code is the sum of the weights that the plates show kept, plus 0 or the last weight (decision
// 13 moves no plate). A change 1 to 3 ps before the edge must be taken, one 1 to 3 ps after it must
// not (the RTL's flip-flops have no setup or hold time; the gate netlist's cells switch 0.3 ns after
// the clock); a change on the edge itself may go either way, and the bench counts both.
`timescale 1ns / 1ps
module tb_naksar_logic;
  import naksar_pkg::*;

  localparam real TCLK = 125.0;               // 8 MHz
  localparam int  NCASE = 12;
  int fails [NCASE];
  string first_msg [NCASE];

  typedef enum int {SEQUENCE, DAC_CONTROLS, CODE_RANDOM, CODE_CLOSED_LOOP, OVER_RANGE, REDUNDANCY,
                    BACK_TO_BACK, START_IGNORED, EN_LOW_MID, EN_RISE_LOW_PHASE, EDGES_ONLY,
                    CMP_AT_EDGE} case_t;

  // ---- the device ----------------------------------------------------------------------------
  logic clk = 1'b0, en = 1'b0, start = 1'b0, cmp = 1'b0;
  wire [41:0] out_vec;
  naksar_logic dut (.in_vec({en, clk, start, cmp}), .out_vec(out_vec));

  wire                 sample = out_vec[41];
  wire                 len    = out_vec[40];
  wire                 done   = out_vec[39];
  wire [10:0]          code   = out_vec[38:28];
  wire [N_DEC-1:0]     bp     = out_vec[27:14];
  wire [N_DEC-1:0]     bn     = out_vec[13:0];

  always #(TCLK / 2) clk = ~clk;

  function automatic int w(input int k);
    w = int'(weight(k));
  endfunction

  // ---- fixed-seed random numbers ----
  int seed = 20261220;
  function automatic int rnd(input int lo, input int hi);
    int r;
    r = $random(seed);
    if (r < 0) r = -r;
    return lo + (r % (hi - lo + 1));
  endfunction

  // ---- reporting -----------------------------------------------------------------------------
  function automatic string case_name(input int c);
    case (c)
      SEQUENCE:          case_name = "sequence";
      DAC_CONTROLS:      case_name = "dac_controls";
      CODE_RANDOM:       case_name = "code_random";
      CODE_CLOSED_LOOP:  case_name = "code_closed_loop";
      OVER_RANGE:        case_name = "over_range";
      REDUNDANCY:        case_name = "redundancy";
      BACK_TO_BACK:      case_name = "back_to_back";
      START_IGNORED:     case_name = "start_ignored";
      EN_LOW_MID:        case_name = "en_low_mid";
      EN_RISE_LOW_PHASE: case_name = "en_rise_low_phase";
      EDGES_ONLY:        case_name = "edges_only";
      CMP_AT_EDGE:       case_name = "cmp_at_edge";
      default:           case_name = "unknown";
    endcase
  endfunction

  task automatic fail(input case_t c, input string msg);
    if (fails[c] == 0) first_msg[c] = msg;
    fails[c]++;
  endtask

  // ---- the comparator: ideal residue, or a scripted decision stream -------------------------
  typedef enum int {ANALOG, SCRIPT} cmp_mode_t;
  cmp_mode_t mode = ANALOG;
  real vd = 0.0;                         // differential input, in units (1 unit = 1 mV nominal)
  logic [N_DEC-1:0] script;                 // SCRIPT: decision k
  int  flip_k = -1;                      // ANALOG: decision flip_k is inverted (an injected error)
  int  dec_index = 0;                    // decision now being made (counted by the bench)
  real residue_at [N_DEC];

  function automatic real residue();
    real r;
    r = vd;
    for (int k = 0; k < N_DEC; k++)
      r += w(k) * ((real'(bp[k]) - real'(START_LEVELS[k])) - (real'(bn[k]) - real'(START_LEVELS[k])));
    return r;
  endfunction

  // The latch evaluates while clk is low and len is high; the SR holds otherwise.
  always @(negedge clk) begin
    if (len && en) begin
      if (mode == SCRIPT) begin
        cmp <= script[dec_index];
      end else begin
        residue_at[dec_index] = residue();
        cmp <= ((residue_at[dec_index] > 0.0) != (flip_k == dec_index));
      end
    end
  end
  always @(posedge clk) begin
    if (!len || !en) dec_index <= 0;
    else             dec_index <= dec_index + 1;
  end

  // cmp_at_edge: in SCRIPT mode, each decision k of edge_mask turns to the other level edge_delta
  // from the rising edge that ends it (negative: before the edge).
  logic [N_DEC-1:0] edge_mask = '0;
  real edge_delta = 0.0;                 // ns
  task automatic turn_at(input int kk, input real t);
    #t cmp = !script[kk];
  endtask
  always @(negedge clk) begin
    if (len && en && mode == SCRIPT && edge_mask[dec_index])
      fork
        turn_at(dec_index, TCLK / 2.0 + edge_delta);
      join_none
  end

  // ---- reference of the DAC controls and code for a decision stream --------------------------
  function automatic logic [2*N_DEC-1:0] ref_dac(input logic [N_DEC-1:0] d, input int taken);
    logic [N_DEC-1:0] p, n;
    p = START_LEVELS; n = START_LEVELS;
    for (int k = 0; k < taken && k < N_DEC - 1; k++) begin
      if (UP_SET[k]) begin if (d[k]) n[k] = 1'b1; else p[k] = 1'b1; end
      else           begin if (d[k]) p[k] = 1'b0; else n[k] = 1'b0; end
    end
    return {p, n};
  endfunction

  function automatic int ref_code(input logic [N_DEC-1:0] d);
    ref_code = 0;
    for (int k = 0; k < N_DEC; k++) if (d[k]) ref_code += w(k);
  endfunction

  // ---- one conversion, observed cycle by cycle -----------------------------------------------
  // Starts with start high for one cycle (unless keep_start), follows sample, len and done, checks
  // the sequence and, in every decision cycle, the DAC controls; returns the code.
  bit got_done;
  int got_code;

  task automatic convert(input bit keep_start, output int c_out);
    int  n_sample, n_len, t;
    logic [N_DEC-1:0] dec;
    logic [2*N_DEC-1:0] expect_dac;
    @(negedge clk);
    start = 1'b1;
    // the edge that sees start raises sample
    @(posedge clk); #1;
    if (!keep_start) start = 1'b0;
    n_sample = 0; n_len = 0;
    while (sample) begin
      if ({bp, bn} !== {START_LEVELS, START_LEVELS}) fail(SEQUENCE, "bottom plates not at start levels while sampling");
      if (len) fail(SEQUENCE, "len high while sampling");
      n_sample++;
      @(posedge clk); #1;
      if (n_sample > 4) break;
    end
    if (n_sample != 2) fail(SEQUENCE, $sformatf("sample high for %0d cycles, not 2", n_sample));
    // 14 decision cycles
    for (int k = 0; k < N_DEC; k++) begin
      if (!len) fail(SEQUENCE, $sformatf("len low in decision cycle %0d", k));
      if (done) fail(SEQUENCE, $sformatf("done high in decision cycle %0d", k));
      expect_dac = ref_dac(dec, k);
      if ({bp, bn} !== expect_dac)
        fail(DAC_CONTROLS, $sformatf("decision %0d: bp/bn %b/%b, expected %b/%b", k, bp, bn,
             expect_dac[2*N_DEC-1:N_DEC], expect_dac[N_DEC-1:0]));
      @(posedge clk);
      dec[k] = cmp;                    // what the logic took at this edge
      #1;
    end
    if (!done) fail(SEQUENCE, "done not high after decision 13");
    if (len)   fail(SEQUENCE, "len still high after decision 13");
    if (code !== 11'(ref_code(dec)))
      fail(CODE_RANDOM, $sformatf("code %0d, sum of kept weights %0d", code, ref_code(dec)));
    c_out = code;
    @(posedge clk); #1;
    if (done) fail(SEQUENCE, "done high for more than one cycle");
  endtask

  // ---- one conversion, read from the plates: the decisions the DAC applied ------------------
  // Starts with start high for one cycle; after each decision k < 13 reads which side of weight k
  // moved (one side, never both or neither, and the earlier weights as they were), and returns the
  // decisions the plates show, the code and the code less their kept weights.
  task automatic convert_from_plates(output logic [N_DEC-1:0] shown, output int c_out,
                                     output int rest);
    logic [2*N_DEC-1:0] expect_dac;
    bit moved_p, moved_n;
    int n_sample;
    shown = '0;
    @(negedge clk);
    start = 1'b1;
    @(posedge clk); #1;
    start = 1'b0;
    n_sample = 0;
    while (sample && n_sample < 4) begin
      n_sample++;
      @(posedge clk); #1;
    end
    for (int k = 0; k < N_DEC; k++) begin
      @(posedge clk); #1;
      if (k == N_DEC - 1) break;
      moved_p = (bp[k] !== START_LEVELS[k]);
      moved_n = (bn[k] !== START_LEVELS[k]);
      if (moved_p == moved_n)
        fail(CMP_AT_EDGE, $sformatf("decision %0d: P side %0s, N side %0s", k,
             moved_p ? "moved" : "still", moved_n ? "moved" : "still"));
      shown[k] = UP_SET[k] ? moved_n : moved_p;     // above: an up-set cap rises on N, a down-set falls on P
      expect_dac = ref_dac(shown, k + 1);
      if ({bp, bn} !== expect_dac)
        fail(CMP_AT_EDGE, $sformatf("decision %0d: plates %b/%b, not those of the decisions shown %b/%b",
             k, bp, bn, expect_dac[2*N_DEC-1:N_DEC], expect_dac[N_DEC-1:0]));
    end
    if (!done) fail(CMP_AT_EDGE, "done not high after decision 13");
    c_out = code;
    rest = code;
    for (int k = 0; k < N_DEC - 1; k++) if (shown[k]) rest -= w(k);
    if (rest != 0 && rest != w(N_DEC - 1))
      fail(CMP_AT_EDGE, $sformatf("code %0d: %0d more than the weights the plates kept, neither 0 nor %0d",
           code, rest, w(N_DEC - 1)));
    else shown[N_DEC - 1] = (rest != 0);
    // the code holds through the next cycles (decision 13's copy into dec_last, sel's fall)
    repeat (3) begin
      @(posedge clk); #1;
      if (code != c_out) fail(CMP_AT_EDGE, $sformatf("code %0d moved to %0d after done", c_out, code));
    end
  endtask

  // ---- watch: outputs move only at rising clock edges, or at once when en falls ---------------
  logic [41:0] last_out;
  time         last_edge = 0;
  always @(posedge clk) last_edge = $time;
  always @(out_vec) begin
    if (en && ($time - last_edge) > 2 && $time > 0 &&
        {out_vec[41:39], out_vec[27:0]} !== {last_out[41:39], last_out[27:0]})
      fail(EDGES_ONLY, $sformatf("controls changed at %0t, away from a rising edge", $time));
    last_out = out_vec;
  end

  // ---- the cases ----------------------------------------------------------------------------
  int EDGE_DECISIONS [6] = '{0, 4, 7, 10, 12, 13};
  int c, c2, prev_code, period, t_done [$];
  initial begin
    for (int i = 0; i < NCASE; i++) fails[i] = 0;

    en = 1'b0; start = 1'b0;
    repeat (3) @(posedge clk);
    #10 en = 1'b1;
    repeat (3) @(posedge clk);

    // sequence, dac_controls, code_random: random decision streams
    mode = SCRIPT;
    for (int n = 0; n < 2000; n++) begin
      for (int k = 0; k < N_DEC; k++) script[k] = rnd(0, 1);
      convert(1'b0, c);
      repeat (rnd(0, 2)) @(posedge clk);
    end

    // code_closed_loop: ideal residue, -1200 to 1200 units; code = 600 + Vd/2 within half a code
    mode = ANALOG; flip_k = -1;
    for (real v = -1199.7; v <= 1199.7; v += 3.1) begin
      vd = v;
      convert(1'b0, c);
      if ((real'(c) - (600.0 + v / 2.0)) > 0.5 || (real'(c) - (600.0 + v / 2.0)) < -0.5)
        fail(CODE_CLOSED_LOOP, $sformatf("Vd %0.1f units: code %0d, expected %0.2f", v, c, 600.0 + v / 2.0));
    end
    vd = 0.0; convert(1'b0, c);
    if (c < 599 || c > 601) fail(CODE_CLOSED_LOOP, $sformatf("0 V converts to %0d, not 600 +- 1", c));

    // over_range: beyond full scale the code stops at 0 or 1200, never wraps
    for (int s = 0; s < 6; s++) begin
      vd = (s < 3) ? 1200.0 + 150.0 * s : -1200.0 - 150.0 * (s - 3);
      convert(1'b0, c);
      if (vd > 0 && c != 1200) fail(OVER_RANGE, $sformatf("Vd %0.0f units converts to %0d, not 1200", vd, c));
      if (vd < 0 && c != 0)    fail(OVER_RANGE, $sformatf("Vd %0.0f units converts to %0d, not 0", vd, c));
    end

    // redundancy: a wrong decision k made where |R_k| <= r_k/2 - 1/2 leaves the code unchanged
    for (int k = 0; k < N_DEC - 2; k++) begin
      int later, n_inside;
      real half;
      later = 0;
      for (int j = k + 1; j < N_DEC; j++) later += w(j);
      half = (1.0 + later - w(k)) / 2.0 - 0.5;
      n_inside = 0;
      for (int trial = 0; trial < 400 && n_inside < 12; trial++) begin
        vd = -1100.0 + 2200.0 * rnd(0, 100000) / 100000.0;
        flip_k = -1;
        convert(1'b0, c);
        if (residue_at[k] > half || residue_at[k] < -half) continue;
        n_inside++;
        flip_k = k;
        convert(1'b0, c2);
        flip_k = -1;
        if (c2 != c) fail(REDUNDANCY, $sformatf("decision %0d inverted at R = %0.1f (inside +-%0.1f): code %0d, not %0d",
                                               k, residue_at[k], half, c2, c));
      end
      if (half > 0.0 && n_inside == 0) fail(REDUNDANCY, $sformatf("decision %0d: no input fell inside its redundancy", k));
    end

    // back_to_back: start held high converts every 16 cycles (500 kS/s at 8 MHz)
    vd = 333.3;
    t_done.delete();
    @(negedge clk) start = 1'b1;
    fork
      begin
        while (t_done.size() < 8) begin
          @(posedge clk); #1;
          if (done) begin
            t_done.push_back($time);
            if (code != 767) fail(BACK_TO_BACK, $sformatf("code %0d, not 767", code));
          end
        end
      end
      begin
        #(TCLK * 200);
      end
    join_any
    disable fork;
    start = 1'b0;
    if (t_done.size() < 8) fail(BACK_TO_BACK, $sformatf("%0d conversions in 200 cycles", t_done.size()));
    for (int i = 1; i < t_done.size(); i++) begin
      period = (t_done[i] - t_done[i-1]) / TCLK;
      if (period != 16) fail(BACK_TO_BACK, $sformatf("conversions %0d cycles apart, not 16", period));
    end
    repeat (20) @(posedge clk);

    // start_ignored: start pulses during a conversion change nothing
    vd = -553.6;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (5) @(negedge clk);
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (4) @(negedge clk);
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    t_done.delete();
    repeat (30) begin
      @(posedge clk); #1;
      if (done) t_done.push_back($time);
    end
    if (t_done.size() != 1) fail(START_IGNORED, $sformatf("%0d done pulses for one conversion", t_done.size()));
    else if (code != 323) fail(START_IGNORED, $sformatf("code %0d, not 323", code));

    // en_low_mid: en falls in the middle of a clock phase, mid-conversion
    vd = 100.0; convert(1'b0, prev_code);
    vd = -900.0;
    @(negedge clk) start = 1'b1;
    @(posedge clk); #1 start = 1'b0;
    repeat (7) @(posedge clk);
    #(TCLK * 0.3);
    en = 1'b0;
    #1;
    if (sample || len || done) fail(EN_LOW_MID, "sample, len or done high just after en fell");
    if ({bp, bn} !== {START_LEVELS, START_LEVELS}) fail(EN_LOW_MID, "bottom plates not at start levels just after en fell");
    if (code != prev_code) fail(EN_LOW_MID, $sformatf("code %0d not kept (%0d)", code, prev_code));
    start = 1'b1;                      // start while disabled changes nothing
    repeat (40) begin
      @(posedge clk); #1;
      if (done || sample || len) fail(EN_LOW_MID, "activity while en is low");
    end
    start = 1'b0;

    // en_rise_low_phase: en rises while clk is low; the next conversion is right
    // With start already high, en's rise is taken through two flip-flops: sample rises at the
    // third rising edge after en, never at the first.
    vd = 800.0;
    start = 1'b1;
    @(negedge clk); #(TCLK * 0.2);
    en = 1'b1;
    begin
      int edges;
      edges = 0;
      while (!sample && edges < 6) begin
        @(posedge clk); #1;
        edges++;
        if (done) fail(EN_RISE_LOW_PHASE, "done without a conversion after en rose");
      end
      if (edges != 3) fail(EN_RISE_LOW_PHASE, $sformatf("sample rose at edge %0d after en rose, not 3", edges));
    end
    start = 1'b0;
    repeat (20) @(posedge clk);
    convert(1'b0, c);
    if (c != 1000) fail(EN_RISE_LOW_PHASE, $sformatf("first code after en rose %0d, not 1000", c));

    // cmp_at_edge: cmp turns 3, 2 or 1 ps before, on, or 1, 2 or 3 ps after the rising edge that
    // ends decisions 0, 4, 7, 10, 12 and 13, both ways; six conversions for each time
    begin
      logic [N_DEC-1:0] shown;
      int rest, n_taken, n_kept;
      int turned [2];                  // on the edge: turns taken and turns not taken
      mode = SCRIPT;
      edge_mask = '0;
      turned[0] = 0; turned[1] = 0;
      repeat (5) @(posedge clk);
      for (int dps = -3; dps <= 3; dps++) begin
        edge_delta = dps * 1.0e-3;
        for (int n = 0; n < 6; n++) begin
          for (int k = 0; k < N_DEC; k++) script[k] = rnd(0, 1);
          edge_mask = '0;
          foreach (EDGE_DECISIONS[i]) begin
            edge_mask[EDGE_DECISIONS[i]] = 1'b1;
            script[EDGE_DECISIONS[i]] = (n + i) % 2;   // before the turn: 0 and 1 alike
          end
          convert_from_plates(shown, c, rest);
          edge_mask = '0;
          foreach (EDGE_DECISIONS[i]) begin
            int k;
            k = EDGE_DECISIONS[i];
            if (dps < 0 && shown[k] !== !script[k])
              fail(CMP_AT_EDGE, $sformatf("decision %0d: cmp turned %0d ps before the edge, not taken", k, -dps));
            if (dps > 0 && shown[k] !== script[k])
              fail(CMP_AT_EDGE, $sformatf("decision %0d: cmp turned %0d ps after the edge, taken", k, dps));
            if (dps == 0) turned[shown[k] !== script[k]]++;
          end
          repeat (rnd(0, 2)) @(posedge clk);
        end
      end
      $display("cmp_at_edge: on the edge, %0d turns taken and %0d not taken", turned[1], turned[0]);
    end

    // report
    begin
      int total;
      total = 0;
      for (int i = 0; i < NCASE; i++) begin
        if (fails[i] != 0) $display("FAIL %s: %0d checks failed; first: %s", case_name(i), fails[i], first_msg[i]);
        else               $display("pass %s", case_name(i));
        total += fails[i];
      end
      $display("failures = %0d", total);
    end
    $finish;
  end

  initial begin
    #(TCLK * 200000);
    $display("FAIL bench: time-out");
    $display("failures = 1");
    $finish;
  end

endmodule
