// weight_acc: code = the sum of the kept weights.
// Each decision taken as "above" keeps its weight. The decision is read from sar_ctrl's dec, the
// one flip-flop that takes cmp, while mv names its weight: the weight is added at the next rising
// edge, the same edge that writes that weight's plates into sar_ctrl's registers, so the code
// counts exactly the moves that the DAC made. The sum is cleared while sampling.
//
// The code comes with done, at the rising edge that ends decision 13, and holds until the next
// conversion ends (en low keeps it). At that edge dec takes decision 13 itself, so the code is
//     code = code_r + (kept_last ? weight(13) : 0),  kept_last = (dec & sel) | dec_last
// with code_r the sum of the weights of decisions 0..12 (written at that edge), sel high for the
// two cycles after it and dec_last a copy of dec written at the edge after it. While sel is high
// no edge ends a decision, so dec holds decision 13; dec_last takes it while sel is high and sel
// falls one edge later, when dec_last already equals dec & sel: kept_last has one level from the
// edge that raises done to the next conversion's, and so has the code (in the synthesized netlist
// kept_last comes out of one a21oi cell, whose output does not move while one input changes and the others
// hold its level). These registers have no reset, so that en low keeps the code.
`timescale 1ns / 1ps
module weight_acc
  import naksar_pkg::*;
(
  input  logic                 clk,
  input  logic                 clear,   // sampling: a conversion begins
  input  logic                 dec,     // the decision, as captured (sar_ctrl)
  input  logic [N_DEC-1:0]     mv,      // one-hot: the weight whose decision dec holds
  input  logic                 last,    // this edge ends decision 13
  output logic [CODE_BITS-1:0] code
);

  localparam logic [CODE_BITS-1:0] W_LAST = CODE_BITS'(weight(N_DEC - 1));

  logic [CODE_BITS-1:0] acc, sum, w_mv, code_r;
  logic                 sel, sel_1, dec_last, kept_last;

  // the weight that mv names (0 when none)
  always_comb begin
    w_mv = '0;
    for (int j = 0; j < N_DEC; j++)
      if (mv[j]) w_mv |= CODE_BITS'(weight(j));
  end

  assign sum = acc + (dec ? w_mv : '0);

  always_ff @(posedge clk) begin
    if (clear) acc <= '0;
    else       acc <= sum;
    if (last) begin                       // decisions 0..12 summed; dec takes decision 13
      code_r   <= sum;
      dec_last <= 1'b0;
    end else if (sel_1) begin
      dec_last <= dec;                    // decision 13, copied while sel is high
    end
    sel_1 <= last;
    sel   <= last | sel_1;
  end

  assign kept_last = (dec & sel) | dec_last;
  assign code = code_r + (kept_last ? W_LAST : '0);

endmodule
