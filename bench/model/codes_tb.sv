// Humlad model, settling of every code

`timescale 1ns / 1ps

module humlad_model_codes #(
    parameter real R_UNIT     = 80.0,
    parameter real R_ON       = 6.0e3,
    parameter real T_DELAY    = 5.0e-9,
    parameter real SLEW_FAST  = 0.07e6,
    parameter real SLEW_LP    = 0.06e6,
    parameter real R_OUT_FAST = 220.0,
    parameter real R_OUT_LP   = 240.0,
    parameter real I_REF_FAST = 1.2e-3,
    parameter real I_REF_LP   = 1.2e-3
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

  // Run one row and return the last time the column leaves the band of its final value
  task run_row(input int code, input int samples, input real from_level, output real settled_ns);
    real final_level, band;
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

  initial begin
    real settled, unused;
    int samples;
    $display("range start code level_v settled_us equation_us");
    for (int range = 1; range >= 0; range--) begin
      fast    = range;
      samples = range ? 4000 : 9000;
      for (int start = 63; start >= 0; start -= 63) begin
        for (int code = 0; code < 64; code++) begin
          // Park the column on the starting level, then step to the code
          run_row(start, samples, model.design_voltage(start), unused);
          run_row(code, samples, model.design_voltage(start), settled);
          $display("%s %.3f %0d %.4f %.3f %.3f", range ? "fast" : "low_power", model.design_voltage(start), code,
                   model.design_voltage(code), settled / 1000.0,
                   model.settling_time(code, range, model.design_voltage(code) - model.design_voltage(start)) * 1.0e6);
        end
      end
    end
    $finish;
  end

endmodule
