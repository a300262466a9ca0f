// ============================================================================
// stage_code_reset_tb.sv: unknown outputs of the stage code under reset
// ============================================================================

`timescale 1ns / 1ps

module stage_code_reset_tb;

  logic rst_n;
  logic phi2;
  logic h;
  logic l;
  wire  d1, d0, select_plus, select_zero, select_minus;

  stage_code dut (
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

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  int unknowns = 0;
  int checks   = 0;

  task automatic check(string label);
    logic [4:0] outputs;
    outputs = {d1, d0, select_plus, select_zero, select_minus};
    checks++;
    for (int i = 0; i < 5; i++)
      if ($isunknown(outputs[i])) unknowns++;
    if ($isunknown(outputs))
      $display("UNKNOWN %.1f ns %s, h l phi2 = %b%b%b: d1 d0 = %b%b, selects = %b%b%b",
               $realtime, label, h, l, phi2, d1, d0, select_plus, select_zero, select_minus);
  endtask

  // Clocking an unknown h and l in leaves both registers unknown, so every
  // state below starts from registers that only the reset can clear.
  task automatic spoil_registers;
    rst_n = 1'b1;
    {h, l} = 2'bxx;
    phi2 = 1'b0;
    #5 phi2 = 1'b1;
    #5;
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin
    {rst_n, phi2, h, l} = 4'bxxxx;

    #5 rst_n = 1'b0;
    #5 check("power-up reset, every input unknown");

    for (int state = 0; state < 8; state++) begin
      spoil_registers();
      {h, l, phi2} = state[2:0];
      #5;

      rst_n = 1'b0;
      #5 check("reset asserted");
      phi2 = ~phi2;
      #5 check("phi2 toggled in reset");
      phi2 = ~phi2;
      #5 check("phi2 toggled back in reset");

      rst_n = 1'b1;
      #5 check("reset released");
      if (!phi2) begin
        phi2 = 1'b1;
        #5 check("first phi2 edge after reset");
      end
    end

    if (checks != 37) begin
      $display("UNKNOWN sequence made %0d checks, not 37", checks);
      unknowns++;
    end
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
