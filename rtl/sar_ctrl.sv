// sar_ctrl: the conversion sequence of naksar.
//
// One conversion is 16 cycles of clk (8 MHz: 2 us, 500 kS/s with start held high):
//   2 cycles   sample = 1: the bootstrapped switches track; every bottom plate at its start level
//              (the up set at 0 V, the down set at vref).
//   14 cycles  decisions k = 0..13: len = 1, so the latch evaluates in each clock-low phase and
//              its SR output cmp is taken at the next rising edge. After decision k, cap k moves on
//              one side only (single-side switching from the balanced start): an up-set cap rises
//              (0 -> vref) on the N side if the input was above, on the P side if below; a down-set
//              cap falls (vref -> 0) on the P side if above, on the N side if below. The weight-1
//              cap (k = 13) is decided and never moves.
//   done = 1 for the one cycle after decision 13, with the new code (weight_acc); the bottom plates
//   return to their start levels, and a conversion starts at once if start is high.
// start while a conversion runs is ignored. en low returns everything to idle at once (bottom plates
// at their start levels, sample, len and done low; the code is kept); en's rise is taken through two
// flip-flops, so the logic leaves reset on clock edges only, and len changes only at rising edges,
// that is during the latch's precharge.
//
// One capture of the decision. cmp is read by one flip-flop only, dec, at the rising edge that ends
// a decision (and held at every other edge). Every use of the decision reads dec: the plates of the
// weight just decided and the code's sum (weight_acc), so a cmp that changes at the edge itself,
// whichever way dec then takes it, moves the DAC and counts in the code alike; with cmp read by
// several flip-flops, each could take it another way, an error that no redundancy corrects.
//   The plates of weight k follow dec from the edge that ends decision k to the next rising edge,
// which writes them into bp_r and bn_r: mv, one-hot, names the weight whose plates follow dec:
//     bp = bp_r ^ (mv & (UP_SET ^ dec)),  bn = bn_r ^ (mv & ~(UP_SET ^ dec))
// (a plate moves by toggling from its start level; the P side moves when UP_SET[k] ^ dec). So the
// plates still move right after the rising edge that ends each decision, as when each was its own
// flip-flop reading cmp.
//   The lines are gates of flip-flops clocked by one edge, and can pulse at that edge. A line
// can change only where its term mv & ... changes: at the rising edge that ends decision k, the
// two lines of weight k (mv[k] rises as dec takes the new decision) and of weight k - 1 (mv[k-1]
// falls as bp_r and bn_r take its level and dec changes). Each may pulse for the spread between
// the paths from those flip-flops to the line; no other line can, as its bit of mv holds 0 at
// a gate between dec and the line (in the synthesized netlist each line is xnor2(its register,
// nand2(dec or its inverse, its bit of mv))) and its register keeps its level. In the routed
// block the lines settle 2.2 to 5.2 ns after the clock edge at the port at the flow's slow corner
// and 0.8 to 1.6 ns at its fast one (a scratch OpenSTA run on the bench flow's result, commit
// ddf7e36), so a pulse is over within about 3 ns. It starts a bottom plate towards the other
// level and back: the floating top plate lends it charge and gets the same charge back when the
// line returns, so the converted charge is unchanged once the DAC settles. It falls in clk's high
// phase, with the latch in precharge, 57 ns and more before the next evaluation; the DAC's
// settling is timed from the lines' last change (flow/constraint.sdc's 30 ns before the fall).
`timescale 1ns / 1ps
module sar_ctrl
  import naksar_pkg::*;
(
  input  logic             clk,
  input  logic             en,      // active high; low is an asynchronous return to idle
  input  logic             start,
  input  logic             cmp,     // the comparator's SR output: 1 = input above
  output logic             sample,
  output logic             len,
  output logic             done,
  output logic [N_DEC-1:0] bp,      // P-side bottom plates: 1 = vref, 0 = 0 V
  output logic [N_DEC-1:0] bn,      // N-side bottom plates
  output logic             dec,     // the decision, as captured: 1 = input above
  output logic [N_DEC-1:0] mv,      // one-hot: the weight whose decision dec holds (0 = none)
  output logic             last     // this edge ends decision 13: the code is complete
);

  typedef enum logic [1:0] {IDLE, SAMPLE, DECIDE} phase_t;
  phase_t           phase;
  logic [KBITS-1:0] k;
  logic [1:0]       en_sync;        // en's rise, taken on two clock edges
  logic             ready, take;
  logic [N_DEC-1:0] bp_r, bn_r;     // the plates' levels before the weight that follows dec
  logic [N_DEC-1:0] move_p;         // the P side of weight k moves if decided so (dec's value)

  always_ff @(posedge clk or negedge en)
    if (!en) en_sync <= 2'b00;
    else     en_sync <= {en_sync[0], 1'b1};
  assign ready = en_sync[1];

  assign take = (phase == DECIDE);  // this cycle ends with decision k taken from cmp
  assign last = take && (k == KBITS'(N_DEC - 1));

  // The one flip-flop that reads cmp. It has no reset: en low leaves it holding the last decision,
  // which the code (weight_acc) still reads after a conversion cut by en.
  always_ff @(posedge clk)
    if (take) dec <= cmp;

  assign move_p = UP_SET ^ {N_DEC{dec}};
  assign bp = bp_r ^ (mv & move_p);
  assign bn = bn_r ^ (mv & ~move_p);

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      phase  <= IDLE;
      k      <= '0;
      sample <= 1'b0;
      len    <= 1'b0;
      done   <= 1'b0;
      mv     <= '0;
      bp_r   <= START_LEVELS;
      bn_r   <= START_LEVELS;
    end else begin
      done <= 1'b0;
      bp_r <= bp;                          // the weight that followed dec keeps its level
      bn_r <= bn;
      mv   <= '0;
      case (phase)
        IDLE:
          if (ready && start) begin
            phase  <= SAMPLE;
            k      <= '0;
            sample <= 1'b1;
          end
        SAMPLE:
          if (k == KBITS'(1)) begin        // second sampling cycle ends: sample falls
            phase  <= DECIDE;
            k      <= '0;
            sample <= 1'b0;
            len    <= 1'b1;
          end else begin
            k <= k + 1'b1;
          end
        DECIDE:
          if (!last) begin                 // decision k taken into dec: its plates follow dec
            mv[k] <= 1'b1;
            k     <= k + 1'b1;
          end else begin                   // decision 13 taken: the code is complete
            done  <= 1'b1;
            len   <= 1'b0;
            bp_r  <= START_LEVELS;
            bn_r  <= START_LEVELS;
            k     <= '0;
            if (start) begin
              phase  <= SAMPLE;
              sample <= 1'b1;
            end else begin
              phase  <= IDLE;
            end
          end
        default: phase <= IDLE;
      endcase
    end
  end

endmodule
