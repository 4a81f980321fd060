// tb_naksar_model: runs naksar_model on a list of inputs, one conversion each.
//
// The bench (benches/model_bench.py) writes the inputs, one differential voltage a line
// (+inputs=FILE), and names the clock period (+tclk_ns=T), the model's figures (+params=FILE) and
// its seed (+seed=N). en rises in the clock's low phase and start is held high, so the model
// converts back to back at clk/16, as adc_dc runs the transistors; each input is applied when its
// conversion's sampling begins (sample rises) and held until the next. Every code is written with
// its input to +codes=FILE as "vd code", in the order of the inputs.
`timescale 1ns / 1ps
module tb_naksar_model;
  import naksar_pkg::*;

  real  tclk, vd = 0.0;
  logic clk = 1'b0, en = 1'b0, start = 1'b0;
  wire [CODE_BITS-1:0] code;
  wire  done;
  real  inputs [$];                         // inputs not yet taken
  real  sampled [$];                        // inputs taken, their codes not yet written
  int   n_in, n_out = 0, fo;

  naksar_model u_model (.vd, .clk, .en, .start, .code, .done);

  initial begin
    string in_file, out_file;
    int    fd, got;
    real   v;
    if (!$value$plusargs("tclk_ns=%f", tclk)) $fatal(1, "tb_naksar_model: no +tclk_ns=T");
    if (!$value$plusargs("inputs=%s", in_file)) $fatal(1, "tb_naksar_model: no +inputs=FILE");
    if (!$value$plusargs("codes=%s", out_file)) $fatal(1, "tb_naksar_model: no +codes=FILE");
    fd = $fopen(in_file, "r");
    if (fd == 0) $fatal(1, "tb_naksar_model: cannot open %s", in_file);
    while ($fscanf(fd, "%f", v) == 1) inputs.push_back(v);
    $fclose(fd);
    n_in = inputs.size();
    if (n_in == 0) $fatal(1, "tb_naksar_model: no inputs in %s", in_file);
    fo = $fopen(out_file, "w");
    #(1.5 * tclk) en = 1'b1;                 // in the clock's low phase
    start = 1'b1;
  end

  always #(tclk / 2.0) clk = ~clk;

  // each conversion takes the next input when it starts sampling
  always @(posedge u_model.sample) begin
    vd = (inputs.size() > 0) ? inputs.pop_front() : 0.0;
    sampled.push_back(vd);
  end

  // a code is complete while done is high (read in the clock's low phase, away from its edge)
  always @(negedge clk) if (done) begin
    $fwrite(fo, "%.9f %0d\n", sampled.pop_front(), code);
    n_out++;
    if (n_out == n_in) begin
      $fclose(fo);
      $finish;
    end
  end

endmodule
