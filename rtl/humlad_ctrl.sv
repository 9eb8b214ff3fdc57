// Humlad control register

`timescale 1ns / 1ps

module humlad_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [5:0] code,
    input  logic       fast_in,
    input  logic       share_in,
    input  logic [5:0] n_share_in,
    output logic [5:0] sel,
    output logic       fast,
    output logic       share,
    output logic       enable_low,
    output logic       enable_high
);

  typedef enum logic [1:0] {
    CONNECTED,
    PARTED,
    SHARING,
    RELEASED
  } phase_t;

  phase_t     phase;
  logic [5:0] next_code;
  logic [5:0] count;

  // Connect the tree's half that holds a code
  function automatic logic [1:0] halves(input logic [5:0] value);
    halves = value[5] ? 2'b10 : 2'b01;
  endfunction

  // Run each shared row break-before-make
  // A load with share_in parts the channel from its column, shares for n_share_in
  // clocks a clock later, and connects the new code a clock after the share ends.
  // Without share_in the code reaches the tree on the load edge while share is low.
  // A load during a sequence starts it again, and the channel stays parted meanwhile.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= CONNECTED;
      next_code <= 6'd63;
      count <= 6'd0;
      sel <= 6'd63;
      fast <= 1'b1;
      share <= 1'b0;
      {enable_high, enable_low} <= halves(6'd63);
    end else if (load) begin
      next_code <= code;
      count <= n_share_in;
      fast <= fast_in;
      share <= 1'b0;
      if (share_in) begin
        phase <= PARTED;
        {enable_high, enable_low} <= 2'b00;
      end else if (share) begin
        // A load without share_in that cuts a share pulse short still connects a clock
        // later, because share falling and an enable rising on one edge would overlap.
        phase <= RELEASED;
      end else begin
        phase <= CONNECTED;
        sel <= code;
        {enable_high, enable_low} <= halves(code);
      end
    end else begin
      case (phase)
        PARTED: begin
          if (count == 6'd0) phase <= RELEASED;
          else phase <= SHARING;
          share <= count != 6'd0;
        end
        SHARING: begin
          count <= count - 6'd1;
          if (count == 6'd1) begin
            phase <= RELEASED;
            share <= 1'b0;
          end
        end
        RELEASED: begin
          phase <= CONNECTED;
          sel <= next_code;
          {enable_high, enable_low} <= halves(next_code);
        end
        default: ;
      endcase
    end
  end

endmodule
