// Humlad model settle run

`timescale 1ns / 1ps

module humlad_model_settle #(
    parameter real    R_UNIT     = 80.0,
    parameter real    R_ON       = 6.0e3,
    parameter real    T_DELAY    = 5.0e-9,
    parameter real    SLEW_FAST  = 0.1e6,
    parameter real    SLEW_LP    = 0.05e6,
    parameter real    R_OUT_FAST = 250.0,
    parameter real    R_OUT_LP   = 250.0,
    parameter real    I_REF_FAST = 1.2e-3,
    parameter real    I_REF_LP   = 1.2e-3,
    parameter integer FAST       = 1
);

  localparam real ROW_NS = FAST ? 40000.0 : 90000.0;
  localparam real START_NS = 2000.0;
  localparam int SAMPLES = FAST ? 4000 : 9000;

  logic [5:0] sel;
  logic       fast;
  real        col, tap;
  real        trace[0:8999];

  humlad_model #(
      .R_UNIT(R_UNIT), .R_ON(R_ON), .T_DELAY(T_DELAY),
      .SLEW_FAST(SLEW_FAST), .SLEW_LP(SLEW_LP), .R_OUT_FAST(R_OUT_FAST), .R_OUT_LP(R_OUT_LP),
      .I_REF_FAST(I_REF_FAST), .I_REF_LP(I_REF_LP)
  ) model (.sel(sel), .fast(fast), .col(col), .tap(tap));

  // Sample one row and return the last time the column leaves the band of its final value
  task run_row(input int code, input real from_level, output real settled_ns);
    real final_level, band;
    sel = code;
    for (int n = 0; n < SAMPLES; n++) begin
      #10;
      trace[n] = col;
    end
    final_level = trace[SAMPLES-1];
    band = 0.002 * (model.design_voltage(code) - from_level);
    if (band < 0.0) band = -band;
    settled_ns = 0.0;
    for (int n = 0; n < SAMPLES; n++)
      if (trace[n] > final_level + band || trace[n] < final_level - band) settled_ns = 10.0 * (n + 1);
  endtask

  initial begin
    real rise, fall, unused;
    sel  = 63;
    fast = FAST;
    #(START_NS);

    // Follow the settle bench: 63, 26, 0, 37
    run_row(63, model.design_voltage(63), unused);
    run_row(26, model.design_voltage(63), rise);
    $display("row 26 from 0.3 V: %.4f us, equation %.4f us", rise / 1000.0,
             model.settling_time(26, FAST, model.design_voltage(26) - model.design_voltage(63)) * 1.0e6);
    run_row(0, model.design_voltage(26), unused);
    run_row(37, model.design_voltage(0), fall);
    $display("row 37 from 2.7 V: %.4f us, equation %.4f us", fall / 1000.0,
             model.settling_time(37, FAST, model.design_voltage(37) - model.design_voltage(0)) * 1.0e6);
    $display("ts_rise_us = %.4f", rise / 1000.0);
    $display("ts_fall_us = %.4f", fall / 1000.0);
    $display("ts_us = %.4f", (rise > fall ? rise : fall) / 1000.0);
    $finish;
  end

endmodule
