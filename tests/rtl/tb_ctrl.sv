// Self-checking testbench of the conversion control with behavioural rings.
`timescale 1ps/1ps

module tb_ctrl;

  // BENCH CLOCK AND CONTROLS
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic nsel = 1'b0;

  always #50000 clk = !clk;   // 10 MHz

  // RING MODELS
  // Each ring starts a short delay after its RUN input rises and stops when it falls.
  int   ptat_half_ps = 10000;
  int   comp_half_ps = 2003;
  bit   ptat_stall = 0;
  bit   comp_stall = 0;
  logic ptat_clk;
  logic comp_clk;

  logic reg_en, ptat_run, comp_run, done, err;
  logic [15:0] code;

  tb_ring #(.START_PS(3000)) ptat_ring (.run(ptat_run), .half_ps(ptat_half_ps), .stall(ptat_stall), .clock(ptat_clk));
  tb_ring #(.START_PS(700)) comp_ring (.run(comp_run), .half_ps(comp_half_ps), .stall(comp_stall), .clock(comp_clk));

  rubtsense_ctrl dut (
    .CLK (clk), .RST_N (rst_n), .START (start), .NSEL (nsel),
    .PTAT_CLK (ptat_clk), .COMP_CLK (comp_clk),
    .REG_EN (reg_en), .PTAT_RUN (ptat_run), .COMP_RUN (comp_run),
    .DONE (done), .ERR (err), .CODE (code)
  );

  // GATE OBSERVER
  // The gate is timed against the accepted START and counted in PTAT and COMP edges.
  realtime accepted_at, gate_rise, gate_fall, run_fall;
  int      ptat_edges_in_gate, comp_edges_in_gate, gate_pulses;
  int      failures = 0;

  always @(posedge dut.gate) begin
    gate_rise = $realtime;
    gate_pulses++;
  end
  always @(negedge dut.gate) gate_fall = $realtime;
  always @(negedge reg_en) run_fall = $realtime;
  always @(posedge ptat_clk) if (dut.gate) ptat_edges_in_gate++;
  always @(posedge comp_clk) if (dut.gate) comp_edges_in_gate++;

  // SYNCHRONISER CLOCK OBSERVER
  // Every change of SYNC_ENABLE must lie at least one PTAT period from every gate edge.
  realtime enable_edges[$];
  realtime gate_edges[$];
  int      sync_clock_edges;

  always @(dut.sync_enable) enable_edges.push_back($realtime);
  always @(dut.gate) gate_edges.push_back($realtime);
  always @(negedge dut.sync_clock) sync_clock_edges++;

  // QUIET WINDOW OBSERVER
  // The PTAT control flops are clocked only at the first period and around the closing
  // edge, and CODE must not move while the gate is open.
  int      control_edges_in_gate, code_changes_in_gate;
  logic [15:0] code_at_done;

  always @(posedge dut.control_clock) if (dut.gate) control_edges_in_gate++;
  always @(code) if (dut.gate) code_changes_in_gate++;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0t", what, $time);
    end
  endtask

  // ONE CONVERSION
  task automatic convert(input bit long_count, input bit expect_err, input string name);
    int n;
    real expected, settle_ns;
    n = long_count ? 1024 : 16;
    nsel = long_count;
    gate_pulses = 0;
    ptat_edges_in_gate = 0;
    comp_edges_in_gate = 0;
    enable_edges.delete();
    gate_edges.delete();
    sync_clock_edges = 0;
    control_edges_in_gate = 0;
    code_changes_in_gate = 0;
    @(negedge clk) start = 1'b1;
    wait (dut.busy === 1'b1);
    accepted_at = $realtime;
    repeat (4) @(negedge clk);
    start = 1'b0;
    nsel = !long_count;   // NSEL must be latched at START
    wait (done === 1'b1);
    code_at_done = code;
    repeat (2) @(negedge clk);
    $display("%s: code %0d err %0d gate pulses %0d", name, code, err, gate_pulses);
    check(err === expect_err, {name, ": ERR"});
    // iverilog 13 mis-evaluates a negated $isunknown, so the reduction XOR is compared instead
    check((^{done, err, code, reg_en, ptat_run, comp_run}) !== 1'bx, {name, ": unknown output"});
    check(reg_en === 1'b0 && ptat_run === 1'b0 && comp_run === 1'b0, {name, ": enables still high"});
    check(code === code_at_done, {name, ": CODE not held while DONE is high"});
    check(code_changes_in_gate == 0, $sformatf("%s: CODE moved %0d times in the gate", name, code_changes_in_gate));
    if (!expect_err) begin
      settle_ns = (gate_rise - accepted_at) / 1000.0;
      expected = real'(n) * 2.0 * ptat_half_ps / (2.0 * comp_half_ps);
      check(gate_pulses == 1, {name, ": one gate pulse"});
      check(settle_ns >= 6400.0, $sformatf("%s: gate opened %0.1f ns after START", name, settle_ns));
      check(ptat_edges_in_gate == n, $sformatf("%s: %0d PTAT edges in the gate", name, ptat_edges_in_gate));
      check(code >= $floor(expected) - 1 && code <= $ceil(expected) + 1,
            $sformatf("%s: code %0d against %0.2f", name, code, expected));
      check(run_fall - gate_fall >= 2.0 * ptat_half_ps * 1.5, {name, ": EOC too soon after the gate"});
      check(enable_edges.size() == 4, $sformatf("%s: %0d SYNC_ENABLE edges", name, enable_edges.size()));
      // each change of SYNC_ENABLE while COMP_CLK is high adds one short pulse
      check(sync_clock_edges <= $ceil(4.0 * ptat_half_ps / comp_half_ps) + 2,
            $sformatf("%s: %0d synchroniser clock edges", name, sync_clock_edges));
      check(control_edges_in_gate == 3,
            $sformatf("%s: %0d control clock edges in the gate", name, control_edges_in_gate));
    end
    foreach (enable_edges[i])
      foreach (gate_edges[j])
        check(enable_edges[i] - gate_edges[j] >= 2.0 * ptat_half_ps || gate_edges[j] - enable_edges[i] >= 2.0 * ptat_half_ps,
              $sformatf("%s: SYNC_ENABLE moved %0.1f ns from a gate edge", name, (enable_edges[i] - gate_edges[j]) / 1000.0));
  endtask

  // SEQUENCE
  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    convert(0, 0, "n16 first");
    convert(0, 0, "n16 back to back");
    ptat_half_ps = 19000;
    convert(0, 0, "n16 slow ring");
    ptat_half_ps = 10000;
    convert(1, 0, "n1024");

    // codes 80 to 95, so the gate closes at every state of CODE[3:0]
    for (int phase = 0; phase < 16; phase++) begin
      comp_half_ps = 16 * ptat_half_ps / (80 + phase) + 1;
      convert(0, 0, $sformatf("n16 phase %0d", phase));
    end
    comp_half_ps = 2003;

    ptat_stall = 1;
    convert(0, 1, "PTAT stalled");
    ptat_stall = 0;
    comp_stall = 1;
    convert(0, 1, "COMP stalled");
    comp_stall = 0;
    convert(0, 0, "after stalls");

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #20ms;
    $display("FAIL time-out of the testbench");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule

// Behavioural ring: toggles every half period while RUN is high, and stops low.
module tb_ring #(parameter int START_PS = 1000) (
  input  logic run,
  input  int   half_ps,
  input  bit   stall,
  output logic clock
);

  initial clock = 1'b0;

  always begin
    wait (run === 1'b1);
    #(START_PS);
    while (run === 1'b1) begin
      if (!stall) clock = !clock;
      #(half_ps);
    end
    clock = 1'b0;
  end

endmodule
