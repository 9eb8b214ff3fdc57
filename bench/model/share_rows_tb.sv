// Humlad model shared rows

`timescale 1ns / 1ps

module humlad_model_share_rows #(
    parameter string ROWS = "share_rows.txt"
);

  localparam int MAX_SAMPLES = 20000;
  localparam real SAMPLE_NS = 10.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       load = 1'b0;
  logic       fast_in = 1'b1;
  logic       share_in = 1'b0;
  logic [5:0] code = 6'd63;
  logic [5:0] code_other = 6'd63;
  logic [5:0] n_share = 6'd0;
  logic [5:0] sel, sel_other;
  logic       fast, share, enable_low, enable_high;
  real        col, tap;
  real        trace[0:MAX_SAMPLES-1];
  real        level_at_connect, other_at_connect;

  humlad_ctrl register (
      .clk(clk),
      .rst_n(rst_n),
      .load(load),
      .code(code),
      .fast_in(fast_in),
      .share_in(share_in),
      .n_share_in(n_share),
      .sel(sel),
      .fast(fast),
      .share(share),
      .enable_low(enable_low),
      .enable_high(enable_high)
  );

  // The other group's register takes the same loads, so its columns part, share and
  // connect with the drawn one's
  humlad_ctrl other_register (
      .clk(clk),
      .rst_n(rst_n),
      .load(load),
      .code(code_other),
      .fast_in(fast_in),
      .share_in(share_in),
      .n_share_in(n_share),
      .sel(sel_other),
      .fast(),
      .share(),
      .enable_low(),
      .enable_high()
  );

  humlad_model model (
      .sel(sel),
      .fast(fast),
      .share(share),
      .connected(enable_low | enable_high),
      .sel_other(sel_other),
      .col(col),
      .tap(tap)
  );

  // With +trace, both groups' columns and the switches every sample go to trace.txt
  int trace_file = 0;
  initial if ($test$plusargs("trace")) trace_file = $fopen("trace.txt", "w");
  always #(SAMPLE_NS) if (trace_file != 0)
    $fwrite(trace_file, "%.9e %.7f %.7f %0d %0d %0d\n", $realtime * 1.0e-9, col, model.other, share,
            enable_low | enable_high, sel);

  // Note both groups' levels as the new code connects, which ends any share
  always @(posedge enable_low or posedge enable_high) begin
    level_at_connect = model.column;
    other_at_connect = model.other;
  end

  // Load a row on a clock edge, clock it for row_ns and sample the far end from that edge
  // The row settles at the last time its column leaves a band of 0.2 % of the design
  // step around its value at the row's end.
  task automatic run_row(input int next, input int next_other, input int shared, input int clocks,
                         input real clock_ns, input real row_ns, input real from_level,
                         output real settled_ns, output real overshoot);
    real final_level, band, step, direction, beyond;
    int samples, cycles;
    samples = $rtoi(row_ns / SAMPLE_NS);
    cycles = $rtoi(row_ns / clock_ns + 0.5);
    if (samples > MAX_SAMPLES) $fatal(1, "a row of %.0f ns is longer than the trace", row_ns);
    if (cycles * clock_ns != row_ns) $fatal(1, "a row of %.0f ns is not a whole number of %.0f ns clocks", row_ns, clock_ns);

    code = next;
    code_other = next_other;
    share_in = shared;
    n_share = clocks;
    load = 1'b1;
    level_at_connect = col;
    other_at_connect = model.other;
    fork
      repeat (cycles) begin
        clk = 1'b1;
        #(clock_ns / 2.0);
        clk = 1'b0;
        load = 1'b0;
        #(clock_ns / 2.0);
      end
      for (int n = 0; n < samples; n++) begin
        #(SAMPLE_NS);
        trace[n] = col;
      end
    join

    final_level = trace[samples-1];
    step = model.design_voltage(next) - from_level;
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

  // Read one row: code, the other group's code, share flag, share clocks and clock period
  task automatic read_row(input int handle, output bit found, output int next, output int next_other,
                          output int shared, output int clocks, output real clock_ns);
    int fields;
    fields = $fscanf(handle, "%d %d %d %d %f", next, next_other, shared, clocks, clock_ns);
    found = fields > 0;
    if (found && fields != 5) $fatal(1, "%s has a row of %0d fields, not 5", ROWS, fields);
    if (found && (next < 0 || next > 63 || next_other < 0 || next_other > 63))
      $fatal(1, "%s has a code outside 0 to 63", ROWS);
    if (found && (shared < 0 || shared > 1 || clocks < 0 || clocks > 63 || !(clock_ns > 0.0)))
      $fatal(1, "%s has a row with share %0d, %0d clocks of %.3f ns", ROWS, shared, clocks, clock_ns);
  endtask

  initial begin
    int handle, range, next, next_other, shared, clocks, previous, count;
    real first_ns, row_ns, clock_ns, settled, overshoot;
    bit found;
    handle = $fopen(ROWS, "r");
    if (handle == 0) $fatal(1, "can't open %s", ROWS);
    if ($fscanf(handle, "%d %f %f", range, first_ns, row_ns) != 3) $fatal(1, "%s has no header", ROWS);
    read_row(handle, found, next, next_other, shared, clocks, clock_ns);
    if (!found) $fatal(1, "%s has no rows", ROWS);
    fast_in = range;

    // Reset both registers, then rest in the first row
    #(SAMPLE_NS);
    rst_n = 1'b0;
    #(SAMPLE_NS);
    rst_n = 1'b1;
    #(SAMPLE_NS);
    run_row(next, next_other, shared, clocks, clock_ns, first_ns, model.design_voltage(63), settled, overshoot);
    previous = next;

    // Run the listed rows
    count = 0;
    $display("row from code settled_us overshoot_pct level_v other_v");
    read_row(handle, found, next, next_other, shared, clocks, clock_ns);
    while (found) begin
      count++;
      run_row(next, next_other, shared, clocks, clock_ns, row_ns, model.design_voltage(previous), settled, overshoot);
      $display("row %0d %0d %0d %.4f %.3f %.6f %.6f", count, previous, next, settled / 1000.0, overshoot * 100.0,
               level_at_connect, other_at_connect);
      previous = next;
      read_row(handle, found, next, next_other, shared, clocks, clock_ns);
    end
    $fclose(handle);
    $display("rows = %0d", count);
    $finish;
  end

endmodule
