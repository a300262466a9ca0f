// ============================================================================
// stage_code_tb.sv: self-checking testbench of the model and the stage code
// ============================================================================

`timescale 1ns / 1ps

module stage_code_tb #(
  parameter real THRESHOLD_HI = 0.2,
  parameter real THRESHOLD_LO = -0.2
);

  // The residue bound is loose, because it only has to catch a wrong code,
  // sign or gain. The model's settling error has a row of its own.
  localparam real VREF          = 0.8;    // V
  localparam real RESIDUE_BOUND = 0.025;  // V

  typedef enum int {NO_RESET, RESET_IN_PHI1, RESET_IN_PHI2, RESET_OVER_EDGE} reset_case_t;

  // --------------------------------------------------------------------------
  // Stage and logic
  // --------------------------------------------------------------------------

  real  vin;
  real  vref;
  real  vout;
  logic phi1e;
  logic phi2;
  logic rst_n;
  logic h;
  logic l;
  logic d1, d0, select_plus, select_zero, select_minus;

  wurfold_stage #(
    .THRESHOLD_HI (THRESHOLD_HI),
    .THRESHOLD_LO (THRESHOLD_LO)
  ) stage (
    .vin   (vin),
    .vref  (vref),
    .phi1e (phi1e),
    .phi2  (phi2),
    .vout  (vout),
    .h     (h),
    .l     (l)
  );

  stage_code code (
    .rst_n        (rst_n),
    .phi2         (phi2),
    .h            (h),
    .l            (l),
    .d1           (d1),
    .d0           (d0),
    .select_plus  (select_plus),
    .select_zero  (select_zero),
    .select_minus (select_minus)
  );

  // The comparators of the model never give the bubble, so a second copy
  // of the logic is driven with every h and l directly.
  logic direct_h, direct_l;
  logic direct_d1, direct_d0, direct_plus, direct_zero, direct_minus;

  stage_code direct (
    .rst_n        (rst_n),
    .phi2         (phi2),
    .h            (direct_h),
    .l            (direct_l),
    .d1           (direct_d1),
    .d0           (direct_d0),
    .select_plus  (direct_plus),
    .select_zero  (direct_zero),
    .select_minus (direct_minus)
  );

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  int failures = 0;
  int checks   = 0;
  int seen_code [-1:1];
  int seen_reset [4];

  function automatic int code_of(real value);
    if (value > THRESHOLD_HI) return 1;
    if (value > THRESHOLD_LO) return 0;
    return -1;
  endfunction

  function automatic string outputs_text(logic [4:0] value);
    return $sformatf("d1 d0 = %b%b, selects (+1 0 -1) = %b%b%b",
                     value[4], value[3], value[2], value[1], value[0]);
  endfunction

  function automatic logic [4:0] outputs_for(int code);
    case (code)
      1:       return 5'b10_100;
      0:       return 5'b01_010;
      default: return 5'b00_001;
    endcase
  endfunction

  task automatic check_code(string label, int code);
    logic [4:0] actual;
    actual = {d1, d0, select_plus, select_zero, select_minus};
    checks++;
    if (actual !== outputs_for(code)) begin
      failures++;
      $display("FAIL %.1f ns %s: %s, expected %s (code %0d)", $realtime, label,
               outputs_text(actual), outputs_text(outputs_for(code)), code);
    end
  endtask

  task automatic check_direct(int code);
    logic [4:0] actual;
    actual = {direct_d1, direct_d0, direct_plus, direct_zero, direct_minus};
    checks++;
    if (actual !== outputs_for(code)) begin
      failures++;
      $display("FAIL %.1f ns direct h l = %b%b: %s, expected %s", $realtime, direct_h,
               direct_l, outputs_text(actual), outputs_text(outputs_for(code)));
    end
  endtask

  task automatic check_residue(real value, int code);
    real ideal;
    ideal = 2.0 * value - code * vref;
    checks++;
    if (vout - ideal > RESIDUE_BOUND || ideal - vout > RESIDUE_BOUND ||
        (ideal > RESIDUE_BOUND && vout <= 0.0) || (ideal < -RESIDUE_BOUND && vout >= 0.0)) begin
      failures++;
      $display("FAIL %.1f ns residue at vin %.4f V: %.4f V, expected %.4f V", $realtime,
               value, vout, ideal);
    end
  endtask

  // --------------------------------------------------------------------------
  // One conversion
  // --------------------------------------------------------------------------

  // The register holds the previous code until phi2 rises, so the code is
  // checked on both sides of that edge to catch a register on another edge.
  int held_code = 0;

  task automatic convert(real value, reset_case_t reset_case);
    int code;
    int direct_code;
    code        = code_of(value);
    direct_code = ({direct_h, direct_l} == 2'b11) ? 1 : ({direct_h, direct_l} == 2'b00) ? -1 : 0;
    seen_code[code]++;
    seen_reset[reset_case]++;

    vin   = value;
    phi1e = 1'b1;

    if (reset_case == RESET_IN_PHI1) begin
      #20.0 rst_n = 1'b0;
      #5.0  check_code("reset in phi1", 0);
      held_code = 0;
      #5.0  rst_n = 1'b1;
      #16.5 phi1e = 1'b0;
    end else if (reset_case == RESET_OVER_EDGE) begin
      #45.0 rst_n = 1'b0;
      #1.5  phi1e = 1'b0;
    end else begin
      #46.5 phi1e = 1'b0;
    end

    #1.5 check_code("before phi2", reset_case == RESET_OVER_EDGE ? 0 : held_code);
    #1.5 phi2 = 1'b1;

    if (reset_case == RESET_OVER_EDGE) begin
      #5.5 rst_n = 1'b1;
      #5.0 check_code("reset over the phi2 edge", 0);
      held_code = 0;
      direct_code = 0;
      #10.0;
    end else begin
      #10.5 check_code("after phi2", code);
      held_code = code;
      #10.0;
    end
    check_direct(direct_code);

    if (reset_case == RESET_IN_PHI2) begin
      rst_n = 1'b0;
      #2.0 check_code("reset in phi2", 0);
      #8.0 rst_n = 1'b1;
      #5.0 check_code("after reset in phi2", 0);
      held_code = 0;
      #9.0;
    end else begin
      #24.0;
    end

    check_residue(value, code);
    #0.5 phi2 = 1'b0;
    {direct_h, direct_l} = {direct_h, direct_l} + 2'b01;
    #5.5;
  endtask

  // --------------------------------------------------------------------------
  // Input sequence
  // --------------------------------------------------------------------------

  // Each threshold is approached from both sides, 3 mV and 100 mV away,
  // rising and then falling, with full-scale reversals at the ends.
  real rising [] = '{-0.79, -0.3, -0.203, -0.197, -0.1, 0.0, 0.1, 0.197, 0.203, 0.3, 0.79};

  initial begin
    vin      = 0.0;
    vref     = VREF;
    phi1e    = 1'b0;
    phi2     = 1'b0;
    rst_n    = 1'b1;
    direct_h = 1'b0;
    direct_l = 1'b0;
    foreach (seen_code[i]) seen_code[i] = 0;
    foreach (seen_reset[i]) seen_reset[i] = 0;

    // Reset is asserted after time zero, because a level present from the
    // start gives Verilator no edge to act on.
    #1.0 rst_n = 1'b0;
    #9.0 check_code("power-up reset", 0);
    rst_n = 1'b1;
    #90.0;

    foreach (rising[i])
      convert(rising[i], i == 3 ? RESET_IN_PHI1 : i == 7 ? RESET_IN_PHI2 : NO_RESET);
    for (int i = $size(rising) - 1; i >= 0; i--)
      convert(rising[i], i == 8 ? RESET_IN_PHI1 : i == 2 ? RESET_IN_PHI2 :
                         i == 5 ? RESET_OVER_EDGE : NO_RESET);
    convert(-0.79, NO_RESET);
    convert(0.79, NO_RESET);
    convert(-0.79, NO_RESET);

    foreach (seen_code[i])
      if (seen_code[i] == 0) begin
        failures++;
        $display("FAIL code %0d never converted", i);
      end
    foreach (seen_reset[i])
      if (seen_reset[i] == 0) begin
        failures++;
        $display("FAIL reset case %0d never run", i);
      end

    $display("checks made: %0d", checks);
    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule
