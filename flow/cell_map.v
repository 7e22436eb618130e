// Maps the clock gates and toggle stages of the conversion control onto kit cells.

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

module rubtsense_clock_and (
  input  clock,
  input  enable,
  output gated_clock
);

  sg13g2_and2_1 _TECHMAP_REPLACE_ (
    .A (clock),
    .B (enable),
    .X (gated_clock)
  );

endmodule

module rubtsense_toggle (
  input  clock,
  input  clear_n,
  output state,
  output state_n
);

  sg13g2_dfrbp_1 _TECHMAP_REPLACE_ (
    .CLK     (clock),
    .D       (state_n),
    .RESET_B (clear_n),
    .Q       (state),
    .Q_N     (state_n)
  );

endmodule
