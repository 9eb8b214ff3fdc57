// Humlad control register

`timescale 1ns / 1ps

module humlad_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [5:0] code,
    input  logic       fast_in,
    output logic [5:0] sel,
    output logic       fast
);

  // Code 63 selects the lowest level, so reset parks the column there in the fast range
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel  <= 6'd63;
      fast <= 1'b1;
    end else if (load) begin
      sel  <= code;
      fast <= fast_in;
    end
  end

endmodule
