// Humlad real-number model
//
// A row is the paper's slew-then-exponential settling (Gao, Wei and Gao, "Two-Stage
// Driving Circuit for One-Chip TFT-LCD Driver IC", section 4.3, equations 6 to 13),
// completed for this circuit. The column's charge is drawn through the channel and
// the tap's place in the string (equations 3 to 5), from the 13 drive points; each
// drive point is its buffer's closed loop in place: a first stage that integrates the
// error at the buffer's unity-gain frequency and slews at its slew rate (equations 6
// and 7), a second pole placed by the loop's phase margin, and a class-AB output stage
// whose drop grows with the current it gives. The model holds the mid-string taps; at
// the drive-point codes it misses the transistors, because the output stage here has
// no memory of how far the row's first swing pushed its class-AB gates ("Every code on
// transistors and in the model").
// The string, the drive points and the column are solved together every STEP_NS,
// so a drive point's dip, its recovery and overshoot, and the second-stage drive
// points that follow their dividers come out of the same equations at every code.
// A shared row parts the columns from their taps, equalises them on the share line
// and then settles them from the shared level. NCOL_OTHER of the NCOL columns can
// sit on a second code (sel_other) and take part in the row and its share.

`timescale 1ns / 1ps

// Defaults are the block figures at tt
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

    // String unit, Ohm
    parameter real R_UNIT = 61.99,

    // Channel on-resistance through the six mux levels at tap voltages 0.3 V to 2.7 V, Ohm
    parameter real R_ON_03 = 1854.7,
    parameter real R_ON_06 = 2035.8,
    parameter real R_ON_09 = 2299.2,
    parameter real R_ON_12 = 2712.5,
    parameter real R_ON_15 = 2872.6,
    parameter real R_ON_18 = 2920.7,
    parameter real R_ON_21 = 3186.3,
    parameter real R_ON_24 = 3227.8,
    parameter real R_ON_27 = 2645.2,

    // Column line and load, NCOL_OTHER of the NCOL columns on sel_other
    parameter real    R_LINE     = 15.0e3,
    parameter real    C_COL      = 20.0e-12,
    parameter integer NCOL       = 132,
    parameter integer NCOL_OTHER = 0,

    // Share switch's on-resistance at 1.5 V, Ohm
    parameter real R_SHARE = 478.9,

    // Switching delay of level shifter and mux, s
    parameter real T_DELAY = 5.11e-9,

    // Drive-point buffers, NMOS-input (T0 to T20) and PMOS-input (T32 to T63), in each range:
    // unity-gain frequency (Hz), slew rate of the first stage (V/s), and the output stage's
    // drop V1 at 1 mA, its exponent BETA and its quiescent current IQ (A)
    parameter real FU_N_FAST   = 164.2e3,
    parameter real FU_P_FAST   = 161.8e3,
    parameter real FU_N_LP     = 103.5e3,
    parameter real FU_P_LP     = 105.2e3,
    parameter real SR_N_FAST   = 0.471e6,
    parameter real SR_P_FAST   = 0.439e6,
    parameter real SR_N_LP     = 0.217e6,
    parameter real SR_P_LP     = 0.203e6,
    parameter real V1_N_FAST   = 0.2362,
    parameter real V1_P_FAST   = 0.2434,
    parameter real V1_N_LP     = 0.2325,
    parameter real V1_P_LP     = 0.2405,
    parameter real BETA_N_FAST = 0.388,
    parameter real BETA_P_FAST = 0.382,
    parameter real BETA_N_LP   = 0.388,
    parameter real BETA_P_LP   = 0.376,
    parameter real IQ_N_FAST   = 31.6e-6,
    parameter real IQ_P_FAST   = 25.1e-6,
    parameter real IQ_N_LP     = 9.4e-6,
    parameter real IQ_P_LP     = 6.7e-6,
    // Phase margin of each type's loop unloaded, deg, which places its second pole
    parameter real PM_N_FAST   = 85.3,
    parameter real PM_P_FAST   = 83.4,
    parameter real PM_N_LP     = 85.5,
    parameter real PM_P_LP     = 83.3,

    // Update interval in ns
    parameter real STEP_NS = 10.0
) (
    input  logic [5:0] sel,
    input  logic       fast,
    input  logic       share,
    input  logic       connected,
    input  logic [5:0] sel_other,
    output real        col,
    output real        tap
);

  localparam int NTAP = 64;
  localparam int NDRIVE = 13;
  localparam real PI = 3.14159265358979;
  // Reference current of the output stage's drop
  localparam real I1 = 1.0e-3;
  // Newton on the drive points' currents, started from the last step's: two passes, or one
  // within this tolerance (A); a third moves a row's settling by less than 10 ns
  localparam int NEWTON = 2;
  localparam real NEWTON_TOL = 1.0e-11;
  // A row is settled, and the model stops updating, once every buffer's error and the
  // column's distance from its tap are below this
  localparam real IDLE_V = 1.0e-6;
  localparam real DT = STEP_NS * 1.0e-9;
  localparam int NCOL_OWN = NCOL - NCOL_OTHER;

  real level[0:NTAP-1];
  real position[0:NTAP-1];

  // State of each drive point: its first stage's integral, the output at zero current
  // that the second pole makes of it, the drive point's voltage and its current
  // (positive out of the buffer); and the columns of each code
  real integral[0:NDRIVE-1];
  real command[0:NDRIVE-1];
  real drive_v[0:NDRIVE-1];
  real drive_i[0:NDRIVE-1];
  real column, other;
  int  selected, other_selected;
  bit  range_fast;
  bit  linked, sharing;
  real share_decay;
  real row_start;
  bit  idle;

  // Each buffer's figures in the present range
  real omega[0:NDRIVE-1], pole_step[0:NDRIVE-1], slew[0:NDRIVE-1];
  real stage_v1[0:NDRIVE-1], stage_beta[0:NDRIVE-1], stage_iq[0:NDRIVE-1], rest_drop[0:NDRIVE-1];

  // The string as the present row sees it: its nodes, their links and the columns' branches
  int  count, tap_node, other_node;
  int  node_tap[0:NDRIVE+1], node_drive[0:NDRIVE+1];
  real g_link[0:NDRIVE+1];
  real g_column, g_other;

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

  // Second-stage drive points: the upper first-stage drive point of their divider (the
  // lower is the next drive point down), and the divider's ratio nbot / (ntop + nbot)
  function automatic int divider_upper(input int d);
    case (d)
      2: return 1;
      4: return 3;
      6: return 5;
      8: return 7;
      10: return 9;
      default: return -1;
    endcase
  endfunction

  function automatic real divider_share(input int d);
    case (d)
      2: return 4.0 / 7.0;
      4: return 6.0 / 12.0;
      6: return 11.0 / 23.0;
      8: return 6.0 / 12.0;
      default: return 3.0 / 7.0;
    endcase
  endfunction

  function automatic real reference(input int d);
    case (d)
      0: return VIN0;
      1: return VIN1;
      3: return VIN2;
      5: return VIN3;
      7: return VIN4;
      9: return VIN5;
      11: return VIN6;
      12: return VIN7;
      default: return 0.0;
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

  // Design voltage of every tap: references, the dividers' ideal ratios, and the string
  // interpolating by unit count between drive points
  function automatic void build_taps();
    position[0] = 0.0;
    for (int k = 1; k < NTAP; k++) position[k] = position[k-1] + units(k - 1);
    for (int d = 0; d < NDRIVE; d++)
      if (divider_upper(d) < 0) level[drive_tap(d)] = reference(d);
    for (int d = 0; d < NDRIVE; d++)
      if (divider_upper(d) >= 0)
        level[drive_tap(d)] = level[drive_tap(d+1)]
            + (level[drive_tap(d-1)] - level[drive_tap(d+1)]) * divider_share(d);
    for (int d = 0; d < NDRIVE - 1; d++)
      for (int k = drive_tap(d) + 1; k < drive_tap(d + 1); k++)
        level[k] = level[drive_tap(d)] + (level[drive_tap(d+1)] - level[drive_tap(d)])
            * (position[k] - position[drive_tap(d)]) / (position[drive_tap(d+1)] - position[drive_tap(d)]);
  endfunction

  function automatic real design_voltage(input int code);
    return level[code];
  endfunction

  // Channel on-resistance at a tap voltage, interpolated between the block figures
  function automatic real channel_ohm(input real v);
    real points[0:8];
    real x;
    int  k;
    points = '{R_ON_03, R_ON_06, R_ON_09, R_ON_12, R_ON_15, R_ON_18, R_ON_21, R_ON_24, R_ON_27};
    x = (v - 0.3) / 0.3;
    if (x <= 0.0) return points[0];
    if (x >= 8.0) return points[8];
    k = $floor(x);
    return points[k] + (points[k+1] - points[k]) * (x - k);
  endfunction

  // Columns as seen from the tap, equations 3 and 4: the channel and the line in series
  // with N columns. The far end of a line of resistance R_LINE settles with the line's
  // first pole, whose time constant holds R_LINE / 3.
  function automatic real column_ohm(input int code, input int columns);
    return (channel_ohm(level[code]) + R_LINE / 3.0) / columns;
  endfunction

  function automatic real column_farad(input int columns);
    return columns * C_COL;
  endfunction

  // Load each buffer's figures for a range: NMOS-input buffers on T0 to T20, PMOS-input
  // buffers on T32 to T63
  function automatic void set_range(input bit fast_range);
    real unity, margin, pole;
    bit  p;
    range_fast = fast_range;
    for (int d = 0; d < NDRIVE; d++) begin
      p = d >= 6;
      unity = fast_range ? (p ? FU_P_FAST : FU_N_FAST) : (p ? FU_P_LP : FU_N_LP);
      margin = fast_range ? (p ? PM_P_FAST : PM_N_FAST) : (p ? PM_P_LP : PM_N_LP);
      slew[d] = fast_range ? (p ? SR_P_FAST : SR_N_FAST) : (p ? SR_P_LP : SR_N_LP);
      stage_v1[d] = fast_range ? (p ? V1_P_FAST : V1_N_FAST) : (p ? V1_P_LP : V1_N_LP);
      stage_beta[d] = fast_range ? (p ? BETA_P_FAST : BETA_N_FAST) : (p ? BETA_P_LP : BETA_N_LP);
      stage_iq[d] = fast_range ? (p ? IQ_P_FAST : IQ_N_FAST) : (p ? IQ_P_LP : IQ_N_LP);
      rest_drop[d] = stage_v1[d] * $pow(stage_iq[d] / I1, stage_beta[d]);
      omega[d] = 2.0 * PI * unity;
      // Second pole from the unloaded phase margin, p2 = w_u / tan(90 deg - PM); a margin
      // of 90 deg leaves the loop with its one pole
      pole = margin >= 89.999 ? 0.0 : omega[d] / $tan((90.0 - margin) * PI / 180.0);
      pole_step[d] = pole > 0.0 ? 1.0 - $exp(-pole * DT) : 1.0;
    end
  endfunction

  // Order the string's nodes for a row: the drive points, with the selected taps among
  // them, the string's resistance between neighbours, and each code's column branch,
  // its resistance in series with its capacitance as a conductance over DT (backward
  // Euler), open while the channels are parted
  function automatic void set_row(input int code, input int code_other);
    bit on_drive, two_codes;
    int d;
    selected = code;
    other_selected = code_other;
    two_codes = NCOL_OTHER > 0;
    count = 0;
    tap_node = -1;
    other_node = -1;
    d = 0;
    for (int k = 0; k < NTAP; k++) begin
      on_drive = d < NDRIVE && drive_tap(d) == k;
      if (on_drive || k == code || (two_codes && k == code_other)) begin
        node_tap[count] = k;
        node_drive[count] = on_drive ? d : -1;
        if (k == code) tap_node = count;
        if (two_codes && k == code_other) other_node = count;
        if (on_drive) d++;
        count++;
      end
    end
    for (int n = 0; n < count - 1; n++)
      g_link[n] = 1.0 / ((position[node_tap[n+1]] - position[node_tap[n]]) * R_UNIT);
    g_column = linked ? 1.0 / (column_ohm(code, NCOL_OWN) + DT / column_farad(NCOL_OWN)) : 0.0;
    g_other = linked && two_codes ? 1.0 / (column_ohm(code_other, NCOL_OTHER) + DT / column_farad(NCOL_OTHER)) : 0.0;
  endfunction

  // Output stage's drop at output current i:
  // x(i) = sgn(i) V1 [((|i| + IQ) / I1)^BETA - (IQ / I1)^BETA]
  // Both output devices conduct IQ at rest, which sets the small-signal output resistance;
  // at a row's currents the conducting device's overdrive rises about as a root of i.
  function automatic real drop(input int d, input real i);
    real a;
    a = stage_v1[d] * $pow(((i < 0.0 ? -i : i) + stage_iq[d]) / I1, stage_beta[d]) - rest_drop[d];
    return i < 0.0 ? -a : a;
  endfunction

  // Reference of each buffer: its gamma input, or its divider between two first-stage drive points
  function automatic real buffer_input(input int d);
    int upper;
    upper = divider_upper(d);
    if (upper < 0) return reference(d);
    return drive_v[d+1] + (drive_v[upper] - drive_v[d+1]) * divider_share(d);
  endfunction

  // Solve the string with its drive points and the column for one step
  // Each drive point is its buffer's output, v = command - x(i), taken about its present
  // current as a conductance 1/x'(i) and a source (Newton). The chain is tridiagonal, so
  // each pass is one sweep down and one up.
  task automatic step_network();
    real diag[0:NDRIVE+1], rhs[0:NDRIVE+1], upper_c[0:NDRIVE+1], volts[0:NDRIVE+1];
    real g, e, x, power, change, m, flow, magnitude;
    int  d;

    for (int pass = 0; pass < NEWTON; pass++) begin
      for (int n = 0; n < count; n++) begin
        diag[n] = 0.0;
        rhs[n] = 0.0;
        if (n > 0) diag[n] += g_link[n-1];
        if (n < count - 1) diag[n] += g_link[n];
        if (n == tap_node) begin
          diag[n] += g_column;
          rhs[n] += g_column * column;
        end
        if (n == other_node) begin
          diag[n] += g_other;
          rhs[n] += g_other * other;
        end
        d = node_drive[n];
        if (d >= 0) begin
          magnitude = drive_i[d] < 0.0 ? -drive_i[d] : drive_i[d];
          power = $pow((magnitude + stage_iq[d]) / I1, stage_beta[d]);
          x = stage_v1[d] * power - rest_drop[d];
          if (drive_i[d] < 0.0) x = -x;
          // x'(i) = V1 BETA / I1 ((|i| + IQ) / I1)^(BETA - 1)
          g = (magnitude + stage_iq[d]) / (stage_v1[d] * stage_beta[d] * power);
          e = command[d] - x + drive_i[d] / g;
          diag[n] += g;
          rhs[n] += g * e;
        end
      end

      // Thomas sweep, with the links as the off-diagonal
      upper_c[0] = -g_link[0] / diag[0];
      volts[0] = rhs[0] / diag[0];
      for (int n = 1; n < count; n++) begin
        m = diag[n] + g_link[n-1] * upper_c[n-1];
        upper_c[n] = n < count - 1 ? -g_link[n] / m : 0.0;
        volts[n] = (rhs[n] + g_link[n-1] * volts[n-1]) / m;
      end
      for (int n = count - 2; n >= 0; n--) volts[n] = volts[n] - upper_c[n] * volts[n+1];

      // Each buffer's current is what leaves its node into the string and the column
      change = 0.0;
      for (int n = 0; n < count; n++) begin
        d = node_drive[n];
        if (d < 0) continue;
        flow = 0.0;
        if (n > 0) flow += (volts[n] - volts[n-1]) * g_link[n-1];
        if (n < count - 1) flow += (volts[n] - volts[n+1]) * g_link[n];
        if (n == tap_node) flow += (volts[n] - column) * g_column;
        if (n == other_node) flow += (volts[n] - other) * g_other;
        m = flow - drive_i[d];
        if (m < 0.0) m = -m;
        if (m > change) change = m;
        drive_i[d] = flow;
        drive_v[d] = volts[n];
      end
      if (change < NEWTON_TOL) break;
    end

    // The columns charge through their resistance, equation 5
    column = column + (volts[tap_node] - column) * g_column * DT / column_farad(NCOL_OWN);
    if (other_node >= 0)
      other = other + (volts[other_node] - other) * g_other * DT / column_farad(NCOL_OTHER);
  endtask

  // Time constant of a column's far end on the share line
  // Every column meets the share line through its own switch. The line's own 2 pF is
  // small against the columns, so it sits at the mean of their near ends, and sharing
  // does not move it:
  //   v_mean = (N_own v_own + N_other v_other) / NCOL
  // Each column is then an RC line open at its far end and held at v_mean through
  // R_SHARE. Its slowest mode is cos(theta (1 - x / L)) with
  //   cot(theta) = (R_SHARE / R_LINE) theta,   tau = R_LINE C_COL / theta^2
  // whatever the two groups' sizes. The column's branch to its tap uses the mode's
  // limit for a large source, (R_s + R_LINE / 3) C_COL, but R_SHARE is only a few
  // percent of R_LINE, and that limit would make the share about 15 % too fast.
  function automatic real share_tau();
    real low, high, theta, ratio;
    ratio = R_SHARE / R_LINE;
    low = 0.0;
    high = PI / 2.0;
    for (int pass = 0; pass < 60; pass++) begin
      theta = 0.5 * (low + high);
      if ($cos(theta) > ratio * theta * $sin(theta)) low = theta;
      else high = theta;
    end
    return R_LINE * C_COL / (theta * theta);
  endfunction

  // Equalise the columns on the share line for one step, taken exactly
  task automatic share_step();
    real mean;
    mean = (NCOL_OWN * column + NCOL_OTHER * other) / NCOL;
    column = mean + (column - mean) * share_decay;
    other = mean + (other - mean) * share_decay;
  endtask

  function automatic real distance(input real a, input real b);
    return a > b ? a - b : b - a;
  endfunction

  // Each buffer's first stage integrates its error at the unity-gain frequency, and slews
  // at SR while the error asks for more (equations 6 and 7); the second pole passes the
  // integral on to the output stage
  task automatic integrate();
    real rate, largest, error;
    largest = linked ? distance(column, level[selected]) : 0.0;
    if (linked && other_node >= 0 && distance(other, level[other_selected]) > largest)
      largest = distance(other, level[other_selected]);
    if (sharing && NCOL_OTHER > 0 && distance(column, other) > largest) largest = distance(column, other);
    for (int d = 0; d < NDRIVE; d++) begin
      error = buffer_input(d) - drive_v[d];
      rate  = omega[d] * error;
      if (rate > slew[d]) rate = slew[d];
      if (rate < -slew[d]) rate = -slew[d];
      integral[d] = integral[d] + rate * DT;
      command[d] = command[d] + (integral[d] - command[d]) * pole_step[d];
      if (error < 0.0) error = -error;
      if (error > largest) largest = error;
    end
    idle = largest < IDLE_V;
  endtask

  // Rest state at a code: every drive point at its design voltage, carrying the string's
  // current, and the column at the tap
  task automatic rest(input int code);
    real above, below;
    for (int d = 0; d < NDRIVE; d++) begin
      above = d > 0 ? (level[drive_tap(d)] - level[drive_tap(d-1)])
          / ((position[drive_tap(d)] - position[drive_tap(d-1)]) * R_UNIT) : 0.0;
      below = d < NDRIVE - 1 ? (level[drive_tap(d)] - level[drive_tap(d+1)])
          / ((position[drive_tap(d+1)] - position[drive_tap(d)]) * R_UNIT) : 0.0;
      drive_v[d] = level[drive_tap(d)];
      drive_i[d] = above + below;
      command[d] = drive_v[d] + drop(d, drive_i[d]);
      integral[d] = command[d];
    end
    column = level[code];
    other = level[code];
    linked = 1'b1;
    sharing = 1'b0;
    set_row(code, code);
    idle = 1'b1;
  endtask

  initial begin
    share_decay = $exp(-DT / share_tau());
    build_taps();
    set_range(1'b1);
    rest(63);
    row_start = 0.0;
    col = column;
    tap = level[63];
  end

  // Start a row at every change of code, range or switch; the switches act after T_d
  always @(sel or fast or share or connected or sel_other) begin
    row_start = $realtime * 1.0e-9;
    tap = level[sel];
    idle = 1'b0;
  end

  // Update the macro every STEP_NS while a row is settling
  // An unknown or undriven connected counts as connected, and only a high share shares.
  always #(STEP_NS) begin
    if (!idle && $realtime * 1.0e-9 >= row_start + T_DELAY) begin
      if (selected != sel || linked != (connected !== 1'b0) || (NCOL_OTHER > 0 && other_selected != sel_other)) begin
        linked = connected !== 1'b0;
        set_row(sel, sel_other);
      end
      if (range_fast != fast) set_range(fast);
      sharing = share === 1'b1;
      step_network();
      if (sharing) share_step();
      integrate();
      col = column;
    end
  end

endmodule
