// Humlad model row runs

`timescale 1ns / 1ps

module humlad_model_rows #(
    parameter real    R_UNIT     = 80.0,
    parameter real    R_ON       = 5.75e3,
    parameter real    T_DELAY    = 4.4e-9,
    parameter real    SLEW_FAST  = 0.0765e6,
    parameter real    SLEW_LP    = 0.066e6,
    parameter real    R_OUT_FAST = 234.0,
    parameter real    R_OUT_LP   = 258.0,
    parameter real    I_REF_FAST = 1.18e-3,
    parameter real    I_REF_LP   = 1.18e-3,
    parameter integer FAST       = 1,
    // 0 runs the settle bench's sequence in the range FAST, 1 every code in both ranges
    parameter integer ALL_CODES  = 0
);

  logic [5:0] sel;
  logic       fast;
  real        col, tap;
  real        trace[0:8999];

  humlad_model #(
      .R_UNIT(R_UNIT), .R_ON(R_ON), .T_DELAY(T_DELAY),
      .SLEW_FAST(SLEW_FAST), .SLEW_LP(SLEW_LP), .R_OUT_FAST(R_OUT_FAST), .R_OUT_LP(R_OUT_LP),
      .I_REF_FAST(I_REF_FAST), .I_REF_LP(I_REF_LP)
  ) model (.sel(sel), .fast(fast), .col(col), .tap(tap));

  // Run one row of the present range and return the last time the column leaves
  // the band of its final value
  task run_row(input int code, input real from_level, output real settled_ns);
    real final_level, band;
    int samples;
    samples = fast ? 4000 : 9000;
    sel = code;
    for (int n = 0; n < samples; n++) begin
      #10;
      trace[n] = col;
    end
    final_level = trace[samples-1];
    band = 0.002 * (model.design_voltage(code) - from_level);
    if (band < 0.0) band = -band;
    settled_ns = 0.0;
    for (int n = 0; n < samples; n++)
      if (trace[n] > final_level + band || trace[n] < final_level - band) settled_ns = 10.0 * (n + 1);
  endtask

  // Follow the settle bench: 63, 26, 0, 37
  task settle_sequence();
    real rise, fall, unused;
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
  endtask

  // Step to every code from both ends of the string, in both ranges
  task every_code();
    real settled, unused;
    $display("range start code level_v settled_us equation_us");
    for (int range = 1; range >= 0; range--) begin
      fast = range;
      for (int start = 63; start >= 0; start -= 63) begin
        for (int code = 0; code < 64; code++) begin
          run_row(start, model.design_voltage(start), unused);
          run_row(code, model.design_voltage(start), settled);
          $display("%s %.3f %0d %.4f %.3f %.3f", range ? "fast" : "low_power", model.design_voltage(start), code,
                   model.design_voltage(code), settled / 1000.0,
                   model.settling_time(code, range, model.design_voltage(code) - model.design_voltage(start)) * 1.0e6);
        end
      end
    end
  endtask

  initial begin
    sel  = 63;
    fast = FAST;
    if (ALL_CODES) begin
      every_code();
    end else begin
      #2000;
      settle_sequence();
    end
    $finish;
  end

endmodule
