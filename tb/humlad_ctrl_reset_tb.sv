// Humlad control register reset testbench

`timescale 1ns / 1ps

module humlad_ctrl_reset_tb;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       load = 1'bx;
  logic [5:0] code = 6'bx;
  logic       fast_in = 1'bx;
  logic       share_in = 1'bx;
  logic [5:0] n_share_in = 6'bx;
  logic [5:0] sel;
  logic       fast;
  logic       share, enable_low, enable_high;

  int unknown = 0;

  humlad_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .load(load),
      .code(code),
      .fast_in(fast_in),
      .share_in(share_in),
      .n_share_in(n_share_in),
      .sel(sel),
      .fast(fast),
      .share(share),
      .enable_low(enable_low),
      .enable_high(enable_high)
  );

  // Count the unknown output bits
  task automatic count_unknown(input string when);
    int found;
    found = 0;
    foreach (sel[bit_index]) if ($isunknown(sel[bit_index])) found++;
    if ($isunknown(fast)) found++;
    if ($isunknown(share)) found++;
    if ($isunknown(enable_low)) found++;
    if ($isunknown(enable_high)) found++;
    unknown += found;
    $display("%s, sel %b fast %b share %b enable_low %b enable_high %b, %0d unknown bits", when,
             sel, fast, share, enable_low, enable_high, found);
  endtask

  // Assert reset after time zero, so that the register sees the edge
  initial begin
    $display("clk, load, code, fast_in, share_in and n_share_in unknown throughout, no clock edge");
    #5 rst_n = 1'b0;
    #20 count_unknown("reset asserted");
    rst_n = 1'b1;
    #20 count_unknown("reset released");
    #200 count_unknown("200 ns after release");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
