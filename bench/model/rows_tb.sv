// Humlad model row runs
//
// Runs the rows listed in ROWS, a file of one line "fast first_ns row_ns" and then the
// codes, the first of them the state the macro rests in. Each later row is measured as
// the transistor benches measure it: from the row's start to the last time the column
// leaves a band of 0.2 % of the design step around its value at the row's end. The
// model's block parameters come from a defparam module compiled beside this one.

`timescale 1ns / 1ps

module humlad_model_rows #(
    parameter string ROWS = "rows_codes.txt"
);

  localparam int MAX_SAMPLES = 20000;
  localparam real SAMPLE_NS = 10.0;

  logic [5:0] sel;
  logic       fast;
  real        col, tap;
  real        trace[0:MAX_SAMPLES-1];

  humlad_model model (.sel(sel), .fast(fast), .share(1'b0), .connected(1'b1), .sel_other(6'd0),
                      .col(col), .tap(tap));

  // With +trace, the column and the 13 drive points every sample go to trace.txt
  int trace_file = 0;
  initial if ($test$plusargs("trace")) trace_file = $fopen("trace.txt", "w");
  always #(SAMPLE_NS) if (trace_file != 0) begin
    $fwrite(trace_file, "%.9e %.7f", $realtime * 1.0e-9, col);
    for (int d = 0; d < 13; d++) $fwrite(trace_file, " %.7f", model.drive_v[d]);
    $fwrite(trace_file, "\n");
  end

  // Run one row and return the last time its column leaves the band, and its overshoot
  // beyond the end value as a share of the step
  task automatic run_row(input int code, input real row_ns, input real from_level, output real settled_ns,
                         output real overshoot);
    real final_level, band, step, direction, beyond;
    int samples;
    samples = $rtoi(row_ns / SAMPLE_NS);
    if (samples > MAX_SAMPLES) $fatal(1, "a row of %.0f ns is longer than the trace", row_ns);
    sel = code;
    for (int n = 0; n < samples; n++) begin
      #(SAMPLE_NS);
      trace[n] = col;
    end
    final_level = trace[samples-1];
    step = model.design_voltage(code) - from_level;
    band = 0.002 * (step < 0.0 ? -step : step);
    direction = step < 0.0 ? -1.0 : 1.0;
    settled_ns = 0.0;
    overshoot = 0.0;
    for (int n = 0; n < samples; n++) begin
      if (trace[n] > final_level + band || trace[n] < final_level - band) settled_ns = SAMPLE_NS * (n + 1);
      beyond = direction * (trace[n] - final_level) / (step < 0.0 ? -step : step);
      if (beyond > overshoot) overshoot = beyond;
    end
  endtask

  initial begin
    int handle, range, code, previous, count;
    real first_ns, row_ns, settled, overshoot;
    handle = $fopen(ROWS, "r");
    if (handle == 0) $fatal(1, "can't open %s", ROWS);
    if ($fscanf(handle, "%d %f %f", range, first_ns, row_ns) != 3) $fatal(1, "%s has no header", ROWS);
    if ($fscanf(handle, "%d", previous) != 1) $fatal(1, "%s has no codes", ROWS);
    fast = range;
    sel = previous;
    #(first_ns);
    count = 0;
    $display("row from code settled_us overshoot_pct");
    while ($fscanf(handle, "%d", code) == 1) begin
      count++;
      run_row(code, row_ns, model.design_voltage(previous), settled, overshoot);
      $display("row %0d %0d %0d %.4f %.3f", count, previous, code, settled / 1000.0, overshoot * 100.0);
      previous = code;
    end
    $fclose(handle);
    $display("rows = %0d", count);
    $finish;
  end

endmodule
