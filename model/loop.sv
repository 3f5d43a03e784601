`timescale 1ns / 1fs

// Real-number model of the zebdualrate loop, in the differential half circuit.
// Between events the network, the OTA and the adder pole form one linear system, which we
// step with its exact discrete-time propagator, so the OTA's fast pole costs no stability.
// On the rising CLK edge three comparators sample q, and the DAC units (rotated by DWA), the
// direct-path units and DOUT follow at the measured delays. Element values come from the
// generated loop_params.svh, and the stimulus, noise and mismatch draw from plusargs.
module zebdualrate_loop (
  input  logic       clk,
  output logic [2:0] dout
);
  `include "loop_params.svh"

  localparam real PI = 3.14159265358979323846;

  // state and input indices
  localparam integer STATES = 7;
  localparam integer VG = 0, VA = 1, X1 = 2, X2 = 3, Q = 4, TONE_SIN = 5, TONE_COS = 6;
  localparam integer INPUTS = 4;
  localparam integer VIN = 0, DAC = 1, DIRECT = 2, CLIP = 3;

  // network, differential, conductances of one side
  localparam real G_ig = 1.0 / R_INPUT_G_OHM;
  localparam real G_ia = 1.0 / R_INPUT_A_OHM;
  localparam real G_dg = 1.0 / R_DAC_G_OHM;
  localparam real G_da = 1.0 / R_DAC_A_OHM;
  localparam real G_sh = 2.0 / R_SHUNT_OHM;

  // OTA, A(s) = A0 (1 - s/wz) / ((1 + s/wp1) (1 + s/wp2))
  localparam real A0 = OTA_DC_GAIN;
  localparam real wp1 = 2.0 * PI * OTA_POLE1_HZ;
  localparam real wp2 = 2.0 * PI * OTA_POLE2_HZ;
  localparam real wz = 2.0 * PI * OTA_ZERO_HZ;
  localparam real r_z = wp2 / wz;

  // Output compression: y follows the linear output through straight segments between the
  // knots, and is held at the outer knots. Mode SEGMENTS is the held one.
  localparam integer KNOTS = 13;
  localparam integer SEGMENTS = KNOTS - 1;
  localparam integer MODES = SEGMENTS + 1;
  localparam integer CLIP_MODE = SEGMENTS;
  real knot_in [0:KNOTS-1];
  real knot_out [0:KNOTS-1];
  real segment_gain [0:SEGMENTS-1];
  real segment_offset [0:SEGMENTS-1];

  localparam real wq = 2.0 * PI * ADDER_POLE_HZ;

  // The direct-path selects switch early by the adder pole's 50% time, so that the q step
  // crosses its half-way point at the measured delay to the quantizer input.
  localparam real DIRECT_DELAY_S = DELAY_QUANTIZER_INPUT_S - 0.69314718056 / wq;

  // stimulus and run settings
  real amplitude = 0.0, tone_hz = 0.0, phase_deg = 0.0, dc = 0.0;
  integer noise_on = 1, mismatch_on = 1, steps_per_period = 8;
  integer noise_seed = 1, mismatch_seed = 1;

  // mismatch draw
  real threshold [0:2];
  real offset [0:2];
  real weight [0:2];
  real weight_mean;

  // loop state
  real x [0:STATES-1];
  real u [0:INPUTS-1];
  real dac_source, direct_source, clip_level, clip_input;
  integer clipped = 0, segment = SEGMENTS / 2;
  real last_ns, previous_edge_ns, max_step_ns;

  // OTA output extremes and clipped steps over the recorded cycles
  real output_high = 0.0, output_low = 0.0;
  integer clipped_steps = 0, settle_cycles = 0, edge_count = 0;
  integer started = 0;

  logic [2:0] decision = 3'b000;
  logic [1:0] pointer = 2'd0;
  logic [2:0] dac_select = 3'b000;
  logic [2:0] direct_select = 3'b000;

  initial dout = 3'b000;

  // Derivative of the state for one probe state and input. The system is linear, so the
  // matrices are built by probing with unit vectors.
  real probe_x [0:STATES-1];
  real probe_u [0:INPUTS-1];
  real probe_dx [0:STATES-1];

  task automatic slope(input integer mode);
    real vg, va, x1, x2, q, vin, edac, vdp, y, dx1, dx2, dy, i_g, i_a, det;
    vg = probe_x[VG];
    va = probe_x[VA];
    x1 = probe_x[X1];
    x2 = probe_x[X2];
    q = probe_x[Q];
    vin = probe_u[VIN] + VREF_V * amplitude * probe_x[TONE_SIN];
    edac = probe_u[DAC];
    vdp = probe_u[DIRECT];

    // OTA, y = -A(s) vg
    dx1 = -wp1 * x1 - A0 * wp1 * vg;
    dx2 = wp2 * (x1 - x2);
    if (mode == CLIP_MODE) begin
      y = probe_u[CLIP];
      dx2 = 0.0;
      dy = 0.0;
    end else begin
      y = segment_gain[mode] * (x2 - r_z * (x1 - x2)) + probe_u[CLIP];
      dy = segment_gain[mode] * ((1.0 + r_z) * dx2 - r_z * dx1);
    end

    // resistor currents into g and a, and the C2 current from the OTA output
    i_g = G_ig * (vin - vg) + G_dg * (edac - weight_mean * vg);
    i_a = G_ia * (vin - va) + G_da * (edac - weight_mean * va) - G_sh * va + C2_F * dy;

    // node charges
    //   (Cg + C1) vg' - C1 va' = i_g
    //   -C1 vg' + (Ca + C1 + C2) va' = i_a
    det = (C_G_F + C1_F) * (C_A_F + C1_F + C2_F) - C1_F * C1_F;
    probe_dx[VG] = ((C_A_F + C1_F + C2_F) * i_g + C1_F * i_a) / det;
    probe_dx[VA] = (C1_F * i_g + (C_G_F + C1_F) * i_a) / det;
    probe_dx[X1] = dx1;
    probe_dx[X2] = dx2;

    // adder, q = alpha y plus the direct path, through its pole
    probe_dx[Q] = wq * (ADDER_ALPHA * y + vdp - q);

    // the tone as an oscillator, so that the propagator is exact for it too
    probe_dx[TONE_SIN] = 2.0 * PI * tone_hz * probe_x[TONE_COS];
    probe_dx[TONE_COS] = -2.0 * PI * tone_hz * probe_x[TONE_SIN];
  endtask

  // system matrices, column by column
  localparam integer SIZE = STATES + INPUTS;
  real system_matrix [0:STATES-1][0:SIZE-1];

  task automatic build_system(input integer mode);
    integer i, j;
    for (j = 0; j < SIZE; j = j + 1) begin
      for (i = 0; i < STATES; i = i + 1)
        probe_x[i] = (i == j) ? 1.0 : 0.0;
      for (i = 0; i < INPUTS; i = i + 1)
        probe_u[i] = (STATES + i == j) ? 1.0 : 0.0;
      slope(mode);
      for (i = 0; i < STATES; i = i + 1)
        system_matrix[i][j] = probe_dx[i];
    end
  endtask

  // Propagators for one step length, exp(h [M N; 0 0]) by scaling and squaring of its
  // Taylor series. The top rows hold the state transition and the input integral.
  localparam integer SLOTS = 8;
  integer slot_key [0:SLOTS-1];
  integer slot_used [0:SLOTS-1][0:MODES-1];
  real transition [0:SLOTS*MODES*STATES*STATES-1];
  real input_gain [0:SLOTS*MODES*STATES*INPUTS-1];
  real slot_step_s [0:SLOTS-1];
  real noise_sigma [0:SLOTS-1];
  integer slots = 0;

  real work [0:SIZE-1][0:SIZE-1];
  real power [0:SIZE-1][0:SIZE-1];
  real sum [0:SIZE-1][0:SIZE-1];
  real product [0:SIZE-1][0:SIZE-1];

  task automatic multiply_into_product(input integer left_is_power);
    integer i, j, k;
    real acc;
    for (i = 0; i < SIZE; i = i + 1)
      for (j = 0; j < SIZE; j = j + 1) begin
        acc = 0.0;
        for (k = 0; k < SIZE; k = k + 1)
          acc = acc + (left_is_power ? power[i][k] : sum[i][k]) * (left_is_power ? work[k][j] : sum[k][j]);
        product[i][j] = acc;
      end
  endtask

  task automatic propagator(input integer slot, input integer mode, input real h_s);
    integer i, j, term, squarings;
    real norm, column, scale;
    build_system(mode);

    for (i = 0; i < SIZE; i = i + 1)
      for (j = 0; j < SIZE; j = j + 1)
        work[i][j] = (i < STATES) ? system_matrix[i][j] * h_s : 0.0;

    // scale to a norm below 1/2
    norm = 0.0;
    for (j = 0; j < SIZE; j = j + 1) begin
      column = 0.0;
      for (i = 0; i < SIZE; i = i + 1)
        column = column + ((work[i][j] < 0.0) ? -work[i][j] : work[i][j]);
      if (column > norm)
        norm = column;
    end
    squarings = 0;
    scale = 1.0;
    while (norm * scale > 0.5) begin
      scale = scale / 2.0;
      squarings = squarings + 1;
    end
    for (i = 0; i < SIZE; i = i + 1)
      for (j = 0; j < SIZE; j = j + 1) begin
        work[i][j] = work[i][j] * scale;
        power[i][j] = (i == j) ? 1.0 : 0.0;
        sum[i][j] = power[i][j];
      end

    // Taylor series to the 18th power, far below double precision at norm 1/2
    for (term = 1; term <= 18; term = term + 1) begin
      multiply_into_product(1);
      for (i = 0; i < SIZE; i = i + 1)
        for (j = 0; j < SIZE; j = j + 1) begin
          power[i][j] = product[i][j] / term;
          sum[i][j] = sum[i][j] + power[i][j];
        end
    end

    // squaring
    for (term = 0; term < squarings; term = term + 1) begin
      multiply_into_product(0);
      for (i = 0; i < SIZE; i = i + 1)
        for (j = 0; j < SIZE; j = j + 1)
          sum[i][j] = product[i][j];
    end

    for (i = 0; i < STATES; i = i + 1) begin
      for (j = 0; j < STATES; j = j + 1)
        transition[((slot * MODES + mode) * STATES + i) * STATES + j] = sum[i][j];
      for (j = 0; j < INPUTS; j = j + 1)
        input_gain[((slot * MODES + mode) * STATES + i) * INPUTS + j] = sum[i][STATES + j];
    end
    slot_used[slot][mode] = 1;
  endtask

  // slot for a step length, keyed in femtoseconds
  function automatic integer find_slot(input real h_ns);
    integer key, slot, mode;
    key = $rtoi(h_ns * 1.0e6 + 0.5);
    for (slot = 0; slot < slots; slot = slot + 1)
      if (slot_key[slot] == key)
        return slot;
    if (slots == SLOTS)
      $fatal(1, "zebdualrate_loop: more than %0d step lengths, the clock is not periodic", SLOTS);
    slot_key[slots] = key;
    slot_step_s[slots] = h_ns * 1.0e-9;
    for (mode = 0; mode < MODES; mode = mode + 1)
      slot_used[slots][mode] = 0;
    // white noise held over a step: one-sided density S needs a variance of S/(2h)
    noise_sigma[slots] = $sqrt(NOISE_INPUT_V2_PER_HZ / (2.0 * h_ns * 1.0e-9));
    slots = slots + 1;
    return slots - 1;
  endfunction

  // One step, the DC input and the noise held over it. Icarus runs a loop over an array
  // several times slower than one written-out expression, so each row of the product is
  // spelled out (seven states and four inputs).
  real next [0:STATES-1];

  `define PROPAGATE_ROW(row) \
    next[row] = transition[t + 7 * row] * x[0] + transition[t + 7 * row + 1] * x[1] \
      + transition[t + 7 * row + 2] * x[2] + transition[t + 7 * row + 3] * x[3] \
      + transition[t + 7 * row + 4] * x[4] + transition[t + 7 * row + 5] * x[5] \
      + transition[t + 7 * row + 6] * x[6] \
      + input_gain[g + 4 * row] * u[0] + input_gain[g + 4 * row + 1] * u[1] \
      + input_gain[g + 4 * row + 2] * u[2] + input_gain[g + 4 * row + 3] * u[3];

  task automatic step(input integer slot);
    integer t, g, mode;
    real y, linear;
    u[VIN] = VREF_V * dc;
    if (noise_on)
      u[VIN] = u[VIN] + noise_sigma[slot] * $dist_normal(noise_seed, 0, 1000000) * 1.0e-6;
    u[DAC] = dac_source;
    u[DIRECT] = direct_source;
    u[CLIP] = clipped ? clip_level : segment_offset[segment];

    mode = clipped ? CLIP_MODE : segment;
    if (!slot_used[slot][mode])
      propagator(slot, mode, slot_step_s[slot]);
    t = (slot * MODES + mode) * STATES * STATES;
    g = (slot * MODES + mode) * STATES * INPUTS;
    `PROPAGATE_ROW(0)
    `PROPAGATE_ROW(1)
    `PROPAGATE_ROW(2)
    `PROPAGATE_ROW(3)
    `PROPAGATE_ROW(4)
    `PROPAGATE_ROW(5)
    `PROPAGATE_ROW(6)
    x[0] = next[0];
    x[1] = next[1];
    x[2] = next[2];
    x[3] = next[3];
    x[4] = next[4];
    x[5] = next[5];
    x[6] = next[6];

    // compression segment and output limit, checked at the end of every step
    if (clipped) begin
      x[X2] = (clip_input + r_z * x[X1]) / (1.0 + r_z);
    end else begin
      linear = x[X2] - r_z * (x[X1] - x[X2]);
      if (linear > knot_in[KNOTS-1] || linear < knot_in[0]) begin
        clip_input = (linear > 0.0) ? knot_in[KNOTS-1] : knot_in[0];
        clip_level = (linear > 0.0) ? knot_out[KNOTS-1] : knot_out[0];
        clipped = 1;
        x[X2] = (clip_input + r_z * x[X1]) / (1.0 + r_z);
      end else begin
        while (linear > knot_in[segment + 1])
          segment = segment + 1;
        while (linear < knot_in[segment])
          segment = segment - 1;
      end
    end

    y = clipped ? clip_level : segment_gain[segment] * (x[X2] - r_z * (x[X1] - x[X2])) + segment_offset[segment];
    if (y > output_high)
      output_high = y;
    if (y < output_low)
      output_low = y;
    if (clipped)
      clipped_steps = clipped_steps + 1;
  endtask

  // The OTA leaves its limit once its unclipped output would move back inside.
  task automatic check_release;
    integer i;
    real dy;
    for (i = 0; i < STATES; i = i + 1)
      probe_x[i] = x[i];
    for (i = 0; i < INPUTS; i = i + 1)
      probe_u[i] = u[i];
    probe_u[DAC] = dac_source;
    probe_u[DIRECT] = direct_source;
    slope(SEGMENTS / 2);
    dy = (1.0 + r_z) * probe_dx[X2] - r_z * probe_dx[X1];
    if (clip_level > 0.0 ? dy < 0.0 : dy > 0.0) begin
      clipped = 0;
      segment = (clip_level > 0.0) ? SEGMENTS - 1 : 0;
    end
  endtask

  // integrate from the last event to now
  task automatic advance(input real now_ns);
    real span, h_ns;
    integer steps, slot, n;
    span = now_ns - last_ns;
    if (!started || span <= 0.0)
      return;
    steps = $rtoi(span / max_step_ns);
    if (steps * max_step_ns < span - 1.0e-9)
      steps = steps + 1;
    if (steps < 1)
      steps = 1;
    h_ns = span / steps;
    slot = find_slot(h_ns);
    for (n = 0; n < steps; n = n + 1) begin
      if (clipped)
        check_release;
      step(slot);
    end
    last_ns = now_ns;
  endtask

  function automatic real dac_voltage(input logic [2:0] select);
    integer j;
    real sum_v;
    // a selected unit puts VSS on the P node and VREF on the N node
    sum_v = 0.0;
    for (j = 0; j < 3; j = j + 1)
      sum_v = sum_v + weight[j] * VREF_V * (select[j] ? -1.0 : 1.0) / 3.0;
    return sum_v;
  endfunction

  function automatic real direct_voltage(input logic [2:0] select);
    return ADDER_DIRECT_PATH_UNIT_V * ($countones(select) - 1.5);
  endfunction

  // set-up
  integer i, j;
  initial begin
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("tone_hz=%f", tone_hz));
    void'($value$plusargs("phase_deg=%f", phase_deg));
    void'($value$plusargs("dc=%f", dc));
    void'($value$plusargs("noise=%d", noise_on));
    void'($value$plusargs("seed=%d", noise_seed));
    void'($value$plusargs("mismatch=%d", mismatch_on));
    void'($value$plusargs("mismatch_seed=%d", mismatch_seed));
    void'($value$plusargs("steps_per_period=%d", steps_per_period));
    void'($value$plusargs("settle=%d", settle_cycles));
    if (steps_per_period < 1)
      $fatal(1, "zebdualrate_loop: steps_per_period must be at least 1");
    max_step_ns = PERIOD_S * 1.0e9 / steps_per_period;

    if (DELAY_DAC_S <= 0.0 || DELAY_DAC_S >= PERIOD_S || DIRECT_DELAY_S <= 0.0 || DIRECT_DELAY_S >= PERIOD_S)
      $fatal(1, "zebdualrate_loop: DAC select at %g s and direct-path select at %g s must fall within one period",
             DELAY_DAC_S, DIRECT_DELAY_S);

    // compression segments from the knots
    knot_in[0] = COMPRESSION_INPUT_V_0;
    knot_in[1] = COMPRESSION_INPUT_V_1;
    knot_in[2] = COMPRESSION_INPUT_V_2;
    knot_in[3] = COMPRESSION_INPUT_V_3;
    knot_in[4] = COMPRESSION_INPUT_V_4;
    knot_in[5] = COMPRESSION_INPUT_V_5;
    knot_in[6] = COMPRESSION_INPUT_V_6;
    knot_in[7] = COMPRESSION_INPUT_V_7;
    knot_in[8] = COMPRESSION_INPUT_V_8;
    knot_in[9] = COMPRESSION_INPUT_V_9;
    knot_in[10] = COMPRESSION_INPUT_V_10;
    knot_in[11] = COMPRESSION_INPUT_V_11;
    knot_in[12] = COMPRESSION_INPUT_V_12;
    knot_out[0] = COMPRESSION_OUTPUT_V_0;
    knot_out[1] = COMPRESSION_OUTPUT_V_1;
    knot_out[2] = COMPRESSION_OUTPUT_V_2;
    knot_out[3] = COMPRESSION_OUTPUT_V_3;
    knot_out[4] = COMPRESSION_OUTPUT_V_4;
    knot_out[5] = COMPRESSION_OUTPUT_V_5;
    knot_out[6] = COMPRESSION_OUTPUT_V_6;
    knot_out[7] = COMPRESSION_OUTPUT_V_7;
    knot_out[8] = COMPRESSION_OUTPUT_V_8;
    knot_out[9] = COMPRESSION_OUTPUT_V_9;
    knot_out[10] = COMPRESSION_OUTPUT_V_10;
    knot_out[11] = COMPRESSION_OUTPUT_V_11;
    knot_out[12] = COMPRESSION_OUTPUT_V_12;
    for (i = 0; i < SEGMENTS; i = i + 1) begin
      if (knot_in[i + 1] <= knot_in[i] || knot_out[i + 1] <= knot_out[i])
        $fatal(1, "zebdualrate_loop: the compression knots must rise");
      segment_gain[i] = (knot_out[i + 1] - knot_out[i]) / (knot_in[i + 1] - knot_in[i]);
      segment_offset[i] = knot_out[i] - segment_gain[i] * knot_in[i];
    end
    if (knot_in[SEGMENTS / 2] != 0.0 || knot_out[SEGMENTS / 2] != 0.0)
      $fatal(1, "zebdualrate_loop: the middle compression knot must be at zero");

    // one fixed-seed draw of comparator offsets and unit errors
    threshold[0] = THRESHOLD_LOW_V;
    threshold[1] = THRESHOLD_MIDDLE_V;
    threshold[2] = THRESHOLD_HIGH_V;
    weight[0] = UNIT_WEIGHT_0;
    weight[1] = UNIT_WEIGHT_1;
    weight[2] = UNIT_WEIGHT_2;
    for (i = 0; i < 3; i = i + 1) begin
      offset[i] = 0.0;
      if (mismatch_on) begin
        offset[i] = COMPARATOR_OFFSET_SIGMA_V * $dist_normal(mismatch_seed, 0, 1000000) * 1.0e-6;
        weight[i] = weight[i] * (1.0 + DAC_UNIT_SIGMA * $dist_normal(mismatch_seed, 0, 1000000) * 1.0e-6);
      end
    end
    weight_mean = (weight[0] + weight[1] + weight[2]) / 3.0;
    $display("mismatch offsets_v %.6e %.6e %.6e weights %.8f %.8f %.8f",
             offset[0], offset[1], offset[2], weight[0], weight[1], weight[2]);

    for (i = 0; i < STATES; i = i + 1)
      x[i] = 0.0;
    x[TONE_SIN] = $sin(phase_deg * PI / 180.0);
    x[TONE_COS] = $cos(phase_deg * PI / 180.0);
    dac_source = dac_voltage(dac_select);
    direct_source = direct_voltage(direct_select);
    clip_level = 0.0;
    clip_input = 0.0;

    // linear system for a look at the network, then stop
    if ($test$plusargs("system")) begin
      build_system(SEGMENTS / 2);
      for (i = 0; i < STATES; i = i + 1) begin
        $write("system %0d", i);
        for (j = 0; j < SIZE; j = j + 1)
          $write(" %.17e", system_matrix[i][j]);
        $write("\n");
      end
      $display("output %.17e %.17e %.17e %.17e %.17e %.17e %.17e", 0.0, 0.0, -r_z * segment_gain[SEGMENTS / 2],
               (1.0 + r_z) * segment_gain[SEGMENTS / 2], 0.0, 0.0, 0.0);
      $finish;
    end
  end

  // sampling edge
  integer start, change, unit, k;
  logic mod1, mod2;
  always @(posedge clk) begin
    if (!started) begin
      started = 1;
      last_ns = $realtime;
    end else begin
      if ($realtime - previous_edge_ns > PERIOD_S * 1.0e9 + 1.0e-3
          || $realtime - previous_edge_ns < PERIOD_S * 1.0e9 - 1.0e-3)
        $fatal(1, "zebdualrate_loop: clock period %g ns, the parameters are for %g ns",
               $realtime - previous_edge_ns, PERIOD_S * 1.0e9);
      advance($realtime);
    end
    previous_edge_ns = $realtime;

    // decision n is recorded from edge n, so the extremes count from the first recorded one
    if (edge_count == settle_cycles) begin
      output_high = 0.0;
      output_low = 0.0;
      clipped_steps = 0;
    end
    edge_count = edge_count + 1;

    // DWA pointer takes (S + N) mod 3 of the last decision, state 3 acting as 0
    start = (pointer == 2'd3) ? 0 : pointer;
    mod1 = decision[0] & ~decision[1];
    mod2 = decision[1] & ~decision[2];
    change = mod1 ? 1 : (mod2 ? 2 : 0);
    start = (start + change) % 3;
    pointer <= start[1:0];

    // comparators
    for (k = 0; k < 3; k = k + 1)
      decision[k] = x[Q] > threshold[k] + offset[k];

    // unit j takes comparator (j - S) mod 3
    for (unit = 0; unit < 3; unit = unit + 1)
      dac_select[unit] <= #(DELAY_DAC_S * 1.0e9) decision[(unit - start + 3) % 3];
    direct_select <= #(DIRECT_DELAY_S * 1.0e9) decision;
    dout <= #(DIRECT_DELAY_S * 1.0e9) decision;
  end

  // select changes
  always @(dac_select) begin
    advance($realtime);
    dac_source = dac_voltage(dac_select);
  end

  always @(direct_select) begin
    advance($realtime);
    direct_source = direct_voltage(direct_select);
  end

  final
    $display("output_peak_v %.6e %.6e clipped_steps %0d", output_high, output_low, clipped_steps);
endmodule
