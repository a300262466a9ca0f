// ============================================================================
// stage_code.sv: registered sub-ADC code and DAC selects
// ============================================================================

// ----------------------------------------------------------------------------
// Code map
// ----------------------------------------------------------------------------

// The bubble (h = 1, l = 0) maps to code 0, as in the transistor decode.
module stage_code_map (
  input  logic h,
  input  logic l,
  output logic d1,
  output logic d0,
  output logic select_plus,
  output logic select_zero,
  output logic select_minus
);

  assign select_plus  =  h &  l;
  assign select_zero  =  h ^  l;
  assign select_minus = ~h & ~l;

  assign d1 = select_plus;
  assign d0 = select_zero;

endmodule

// ----------------------------------------------------------------------------
// Stage code
// ----------------------------------------------------------------------------

// Reset leaves code 0 (h = 0, l = 1), so no reference is switched in.
module stage_code (
  input  logic rst_n,
  input  logic phi2,
  input  logic h,
  input  logic l,
  output logic d1,
  output logic d0,
  output logic select_plus,
  output logic select_zero,
  output logic select_minus
);

  logic h_held;
  logic l_held;

  always_ff @(posedge phi2 or negedge rst_n) begin
    if (!rst_n) begin
      h_held <= 1'b0;
      l_held <= 1'b1;
    end else begin
      h_held <= h;
      l_held <= l;
    end
  end

  stage_code_map map (
    .h            (h_held),
    .l            (l_held),
    .d1           (d1),
    .d0           (d0),
    .select_plus  (select_plus),
    .select_zero  (select_zero),
    .select_minus (select_minus)
  );

endmodule
