// Maps the clock gate of the conversion control onto the kit's latch clock gate.

module rubtsense_clock_gate (
  input  clock,
  input  enable,
  output gated_clock
);

  sg13g2_lgcp_1 _TECHMAP_REPLACE_ (
    .CLK  (clock),
    .GATE (enable),
    .GCLK (gated_clock)
  );

endmodule
