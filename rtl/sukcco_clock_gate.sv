module sukcco_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

`ifdef SYNTHESIS

  // the flow takes the kit's integrated gate, so the clock tree builder sees
  // a clock gate and the timer checks its enable against clk
  sg13g2_lgcp_1 latch (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated)
  );

`else

  // the function of the kit's sg13g2_lgcp_1 (CLK, GATE, GCLK): enable passes
  // while clk is low and is held through the high half, so gated carries
  // whole clock pulses only
  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched <= enable;

  assign gated = clk & enable_latched;

`endif

endmodule
