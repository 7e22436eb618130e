// Conversion control packed into one input and one output vector for d_cosim.

module rubtsense_cosim (
  input  logic [5:0]  digital_in,   // CLK RST_N START NSEL PTAT_CLK COMP_CLK
  output logic [21:0] digital_out   // REG_EN PTAT_RUN COMP_RUN GATE DONE ERR CODE[15:0]
);

  logic        reg_en;
  logic        ptat_run;
  logic        comp_run;
  logic        done;
  logic        err;
  logic [15:0] code;

  rubtsense_ctrl ctrl (
    .CLK      (digital_in[5]),
    .RST_N    (digital_in[4]),
    .START    (digital_in[3]),
    .NSEL     (digital_in[2]),
    .PTAT_CLK (digital_in[1]),
    .COMP_CLK (digital_in[0]),
    .REG_EN   (reg_en),
    .PTAT_RUN (ptat_run),
    .COMP_RUN (comp_run),
    .DONE     (done),
    .ERR      (err),
    .CODE     (code)
  );

  // The gate pulse is brought out for the benches that measure the counting window.
  assign digital_out = {reg_en, ptat_run, comp_run, ctrl.gate, done, err, code};

endmodule
