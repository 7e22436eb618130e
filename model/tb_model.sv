// One conversion of the conversion control against the real-number core, with its results printed.
`timescale 1ns/1fs

module tb_model;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic nsel = 1'b0;
  logic reg_en, ptat_run, comp_run, ptat_clk, comp_clk, done, err;
  logic [15:0] code;
  real vreg;
  int n = 16;

  always #50 clk = !clk;   // 10 MHz bench clock

  rubtsense_core core (
    .REG_EN (reg_en), .PTAT_RUN (ptat_run), .COMP_RUN (comp_run),
    .PTAT_CLK (ptat_clk), .COMP_CLK (comp_clk), .VREG (vreg)
  );

  rubtsense_ctrl ctrl (
    .CLK (clk), .RST_N (rst_n), .START (start), .NSEL (nsel),
    .PTAT_CLK (ptat_clk), .COMP_CLK (comp_clk),
    .REG_EN (reg_en), .PTAT_RUN (ptat_run), .COMP_RUN (comp_run),
    .DONE (done), .ERR (err), .CODE (code)
  );

  // GATE AND VREG
  // The ratio is the gate's width over the mean compensation period inside it, per PTAT period.
  realtime enable_time, gate_rise, gate_fall, comp_first, comp_last;
  int comp_edges;
  real vreg_open, vreg_settled;
  always @(posedge reg_en) enable_time = $realtime;
  always @(posedge ctrl.settled) vreg_settled = core.vreg_at($realtime);
  always @(posedge ctrl.gate) begin
    gate_rise = $realtime;
    comp_edges = 0;
    vreg_open = core.vreg_at($realtime);
  end
  always @(negedge ctrl.gate) gate_fall = $realtime;
  always @(posedge comp_clk) if (ctrl.gate) begin
    if (comp_edges == 0) comp_first = $realtime;
    comp_last = $realtime;
    comp_edges++;
  end

  initial begin
    void'($value$plusargs("n=%d", n));
    nsel = (n == 1024);
    #300 rst_n = 1'b1;
    #200 start = 1'b1;
    wait (done);
    #100;
    $display("code = %0d", code);
    $display("err = %0d", err);
    $display("ratio = %.9f", (gate_fall - gate_rise) / n / ((comp_last - comp_first) / (comp_edges - 1)));
    $display("vreg_open = %.9f", vreg_open);
    $display("vreg_settled = %.9f", vreg_settled);
    $display("enable_ns = %.6f", enable_time);
    $display("open_ns = %.6f", gate_rise);
    $display("close_ns = %.6f", gate_fall);
    $finish;
  end

  initial begin
    #2e6;
    $fatal(1, "no DONE within 2 ms");
  end

endmodule
