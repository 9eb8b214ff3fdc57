// Humlad control register testbench

`timescale 1ns / 1ps

module humlad_ctrl_tb;

  localparam int CLOCK_NS = 100;
  localparam int FAST_ROW_CLOCKS = 400;
  localparam int SLOW_ROW_CLOCKS = 900;
  localparam real BAND = 0.002;
  localparam real BAND_FLOOR = 1.0e-6;
  localparam int RANDOM_ROWS = 300;
  localparam int PRINT_LIMIT = 20;
  localparam int SEED = 1729;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       load = 1'b0;
  logic [5:0] code = 6'd0;
  logic       fast_in = 1'b0;
  logic       share_in = 1'b0;
  logic [5:0] n_share_in = 6'd0;
  logic [5:0] sel;
  logic       fast;
  logic       share, enable_low, enable_high;
  logic       connected;
  real        col, tap;

  // Reference register
  logic [5:0] expected_sel = 6'd63;
  logic       expected_fast = 1'b1;
  logic       expected_share = 1'b0;
  logic [1:0] expected_enables = 2'b10;

  // Reference share sequence, counted in clocks from its load
  bit         sequence_on = 1'b0;
  int         sequence_clock = 0;
  int         share_length = 0;
  logic [5:0] sequence_code = 6'd0;

  // Observed share pulse, and share and channel after the last edge
  int         pulse_clocks = 0;
  int         pulse_length = 0;
  bit         last_share = 1'b0;
  bit         last_connected = 1'b1;

  int      failures = 0;
  int      rows = 0;
  integer  seed = SEED;
  realtime last_edge = -1.0;
  realtime last_reset = -1.0;
  bit      watching = 1'b0;
  real     row_start_col = 0.0;
  int      row_starts = 0;
  real     level[0:63];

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

  // The bench judges only where each row ends, so the model updates every 500 ns: its
  // rest state is exact at any step, and its first stages stay stable with w_u dt near 0.5
  humlad_model #(.STEP_NS(5 * CLOCK_NS)) column (
      .sel(sel),
      .fast(fast),
      .share(share),
      .connected(connected),
      .sel_other(6'd0),
      .col(col),
      .tap(tap)
  );

  assign connected = enable_low | enable_high;

  always #(CLOCK_NS / 2) clk = ~clk;

  function automatic int pick(input int count);
    return $unsigned($random(seed)) % count;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Enables of the tree's half that holds a code, {enable_high, enable_low}
  function automatic logic [1:0] code_half(input logic [5:0] value);
    return value[5] ? 2'b10 : 2'b01;
  endfunction

  task automatic fail(input string what, input string expected, input string got);
    failures++;
    if (failures <= PRINT_LIMIT)
      $display("FAIL at %0.3f us: %s, expected %s, got %s", $realtime / 1000.0, what, expected,
               got);
    if (failures == PRINT_LIMIT) $display("further failures are counted without being printed");
  endtask

  // Track edges and resets
  always @(posedge clk) last_edge = $realtime;
  always @(negedge rst_n) last_reset = $realtime;

  // Note the column at every row start
  // The model starts a row at every change of sel or fast, and a shared row starts where
  // the channel connects again.
  always @(sel or fast or posedge connected) begin
    row_start_col = col;
    row_starts++;
  end

  always @(sel or fast or share or enable_low or enable_high)
    if (watching && $realtime != last_edge && $realtime != last_reset)
      fail("outputs changed between clock edges", "no change",
           $sformatf("sel %0d fast %0b share %0b enables %0b%0b", sel, fast, share, enable_high,
                     enable_low));

  // Watch share and the channel at every change
  // The check waits 1 ps, so that it sees every output of an edge or a reset settled.
  always @(share or enable_low or enable_high) begin
    #0.001;
    if (share === 1'b1 && connected === 1'b1)
      fail("share and channel", "never on together",
           $sformatf("share with enables %0b%0b", enable_high, enable_low));
    if (enable_low === 1'b1 && enable_high === 1'b1)
      fail("enable_low and enable_high", "never on together", "both on");
  end

  task automatic check_outputs(input string when);
    if (sel !== expected_sel)
      fail({"sel after ", when}, $sformatf("%0d", expected_sel), $sformatf("%0d", sel));
    if (fast !== expected_fast)
      fail({"fast after ", when}, $sformatf("%0b", expected_fast), $sformatf("%0b", fast));
    if (share !== expected_share)
      fail({"share after ", when}, $sformatf("%0b", expected_share), $sformatf("%0b", share));
    if ({enable_high, enable_low} !== expected_enables)
      fail({"enable_high, enable_low after ", when}, $sformatf("%b", expected_enables),
           $sformatf("%b", {enable_high, enable_low}));
  endtask

  // Set the reference register and the pulse watch to their reset state
  task automatic reference_reset();
    expected_sel = 6'd63;
    expected_fast = 1'b1;
    expected_share = 1'b0;
    expected_enables = code_half(6'd63);
    sequence_on = 1'b0;
    pulse_clocks = 0;
    pulse_length = 0;
    last_share = 1'b0;
    last_connected = 1'b1;
  endtask

  // Step the reference register over a clock edge out of reset
  // A load without share_in that cuts a share pulse short is taken as a sequence one clock
  // in with no pulse, so the channel connects on the next edge.
  task automatic reference_edge();
    if (load === 1'b1) begin
      expected_fast = fast_in;
      if (share_in === 1'b1 || expected_share) begin
        sequence_on = 1'b1;
        sequence_clock = share_in ? 0 : 1;
        share_length = share_in ? n_share_in : 0;
        sequence_code = code;
        expected_share = 1'b0;
        expected_enables = 2'b00;
      end else begin
        sequence_on = 1'b0;
        expected_sel = code;
        expected_enables = code_half(code);
      end
    end else if (sequence_on) begin
      sequence_clock++;
      expected_share = sequence_clock <= share_length;
      if (sequence_clock == share_length + 2) begin
        sequence_on = 1'b0;
        expected_sel = sequence_code;
        expected_enables = code_half(sequence_code);
      end
    end
  endtask

  // Check break-before-make and the share pulse just after an edge
  // These checks read the ports alone and do not use the reference register.
  task automatic check_sequence(input bit loaded, input bit shared, input int count);
    if (loaded) begin
      pulse_clocks = 0;
      pulse_length = shared ? count : 0;
    end
    if (share === 1'b1) pulse_clocks++;

    if (connected === 1'b1 && {enable_high, enable_low} !== code_half(sel))
      fail("connected half", $sformatf("%b for sel %0d", code_half(sel), sel),
           $sformatf("%b", {enable_high, enable_low}));
    if (share === 1'b1 && last_connected)
      fail("share", "off for a clock after the channel parts",
           "on a clock after the channel was on");
    if (connected === 1'b1 && last_share)
      fail("channel", "off for a clock after share falls", "on a clock after share was on");
    if (connected === 1'b1 && !last_connected && pulse_clocks != pulse_length)
      fail("share pulse before the channel connected", $sformatf("%0d clocks", pulse_length),
           $sformatf("%0d clocks", pulse_clocks));

    last_share = share === 1'b1;
    last_connected = connected === 1'b1;
  endtask

  // Judge the column at the end of a row
  // The comparisons are written so that a NaN from the model fails.
  task automatic check_column(input string name);
    real step, band, error;
    step  = tap - row_start_col;
    band  = BAND * magnitude(step) + BAND_FLOOR;
    error = col - tap;
    rows++;
    // The model's tap table, read at the reference register's code, gives the expected tap
    if (!(tap == column.design_voltage(expected_sel)))
      fail({name, ", tap"}, $sformatf("%.6f V", column.design_voltage(expected_sel)), $sformatf("%.6f V", tap));
    if (!(error <= band && error >= -band))
      fail({name, ", column"}, $sformatf("%.6f V within %.4f mV", tap, band * 1.0e3),
           $sformatf("%.6f V after a %.4f V step", col, step));
  endtask

  // Run the rest of a clock period and check the outputs just after its edge
  // Inputs move only between 5 ns and 95 ns after an edge. Each change of the noise
  // is a new code, a toggled fast_in, a toggled share_in with a new n_share_in, or a
  // load pulse that ends before the edge.
  task automatic cycle(input logic next_load, input logic [5:0] next_code, input logic next_fast,
                       input logic next_share, input logic [5:0] next_count, input int noise);
    bit loaded;
    if ($realtime - last_edge < 5.0) #(5.0 - ($realtime - last_edge));
    repeat (noise) begin
      #(1 + pick(15));
      case (pick(4))
        0: code = pick(64);
        1: fast_in = ~fast_in;
        2: begin
          share_in = ~share_in;
          n_share_in = pick(64);
        end
        default: begin
          load = 1'b1;
          code = pick(64);
          fast_in = pick(2);
          share_in = pick(2);
          n_share_in = pick(64);
          #(1 + pick(5));
          load = 1'b0;
        end
      endcase
    end
    #(1 + pick(9));
    load = next_load;
    code = next_code;
    fast_in = next_fast;
    share_in = next_share;
    n_share_in = next_count;
    if ($realtime - last_edge > CLOCK_NS - 5) $fatal(1, "stimulus overran the clock period");

    @(posedge clk);
    loaded = rst_n === 1'b1 && load === 1'b1;
    if (rst_n === 1'b1) reference_edge();
    #1;
    check_outputs("a clock edge");
    check_sequence(loaded, share_in, n_share_in);
  endtask

  task automatic idle(input int clocks, input bit noisy);
    int noise;
    repeat (clocks) begin
      noise = (noisy && pick(6) == 0) ? 1 + pick(3) : 0;
      if (noise) cycle(1'b0, pick(64), pick(2), pick(2), pick(64), noise);
      else cycle(1'b0, code, fast_in, share_in, n_share_in, 0);
    end
  endtask

  // Clocks from now to the end of the row, a share sequence still to run included
  function automatic int row_clocks();
    int clocks;
    clocks = expected_fast ? FAST_ROW_CLOCKS : SLOW_ROW_CLOCKS;
    if (sequence_on) clocks += share_length + 2 - sequence_clock;
    return clocks;
  endfunction

  // Draw n_share_in, mostly short
  function automatic logic [5:0] random_count();
    return pick(3) == 0 ? pick(64) : pick(6);
  endfunction

  // Load a code and idle for the row of the range just loaded
  task automatic row(input logic [5:0] row_code, input logic row_fast, input logic row_share,
                     input logic [5:0] row_count, input string name);
    cycle(1'b1, row_code, row_fast, row_share, row_count, 0);
    idle(row_clocks(), 1'b0);
    check_column(name);
  endtask

  // Assert reset between edges, hold it over some edges with loads, release it between edges
  task automatic reset_row(input int hold_edges, input string name);
    #(4 + pick(40));
    rst_n = 1'b0;
    reference_reset();
    #1 check_outputs("reset assertion");
    repeat (hold_edges) cycle(1'(pick(2)), 6'(pick(64)), 1'(pick(2)), 1'(pick(2)), 6'(pick(64)), 0);

    #(4 + pick(30));
    rst_n = 1'b1;
    #1 check_outputs("reset release");
    idle(FAST_ROW_CLOCKS, 1'b0);
    check_column(name);
  endtask

  task automatic report(input string name);
    $display("%s done at %0.1f us, %0d rows judged, %0d failures so far", name, $realtime / 1000.0,
             rows, failures);
  endtask

  initial begin
    string name;
    string range_name;
    real step;
    int starts;
    int cut;
    int order[5];
    int plain_codes[6];
    int shared_codes[6];
    int counts[6];

    // Reset, with loads ignored during it
    #5 rst_n = 1'b0;
    reference_reset();
    #1 check_outputs("reset assertion");
    watching = 1'b1;
    idle(1, 1'b0);
    cycle(1'b1, 6'd5, 1'b0, 1'b0, 6'd0, 0);
    cycle(1'b1, 6'd40, 1'b1, 1'b1, 6'd3, 0);
    #20 rst_n = 1'b1;
    #1 check_outputs("reset release");
    idle(FAST_ROW_CLOCKS, 1'b0);
    check_column("reset row");
    report("reset");

    // Load every code in the fast range, then in the low-power range
    for (int value = 0; value < 64; value++) begin
      row(value, 1'b1, 1'b0, 6'd0, $sformatf("fast row %0d", value));
      level[value] = tap;
    end
    for (int value = 1; value < 64; value++)
      if (!(level[value] < level[value-1]))
        fail($sformatf("tap of code %0d", value),
             $sformatf("below %.6f V", level[value-1]), $sformatf("%.6f V", level[value]));
    if (!(magnitude(level[0] - 2.7) <= BAND_FLOOR))
      fail("tap of code 0", "2.700000 V", $sformatf("%.6f V", level[0]));
    if (!(magnitude(level[63] - 0.3) <= BAND_FLOOR))
      fail("tap of code 63", "0.300000 V", $sformatf("%.6f V", level[63]));
    report("fast sweep");
    for (int value = 63; value >= 0; value--)
      row(value, 1'b0, 1'b0, 6'd0, $sformatf("low-power row %0d", value));
    report("low-power sweep");

    // Hold with load low over every code and both ranges, with load pulses between edges
    for (int value = 0; value < 128; value++)
      cycle(1'b0, value % 64, value / 64, value % 2, value, 3);
    check_column("held row");
    report("hold");

    // Reset in a low-power row while the column moves, then halfway through a fast row
    cycle(1'b1, 6'd26, 1'b0, 1'b0, 6'd0, 0);
    idle(30, 1'b0);
    reset_row(2, "reset in a low-power row");
    cycle(1'b1, 6'd37, 1'b1, 1'b0, 6'd0, 0);
    idle(FAST_ROW_CLOCKS / 2, 1'b0);
    reset_row(0, "reset in a fast row");
    report("reset in a row");

    // Run the settle sequence in each range
    order = '{63, 63, 26, 0, 37};
    for (int range = 1; range >= 0; range--) begin
      range_name = range ? "fast" : "low-power";
      foreach (order[index]) begin
        name = $sformatf("settle %0d %s", order[index], range_name);
        starts = row_starts;
        row(order[index], range, 1'b0, 6'd0, name);
        step = tap - row_start_col;
        if (row_starts == starts)
          $display("%s, no new row, column %.1f uV off", name, (col - tap) * 1.0e6);
        else
          $display("%s, step %.4f V, column %.1f uV off", name, step, (col - tap) * 1.0e6);
      end
    end
    report("settle");

    // Alternate plain and shared rows over both halves and both ranges
    plain_codes = '{12, 52, 32, 31, 0, 63};
    shared_codes = '{40, 9, 31, 32, 63, 0};
    counts = '{0, 1, 2, 3, 8, 63};
    foreach (counts[index]) begin
      row(plain_codes[index], index % 2, 1'b0, 6'd0,
          $sformatf("plain row %0d", plain_codes[index]));
      row(shared_codes[index], index % 2 == 0, 1'b1, counts[index],
          $sformatf("shared row %0d, n_share_in %0d", shared_codes[index], counts[index]));
    end
    row(6'd0, 1'b0, 1'b1, 6'd4, "shared row of the code already connected");
    report("shared rows");

    // Load again in each phase of a sequence
    cycle(1'b1, 6'd45, 1'b1, 1'b1, 6'd5, 0);
    row(6'd20, 1'b0, 1'b1, 6'd2, "shared load with the channel just parted");
    cycle(1'b1, 6'd50, 1'b1, 1'b1, 6'd6, 0);
    idle(3, 1'b0);
    row(6'd5, 1'b1, 1'b1, 6'd1, "shared load during a share pulse");
    cycle(1'b1, 6'd50, 1'b0, 1'b1, 6'd6, 0);
    idle(3, 1'b0);
    row(6'd27, 1'b1, 1'b0, 6'd0, "plain load during a share pulse");
    cycle(1'b1, 6'd10, 1'b1, 1'b1, 6'd2, 0);
    idle(3, 1'b0);
    row(6'd33, 1'b1, 1'b0, 6'd0, "plain load on the edge that would connect");
    cycle(1'b1, 6'd10, 1'b0, 1'b1, 6'd0, 0);
    idle(1, 1'b0);
    row(6'd58, 1'b1, 1'b1, 6'd3, "shared load on the edge that would connect");
    report("load during a sequence");

    // Reset during a share pulse, then with the channel parted
    cycle(1'b1, 6'd30, 1'b1, 1'b1, 6'd10, 0);
    idle(4, 1'b0);
    reset_row(1, "reset during a share pulse");
    cycle(1'b1, 6'd30, 1'b0, 1'b1, 6'd10, 0);
    reset_row(0, "reset with the channel parted");
    report("reset during a sequence");

    // Run seeded random rows, half of them shared
    // Some rows start with a load cut short by the next one, early or in its share sequence,
    // and some end early in a reset.
    for (int count = 1; count <= RANDOM_ROWS; count++) begin
      case (pick(10))
        0: reset_row(pick(3), "random reset");
        1: begin
          cycle(1'b1, pick(64), pick(2), pick(2), random_count(), pick(4));
          cut = sequence_on && pick(2) ? pick(share_length + 2) : pick(row_clocks());
          idle(cut, 1'b1);
          reset_row(pick(3), "random reset in a row");
        end
        default: begin
          if (pick(4) == 0) begin
            cycle(1'b1, pick(64), pick(2), pick(2), random_count(), pick(4));
            if (sequence_on) idle(pick(share_length + 3), 1'b1);
          end
          cycle(1'b1, pick(64), pick(2), pick(2), random_count(), pick(4));
          idle(row_clocks(), 1'b1);
          check_column($sformatf("random row %0d", count));
        end
      endcase
      if (count % 50 == 0) report($sformatf("random row %0d of %0d", count, RANDOM_ROWS));
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
