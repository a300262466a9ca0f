// ============================================================================
// wurfold_stage.sv: real-number model of the 1.5-bit stage
// ============================================================================

`timescale 1ns / 1ps

module wurfold_stage #(
  // open-loop gain, V/V, at 0 and +-FULL_SWING differential output
  parameter real GAIN_MID          = 1.0e4,
  parameter real GAIN_PLUS         = 1.0e3,
  parameter real GAIN_MINUS        = 1.0e3,
  parameter real BETA              = 0.43,

  // loop gain in the amplify phase
  parameter real CROSSOVER_HZ      = 100.0e6,
  parameter real PHASE_MARGIN_DEG  = 65.0,

  // V/s, each output and direction
  parameter real SLEW_P_RISE       = 150.0e6,
  parameter real SLEW_P_FALL       = 150.0e6,
  parameter real SLEW_N_RISE       = 150.0e6,
  parameter real SLEW_N_FALL       = 150.0e6,

  // static residue error of each code, measured at one input, V
  parameter real STATIC_VIN_PLUS   = 0.8,
  parameter real STATIC_ERROR_PLUS = 0.0,
  parameter real STATIC_VIN_ZERO   = 0.0,
  parameter real STATIC_ERROR_ZERO = 0.0,
  parameter real STATIC_VIN_MINUS  = -0.8,
  parameter real STATIC_ERROR_MINUS = 0.0,
  parameter real STATIC_VREF       = 0.8,

  // slow settling left 45 ns into phi2, V per V^2 of the step from the
  // previous residue, lagging the step where positive
  parameter real TAIL_UP           = 0.0,
  parameter real TAIL_DOWN         = 0.0,
  parameter real TAIL_TAU_UP_NS    = 10.0,
  parameter real TAIL_TAU_DOWN_NS  = 10.0,

  // sub-ADC, differential input, V
  parameter real THRESHOLD_HI      = 0.2,
  parameter real THRESHOLD_LO      = -0.2
) (
  input  real  vin,
  input  real  vref,
  input  logic phi1e,
  input  logic phi2,
  output real  vout,
  output logic h,
  output logic l
);

  // ==========================================================================
  // Constants
  // ==========================================================================

  localparam real PI          = 3.14159265358979;
  localparam real FULL_SWING  = 0.8;      // V, where GAIN_PLUS and GAIN_MINUS hold
  localparam real STEP_NS     = 0.01;     // integration step in phi2
  localparam real TAIL_AT_NS  = 45.0;     // where TAIL_UP and TAIL_DOWN hold

  // 1/A(v) = c0 + c1 v + c2 v^2 through the three measured gains
  real c0, c1, c2;

  // T(s) = k_loop / s / (1 + s / wp2) crosses unity at wc with the margin
  real wc, wp2, k_loop;

  real offset_plus, offset_zero, offset_minus;
  real slew_up, slew_down;

  // ==========================================================================
  // Static transfer
  // ==========================================================================

  // Input-referred error that holds the output at v
  function automatic real input_error(real v);
    return c0 * v + c1 * v * v / 2.0 + c2 * v * v * v / 3.0;
  endfunction

  // Closed loop: v = v_ideal - input_error(v) / BETA, by fixed point
  function automatic real closed_loop(real v_ideal);
    real v;
    v = v_ideal;
    for (int pass = 0; pass < 6; pass++)
      v = v_ideal - input_error(v) / BETA;
    return v;
  endfunction

  function automatic int code_of(logic high, logic low);
    if (high && low)   return 1;
    if (!high && !low) return -1;
    return 0;
  endfunction

  function automatic real ideal_residue(real v_in, int code, real v_ref);
    return 2.0 * v_in - code * v_ref;
  endfunction

  // Code offset: what finite gain leaves unexplained at the measured input
  function automatic real code_offset(real v_in, real error, int code);
    real v_ideal;
    v_ideal = ideal_residue(v_in, code, STATIC_VREF);
    return error - (closed_loop(v_ideal) - v_ideal);
  endfunction

  initial begin
    c0 = 1.0 / GAIN_MID;
    c1 = (1.0 / GAIN_PLUS - 1.0 / GAIN_MINUS) / (2.0 * FULL_SWING);
    c2 = ((1.0 / GAIN_PLUS + 1.0 / GAIN_MINUS) / 2.0 - c0) / (FULL_SWING * FULL_SWING);

    wc     = 2.0 * PI * CROSSOVER_HZ;
    wp2    = wc * $tan(PHASE_MARGIN_DEG * PI / 180.0);
    k_loop = wc / $sin(PHASE_MARGIN_DEG * PI / 180.0);

    offset_plus  = code_offset(STATIC_VIN_PLUS,  STATIC_ERROR_PLUS,  1);
    offset_zero  = code_offset(STATIC_VIN_ZERO,  STATIC_ERROR_ZERO,  0);
    offset_minus = code_offset(STATIC_VIN_MINUS, STATIC_ERROR_MINUS, -1);

    // each differential direction takes one output up and the other down
    slew_up   = SLEW_P_RISE + SLEW_N_FALL;
    slew_down = SLEW_P_FALL + SLEW_N_RISE;

    vout = 0.0;
    h    = 1'b0;
    l    = 1'b0;
  end

  // ==========================================================================
  // Sampling and sub-ADC
  // ==========================================================================

  real held_in;
  real target;
  real previous = 0.0;

  always @(negedge phi1e) begin
    held_in = vin;
    h       = vin > THRESHOLD_HI;
    l       = vin > THRESHOLD_LO;
  end

  // ==========================================================================
  // Amplify phase
  // ==========================================================================
  // The outputs start every amplify phase shorted. The first pole's node
  // moves at the loop's rate but no faster than the slew rate, and the
  // output follows it through the second pole:
  //   dx/dt = clamp(k_loop (target - v), -slew_down, slew_up)
  //   dv/dt = wp2 (x - v)
  // A slow exponential tail rides on it. On the transistors it grows with
  // the square of the step from the previous residue (0.18 mV and 0.72 mV
  // at ss_cold for steps of 0.8 V and 1.6 V), so it is scaled so.

  always @(posedge phi2) begin : amplify
    real x, v, rate, step, tail, tau, time_ns;
    int  code;

    code = code_of(h, l);
    target = closed_loop(ideal_residue(held_in, code, vref))
             + (code == 1 ? offset_plus : code == -1 ? offset_minus : offset_zero);
    step = target - previous;
    tail = step >= 0.0 ? -TAIL_UP * step * step : TAIL_DOWN * step * step;
    tau  = step >= 0.0 ? TAIL_TAU_UP_NS : TAIL_TAU_DOWN_NS;
    x = 0.0;
    v = 0.0;
    time_ns = 0.0;
    while (phi2) begin
      #(STEP_NS);
      time_ns = time_ns + STEP_NS;
      rate = k_loop * (target - v);
      if (rate > slew_up)    rate = slew_up;
      if (rate < -slew_down) rate = -slew_down;
      x = x + rate * STEP_NS * 1.0e-9;
      v = v + wp2 * (x - v) * STEP_NS * 1.0e-9;
      vout = v + tail * $exp(-(time_ns - TAIL_AT_NS) / tau);
    end
    previous = target;
    vout = 0.0;
  end

endmodule
