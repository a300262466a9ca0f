// ============================================================================
// model_tb.sv: replays an input sequence through the stage model
// ============================================================================

`timescale 1ns / 1ps

module model_tb;

  // Stage timing, ns into each 100 ns conversion
  localparam real CONVERSION  = 100.0;
  localparam real PHI1E_FALL  = 46.5;
  localparam real PHI2_RISE   = 49.5;
  localparam real PHI2_FALL   = 94.5;
  localparam real WINDOW_FROM = 92.0;     // settling window before the load opens
  localparam real LOAD_OPENS  = 94.0;
  localparam real WINDOW_STEP = 0.1;

  real  vin, vref, vout;
  logic phi1e, phi2, h, l;

  wurfold_stage dut (.vin(vin), .vref(vref), .phi1e(phi1e), .phi2(phi2),
                     .vout(vout), .h(h), .l(l));

  // One corner's parameters, written by the model testbench's driver
`ifdef CORNER
`include "corner.svh"
`endif

  // ==========================================================================
  // Conversions
  // ==========================================================================
  // Each line of +inputs holds "vin vref" for one conversion. Each line of
  // +outputs holds the conversion, its input, the comparator decisions, the
  // residue when the load opens, and its extremes over the window before.

  initial begin
    string inputs, outputs;
    int    source, sink, count, index;
    real   held, held_min, held_max;

    if (!$value$plusargs("inputs=%s", inputs) || !$value$plusargs("outputs=%s", outputs)) begin
      $display("model_tb: +inputs=FILE and +outputs=FILE are required");
      $fatal(1);
    end
    source = $fopen(inputs, "r");
    sink   = $fopen(outputs, "w");
    if (source == 0 || sink == 0) begin
      $display("model_tb: cannot open %s or %s", inputs, outputs);
      $fatal(1);
    end

    phi1e = 1'b1;
    phi2  = 1'b0;
    vin   = 0.0;
    vref  = 0.8;
    index = 0;
    $fdisplay(sink, "conversion vin h l held held_min held_max");
    forever begin
      count = $fscanf(source, "%f %f\n", vin, vref);
      if (count != 2) break;

      #(PHI1E_FALL)              phi1e = 1'b0;
      #(PHI2_RISE - PHI1E_FALL)  phi2  = 1'b1;
      #(WINDOW_FROM - PHI2_RISE);
      held_min = vout;
      held_max = vout;
      repeat ($rtoi((LOAD_OPENS - WINDOW_FROM) / WINDOW_STEP + 0.5)) begin
        #(WINDOW_STEP);
        if (vout < held_min) held_min = vout;
        if (vout > held_max) held_max = vout;
      end
      held = vout;
      #(PHI2_FALL - LOAD_OPENS)  phi2  = 1'b0;
      #(CONVERSION - PHI2_FALL)  phi1e = 1'b1;

      $fdisplay(sink, "%0d %.9f %0d %0d %.9f %.9f %.9f", index, vin, h, l,
                held, held_min, held_max);
      index++;
    end
    if (!$feof(source)) begin
      $display("model_tb: unparsed input line after conversion %0d", index);
      $fatal(1);
    end
    $fclose(sink);
    $display("model_tb: %0d conversions", index);
    $finish;
  end

endmodule
