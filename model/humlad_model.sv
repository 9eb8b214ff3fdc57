// Humlad real-number model

`timescale 1ns / 1ps

// Defaults are the block figures at tt, fast and low-power range
module humlad_model #(
    // Gamma references, V
    parameter real VIN0 = 2.700,
    parameter real VIN1 = 2.425,
    parameter real VIN2 = 2.075,
    parameter real VIN3 = 1.775,
    parameter real VIN4 = 1.200,
    parameter real VIN5 = 0.900,
    parameter real VIN6 = 0.550,
    parameter real VIN7 = 0.300,

    // String, channel and column
    parameter real    R_UNIT = 62.0,
    parameter real    R_ON   = 2.87e3,
    parameter real    R_LINE = 15.0e3,
    parameter real    C_COL  = 20.0e-12,
    parameter integer NCOL   = 132,

    // Switching delay of level shifter and mux, s
    parameter real T_DELAY = 5.1e-9,

    // Drive-point buffers in each range: recovery slew rate (V/s), output resistance (Ohm)
    // and the output current at which both were taken (A)
    parameter real SLEW_FAST  = 0.0986e6,
    parameter real SLEW_LP    = 0.0833e6,
    parameter real R_OUT_FAST = 200.0,
    parameter real R_OUT_LP   = 220.0,
    parameter real I_REF_FAST = 1.53e-3,
    parameter real I_REF_LP   = 1.53e-3,

    // Settling band as a fraction of the step, and the update interval in ns
    parameter real BAND    = 0.002,
    parameter real STEP_NS = 10.0
) (
    input  logic [5:0] sel,
    input  logic       fast,
    output real        col,
    output real        tap
);

  localparam int NTAP = 64;
  localparam int NDRIVE = 13;

  real segment_ohm[0:NTAP-2];
  real level[0:NTAP-1];
  real row_start, row_from, row_to, row_tau, row_slew_time;

  // Drive-point taps, top to bottom
  function automatic int drive_tap(input int d);
    case (d)
      0: return 0;
      1: return 1;
      2: return 4;
      3: return 8;
      4: return 14;
      5: return 20;
      6: return 32;
      7: return 43;
      8: return 49;
      9: return 55;
      10: return 59;
      11: return 62;
      default: return 63;
    endcase
  endfunction

  // Units of rsil between tap k and tap k+1
  function automatic int units(input int k);
    if (k == 0) return 22;
    if (k < 8) return 4;
    if (k < 55) return 2;
    if (k < 62) return 4;
    return 20;
  endfunction

  // Interpolate by unit counts between two drive points
  function automatic void fill_between(input int top, input int bottom);
    int total, below;
    total = 0;
    for (int k = top; k < bottom; k++) total += units(k);
    below = total;
    for (int k = top + 1; k < bottom; k++) begin
      below -= units(k - 1);
      level[k] = level[bottom] + (level[top] - level[bottom]) * below / total;
    end
  endfunction

  // Tap voltages from the references and the dividers' ideal ratios
  function automatic void build_taps();
    level[0]  = VIN0;
    level[1]  = VIN1;
    level[8]  = VIN2;
    level[20] = VIN3;
    level[43] = VIN4;
    level[55] = VIN5;
    level[62] = VIN6;
    level[63] = VIN7;
    level[4]  = VIN1 - (VIN1 - VIN2) * 3.0 / 7.0;
    level[14] = VIN2 - (VIN2 - VIN3) * 6.0 / 12.0;
    level[32] = VIN3 - (VIN3 - VIN4) * 12.0 / 23.0;
    level[49] = VIN4 - (VIN4 - VIN5) * 6.0 / 12.0;
    level[59] = VIN5 - (VIN5 - VIN6) * 4.0 / 7.0;
    for (int d = 0; d < NDRIVE - 1; d++) fill_between(drive_tap(d), drive_tap(d + 1));
    for (int k = 0; k < NTAP - 1; k++) segment_ohm[k] = units(k) * R_UNIT;
  endfunction

  // Nearest drive points above and below a tap
  function automatic int drive_above(input int k);
    int found;
    found = 0;
    for (int d = 0; d < NDRIVE; d++) if (drive_tap(d) <= k) found = drive_tap(d);
    return found;
  endfunction

  function automatic int drive_below(input int k);
    for (int d = 0; d < NDRIVE; d++) if (drive_tap(d) >= k) return drive_tap(d);
    return NTAP - 1;
  endfunction

  // String resistance between two taps
  function automatic real string_ohm(input int from, input int to);
    real sum;
    sum = 0.0;
    for (int k = from; k < to; k++) sum += segment_ohm[k];
    return sum;
  endfunction

  // Thevenin resistance of the string at a tap, between its two drive points
  function automatic real thevenin(input int k);
    real above, below;
    above = string_ohm(drive_above(k), k);
    below = string_ohm(k, drive_below(k));
    if (above == 0.0 || below == 0.0) return 0.0;
    return above * below / (above + below);
  endfunction

  // Share of the row current taken by the nearer drive point
  function automatic real nearer_share(input int k);
    real above, below;
    above = string_ohm(drive_above(k), k);
    below = string_ohm(k, drive_below(k));
    if (above == 0.0 || below == 0.0) return 1.0;
    return (above < below ? below : above) / (above + below);
  endfunction

  function automatic real design_voltage(input int code);
    return level[code];
  endfunction

  // Series resistance of the row: tap Thevenin plus the channels' share
  function automatic real row_resistance(input int code);
    return thevenin(code) + (R_ON + R_LINE / 3.0) / NCOL;
  endfunction

  // Row time constant, tau = (R_th + (R_on + R_line / 3) / N) N C_col
  function automatic real row_time_constant(input int code);
    return row_resistance(code) * NCOL * C_COL;
  endfunction

  // Slew recovery of the nearer drive point, T_SR = I_dp R_out / SR
  // The class-AB output resistance falls as the current rises, so the dip is held at its
  // value at the reference current above it.
  function automatic real slew_time(input int code, input bit fast_range, input real step);
    real current, limit;
    current = nearer_share(code) * (step < 0.0 ? -step : step) / row_resistance(code);
    limit   = fast_range ? I_REF_FAST : I_REF_LP;
    if (current > limit) current = limit;
    if (fast_range) return current * R_OUT_FAST / SLEW_FAST;
    return current * R_OUT_LP / SLEW_LP;
  endfunction

  // Settling time of a row, T_d + T_SR + tau ln(dV / band)
  function automatic real settling_time(input int code, input bit fast_range, input real step);
    if (step == 0.0) return 0.0;
    return T_DELAY + slew_time(code, fast_range, step) + row_time_constant(code) * $ln(1.0 / BAND);
  endfunction

  // Column after the row start: held through T_d and T_SR, then exponential
  function automatic real column_at(input real t);
    real elapsed;
    elapsed = t - row_start - T_DELAY - row_slew_time;
    if (elapsed <= 0.0) return row_from;
    return row_to + (row_from - row_to) * $exp(-elapsed / row_tau);
  endfunction

  // Start a row at every change of code or range
  initial begin
    build_taps();
    row_start     = 0.0;
    row_from      = level[63];
    row_to        = level[63];
    row_tau       = 1.0e-9;
    row_slew_time = 0.0;
    col           = level[63];
    tap           = level[63];
  end

  always @(sel or fast) begin
    row_from      = column_at($realtime * 1.0e-9);
    row_start     = $realtime * 1.0e-9;
    row_to        = level[sel];
    row_tau       = row_time_constant(sel);
    row_slew_time = slew_time(sel, fast, row_to - row_from);
    tap           = level[sel];
  end

  // Update the column
  always #(STEP_NS) col = column_at($realtime * 1.0e-9);

endmodule
