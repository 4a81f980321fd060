// naksar_logic: the logic of the converter, sar_ctrl and weight_acc, with one input vector and
// one output vector (the form that ngspice's d_cosim maps onto its node lists, most significant
// bit first).
//   in_vec  = {en, clk, start, cmp}
//   out_vec = {sample, len, done, code[10:0], bp[13:0], bn[13:0]}
// It refuses to elaborate a weight table that breaks the invariant of naksar_pkg.
`timescale 1ns / 1ps
module naksar_logic
  import naksar_pkg::*;
(
  input  wire [3:0]  in_vec,
  output wire [41:0] out_vec
);

  if (!TABLE_OK) begin : g_table_refused
    $error("naksar_pkg: weight table refused: a weight exceeds one plus the sum of all later weights");
  end
  if (!BALANCED) begin : g_up_set_refused
    $error("naksar_pkg: up set refused: it is not half of the array, so 0 V would not convert to mid-scale");
  end

  wire en    = in_vec[3];
  wire clk   = in_vec[2];
  wire start = in_vec[1];
  wire cmp   = in_vec[0];

  logic                 sample, len, done, dec, last;
  logic [N_DEC-1:0]     bp, bn, mv;
  logic [CODE_BITS-1:0] code;

  // cmp goes to sar_ctrl alone, into its one flip-flop dec; the DAC and the code both read dec
  sar_ctrl u_ctrl (
    .clk, .en, .start, .cmp,
    .sample, .len, .done, .bp, .bn, .dec, .mv, .last
  );

  weight_acc u_acc (
    .clk, .clear(sample), .dec, .mv, .last, .code
  );

  assign out_vec = {sample, len, done, code, bp, bn};

endmodule
