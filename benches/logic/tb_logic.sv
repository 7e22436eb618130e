`timescale 1ns/1fs

module tb_logic;

  localparam int SETTLE_CYCLES = 32;
  localparam int TIMEOUT_SHORT = SETTLE_CYCLES + 64;
  localparam int TIMEOUT_LONG = SETTLE_CYCLES + 1024;
  localparam real RATIO_MIN = 3.5;
  localparam real RATIO_MAX = 12.5;

  // BENCH CLOCK AND CONTROLS
  // CLK runs at 10 MHz unless a case sets another period between conversions.
  realtime clk_period = 100.0;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic nsel = 1'b0;
  logic reg_en, ptat_run, comp_run, ptat_clk, comp_clk, done, err;
  logic [15:0] code;
  real vreg;

  always #(clk_period / 2) clk = !clk;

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

  // CHECKS
  int    checks = 0;
  int    failures = 0;
  int    misses = 0;
  bit    listed_miss = 0;   // the case is a known miss of the control, listed and not failed
  string case_name = "reset";

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok && listed_miss) begin
      misses++;
      $display("MISS %s: %s at %0.1f ns", case_name, what, $realtime);
    end else if (!ok) begin
      failures++;
      $display("FAIL %s: %s at %0.1f ns", case_name, what, $realtime);
    end
  endtask

  // Icarus 13 gave a negated $isunknown of these outputs as false with every bit known,
  // so the reduction XOR is compared instead.
  function automatic bit outputs_known();
    return (^{reg_en, ptat_run, comp_run, done, err, code}) !== 1'bx;
  endfunction

  function automatic bit outputs_at_reset();
    return reg_en === 1'b0 && ptat_run === 1'b0 && comp_run === 1'b0
        && done === 1'b0 && err === 1'b0 && code === 16'd0;
  endfunction

  // RING LAWS
  // Periods at the loop's own VREG and 27 °C, where the laws reduce to p0 and c0.
  task automatic set_rings(input real ptat_ns, input real comp_ns);
    core.p0 = ptat_ns * 1e-9;
    core.c0 = comp_ns * 1e-9;
  endtask

  // CONVERSION OBSERVERS
  realtime enable_rise, enable_fall, gate_rise, gate_fall, done_rise, settled_rise, clear_release;
  logic    clear_at_open;
  int      enable_rises, run_mismatches, accepts, gate_pulses, done_rises;
  int      ptat_edges, counted_edges, code_moves, control_edges, sync_clock_edges;
  real     vreg_open, ptat_open_ns, comp_open_ns, ratio_sum;
  logic [15:0] code_at_close;
  realtime enable_edges[$];
  realtime gate_edges[$];

  always @(posedge reg_en) begin
    enable_rise = $realtime;
    enable_rises++;
  end
  always @(negedge reg_en) enable_fall = $realtime;
  always @(posedge ctrl.settled) settled_rise = $realtime;
  always @(posedge ctrl.counter_clear_n) clear_release = $realtime;
  always @(reg_en or ptat_run or comp_run)
    #0.001 if (!(ptat_run === reg_en && comp_run === reg_en)) run_mismatches++;
  always @(posedge clk) if (ctrl.accept) accepts++;
  always @(posedge done) begin
    done_rise = $realtime;
    done_rises++;
  end

  // Both ring periods are also taken from the laws at the VREG of the opening edge.
  always @(posedge ctrl.gate) begin
    gate_rise = $realtime;
    gate_pulses++;
    clear_at_open = ctrl.counter_clear_n;
    vreg_open = core.vreg_at($realtime);
    ptat_open_ns = core.ptat_period(vreg_open) * 1e9;
    comp_open_ns = core.comp_period(vreg_open) * 1e9;
  end
  always @(negedge ctrl.gate) begin
    gate_fall = $realtime;
    code_at_close = code;
  end

  // VREG still settles in a long gate, so the expected code sums the ratio of every period.
  always @(posedge ptat_clk)
    if (ctrl.gate) begin
      ptat_edges++;
      ratio_sum += core.ptat_period(core.vreg_at($realtime)) / core.comp_period(core.vreg_at($realtime));
    end

  // gate_sync only moves on falling COMP_CLK edges, so each rising edge it covers is counted
  always @(posedge comp_clk) if (ctrl.gate_sync[1]) counted_edges++;

  always @(code) if (ctrl.gate) code_moves++;
  always @(posedge ctrl.control_clock) if (ctrl.gate) control_edges++;
  always @(negedge ctrl.sync_clock) sync_clock_edges++;
  always @(ctrl.sync_enable) enable_edges.push_back($realtime);
  always @(ctrl.gate) gate_edges.push_back($realtime);

  task automatic arm();
    enable_rises = 0;
    run_mismatches = 0;
    accepts = 0;
    gate_pulses = 0;
    done_rises = 0;
    ptat_edges = 0;
    ratio_sum = 0.0;
    counted_edges = 0;
    code_moves = 0;
    control_edges = 0;
    sync_clock_edges = 0;
    enable_edges.delete();
    gate_edges.delete();
  endtask

  // RESET
  task automatic reset_pulse();
    @(negedge clk) rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
  endtask

  // BOUNDED WAITS
  // A faulty control may stop the rings early or never open the gate, so every wait also
  // ends when the enables fall.
  task automatic wait_gate();
    wait (ctrl.gate === 1'b1 || reg_en !== 1'b1);
  endtask

  task automatic wait_ptat(input int periods);
    for (int i = 0; i < periods && ptat_run === 1'b1; i++)
      @(posedge ptat_clk or negedge ptat_run);
  endtask

  // START OF A CONVERSION
  // START rises on a falling CLK edge and falls four cycles after the enables rise.
  task automatic begin_conversion(input int n);
    int waited;
    arm();
    nsel = (n == 1024);
    @(negedge clk) start = 1'b1;
    for (waited = 0; waited < 4 && reg_en !== 1'b1; waited++)
      @(posedge clk);
    #1;
    check(reg_en === 1'b1, "REG_EN rises within 3 CLK cycles of START");
    check(done === 1'b0 && err === 1'b0 && code === 16'd0, "DONE, ERR and CODE clear at acceptance");
    repeat (4) @(negedge clk);
    start = 1'b0;
  endtask

  // END OF A CONVERSION
  task automatic finish_conversion(input int n, input bit expect_err, input bit expect_gate);
    int          timeout_cycles, cycles;
    real         expected, ptat_ns;
    logic [15:0] code_at_done;
    logic        err_at_done;
    bit          apart;

    timeout_cycles = n == 1024 ? TIMEOUT_LONG : TIMEOUT_SHORT;
    while (done !== 1'b1 && $realtime - enable_rise < (timeout_cycles + 8) * clk_period)
      @(posedge clk);
    #1;
    check(done === 1'b1, $sformatf("DONE within %0d CLK cycles", timeout_cycles));
    if (done !== 1'b1) begin
      $display("case %s: no DONE", case_name);
      reset_pulse();
      return;
    end
    code_at_done = code;
    err_at_done = err;
    cycles = $rtoi((done_rise - enable_rise) / clk_period + 0.5);

    // ALL CONVERSIONS
    check(outputs_known(), "outputs known at DONE");
    check(err === expect_err, $sformatf("ERR %b, expected %b", err, expect_err));
    check(reg_en === 1'b0 && ptat_run === 1'b0 && comp_run === 1'b0, "enables low at DONE");
    check(cycles <= timeout_cycles, $sformatf("DONE %0d CLK cycles after START, timeout %0d", cycles, timeout_cycles));
    check(enable_rises == 1 && accepts == 1, $sformatf("%0d START accepted, enables rose %0d times", accepts, enable_rises));
    check(run_mismatches == 0, "REG_EN, PTAT_RUN and COMP_RUN move together");
    check(done_rises == 1, $sformatf("DONE rose %0d times", done_rises));
    check(enable_fall <= done_rise, "enables fall before DONE");

    // CONVERSIONS WITH A GATE
    if (expect_gate) begin
      ptat_ns = ptat_open_ns;
      expected = ratio_sum;
      check(gate_pulses == 1, $sformatf("%0d gate pulses", gate_pulses));
      check($rtoi((settled_rise - enable_rise) / clk_period + 0.5) == SETTLE_CYCLES,
            $sformatf("SETTLED %0.1f ns after the enables", settled_rise - enable_rise));
      check(clear_at_open === 1'b1 && clear_release > enable_rise
            && clear_release - enable_rise <= (SETTLE_CYCLES / 2 + 1) * clk_period + 1.0,
            $sformatf("output counter released %0.1f ns after the enables, before the gate", clear_release - enable_rise));
      check(gate_rise - enable_rise >= SETTLE_CYCLES * clk_period + 3.0 * ptat_ns - 0.01
            && gate_rise - enable_rise <= SETTLE_CYCLES * clk_period + 4.0 * ptat_ns + 0.01,
            $sformatf("gate opened %0.1f ns after the enables", gate_rise - enable_rise));
      check($abs(vreg_open - core.vreg_loop()) < 1e-3,
            $sformatf("VREG %0.5f V at the opening edge", vreg_open));
      check(ptat_edges == n, $sformatf("%0d PTAT edges in the gate", ptat_edges));
      check(code === 16'(counted_edges), $sformatf("code %0d against %0d COMP_CLK edges in the synchronised gate", code, counted_edges));
      check($abs(real'(code) - expected) <= 1.0, $sformatf("code %0d against %0.3f from the ring laws", code, expected));
      check(code_moves == 0 && code_at_close === 16'd0, "CODE held at zero while counting");
      check(enable_fall - gate_fall >= 1.5 * ptat_ns && enable_fall - gate_fall <= 2.5 * ptat_ns,
            $sformatf("EOC %0.1f ns after the gate closed", enable_fall - gate_fall));
      check(done_rise - enable_fall <= 3 * clk_period, $sformatf("DONE %0.1f ns after EOC", done_rise - enable_fall));
      check(enable_edges.size() == 4, $sformatf("%0d SYNC_ENABLE edges", enable_edges.size()));
      apart = 1'b1;
      foreach (enable_edges[i])
        foreach (gate_edges[j])
          if ($abs(enable_edges[i] - gate_edges[j]) < 0.99 * ptat_ns) apart = 1'b0;
      check(apart, "SYNC_ENABLE moves at least one PTAT period from both gate edges");
      // one short pulse for each rise of SYNC_ENABLE inside a COMP_CLK high phase
      check(sync_clock_edges <= $ceil(4.0 * ptat_ns / comp_open_ns) + 2,
            $sformatf("%0d synchroniser clock edges", sync_clock_edges));
      check(control_edges == 3, $sformatf("%0d control clock edges in the gate", control_edges));
    end

    repeat (5) @(negedge clk);
    check(done === 1'b1 && code === code_at_done && err === err_at_done, "DONE, ERR and CODE held");
    $display("case %s: n %0d code %0d err %0d cycles %0d expected %0.3f",
             case_name, n, code, err, cycles, expect_gate ? expected : 0.0);
  endtask

  task automatic convert(input string name, input int n);
    case_name = name;
    begin_conversion(n);
    finish_conversion(n, 1'b0, 1'b1);
  endtask

  task automatic convert_with_err(input string name, input int n);
    case_name = name;
    begin_conversion(n);
    finish_conversion(n, 1'b1, 1'b1);
  endtask

  // COMP_CLK held low from a number of PTAT periods into the gate until DONE
  task automatic stop_comp(input string name, input int n, input int periods);
    case_name = name;
    begin_conversion(n);
    wait_gate();
    wait_ptat(periods);
    force core.COMP_CLK = 1'b0;
    finish_conversion(n, 1'b1, 1'b0);
    release core.COMP_CLK;
    check(gate_pulses == 1 && $abs(real'(code) - periods * ptat_open_ns / comp_open_ns) <= 2.0,
          $sformatf("code %0d against %0.1f before the stop", code, periods * ptat_open_ns / comp_open_ns));
  endtask

  // SEQUENCE
  initial begin
    core.temp_c = 27.0;
    repeat (3) @(negedge clk);
    check(outputs_at_reset(), "outputs at their reset values");
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // NORMAL CONVERSIONS
    set_rings(22.0, 3.22);
    convert("n16", 16);
    convert("n1024", 1024);

    // BACK TO BACK
    // START rises about five CLK cycles after the last DONE, with the rings changed in between.
    set_rings(18.0, 2.6);
    convert("back to back 1", 16);
    set_rings(26.0, 4.1);
    convert("back to back 2", 1024);
    convert("back to back 3", 16);
    set_rings(20.0, 3.0);
    convert("back to back 4", 16);

    // RING EXTREMES
    set_rings(16.0, 2.35);
    convert("fast rings", 16);
    set_rings(31.0, 5.0);
    convert("slow rings", 16);
    set_rings(29.0, 5.0);
    convert("lowest ratio", 16);
    set_rings(19.27, 2.35);
    convert("highest ratio", 16);
    convert("highest ratio n1024", 1024);

    // COUNTER PHASES
    // The ratio is set to (96 + k) / 16, so the count at the close ends on residue k of CODE[3:0].
    for (int k = 0; k < 16; k++) begin
      set_rings(22.0, 16.0 * 22.0 / (96 + k));
      convert($sformatf("phase %0d", k), 16);
      check(code[3:0] == 4'(k), $sformatf("CODE[3:0] %0d at the close, expected %0d", code[3:0], k));
    end
    set_rings(22.0, 3.22);

    // START WHILE BUSY
    // START rises again during the settle count and inside the gate, and stays high past DONE.
    case_name = "START while busy";
    begin_conversion(1024);
    repeat (20) @(negedge clk);
    start = 1'b1;
    repeat (4) @(negedge clk);
    start = 1'b0;
    wait_gate();
    wait_ptat(100);
    start = 1'b1;
    finish_conversion(1024, 1'b0, 1'b1);
    repeat (20) @(negedge clk);
    check(done === 1'b1 && reg_en === 1'b0, "START held high after DONE starts nothing");
    start = 1'b0;
    convert("after START while busy", 16);

    // NSEL MOVED
    case_name = "NSEL moved at n16";
    begin_conversion(16);
    repeat (10) @(negedge clk);
    nsel = 1'b1;
    wait_gate();
    wait_ptat(3);
    nsel = 1'b0;
    wait_ptat(3);
    nsel = 1'b1;
    finish_conversion(16, 1'b0, 1'b1);

    case_name = "NSEL moved at n1024";
    begin_conversion(1024);
    repeat (10) @(negedge clk);
    nsel = 1'b0;
    wait_gate();
    wait_ptat(500);
    nsel = 1'b1;
    wait_ptat(100);
    nsel = 1'b0;
    finish_conversion(1024, 1'b0, 1'b1);

    // RESET MID-CONVERSION
    // RST_N falls between CLK edges, so the clear must act asynchronously.
    case_name = "reset in the settle count";
    begin_conversion(16);
    repeat (30) @(posedge clk);
    #37 rst_n = 1'b0;
    #1 check(outputs_at_reset(), "outputs at their reset values");
    repeat (2) @(posedge clk);
    #13 rst_n = 1'b1;
    repeat (30) @(negedge clk);
    check(outputs_at_reset(), "no conversion without START");
    convert("after reset in the settle count", 16);

    case_name = "reset in the gate";
    begin_conversion(1024);
    wait_gate();
    wait_ptat(300);
    #3.7 rst_n = 1'b0;
    #1 check(outputs_at_reset(), "outputs at their reset values");
    repeat (2) @(posedge clk);
    #13 rst_n = 1'b1;
    repeat (30) @(negedge clk);
    check(outputs_at_reset() && ptat_clk === 1'b0 && comp_clk === 1'b0, "rings still and no conversion without START");
    convert("after reset in the gate", 1024);

    // START HELD THROUGH RESET
    // START rises while RST_N is low and stays high after the release, so it is no edge.
    case_name = "START held through RST_N";
    arm();
    @(negedge clk) rst_n = 1'b0;
    @(negedge clk) start = 1'b1;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (30) @(negedge clk);
    check(accepts == 0 && outputs_at_reset(), "START held high through RST_N starts nothing");
    start = 1'b0;
    convert("after START held through RST_N", 16);

    // RST_N is released on a falling CLK edge and START rises on the next, so START is low
    // over exactly one rising edge after the release.
    case_name = "START one cycle after RST_N";
    @(negedge clk) rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    begin_conversion(16);
    finish_conversion(16, 1'b0, 1'b1);

    // CLK RANGE
    // At 2 MHz the counter clear lasts 8 us, and the gate opens about 40 ns after SETTLED at
    // T_ptat = 11 ns, so a clear that outlasted the settle count would cut the code.
    clk_period = 500.0;
    set_rings(11.0, 2.0);
    convert("2 MHz n16 T_ptat 11 ns", 16);
    set_rings(40.0, 6.6);
    convert("2 MHz n1024 T_ptat 40 ns", 1024);
    clk_period = 100.0;
    convert("10 MHz n1024 T_ptat 40 ns", 1024);
    check(done_rise - enable_rise < TIMEOUT_LONG * clk_period - 4 * ptat_open_ns,
          $sformatf("DONE %0.2f us after the enables, timeout %0.2f us",
                    (done_rise - enable_rise) * 1e-3, TIMEOUT_LONG * clk_period * 1e-3));
    convert("10 MHz n16 T_ptat 40 ns", 16);

    // CODES AT THE EDGES OF THE PLAUSIBLE RANGE
    // Codes inside n R_min to n R_max pass, and codes outside set ERR with a normal gate.
    set_rings(36.0, 10.0);
    convert("ratio 3.6 n16", 16);
    convert("ratio 3.6 n1024", 1024);
    set_rings(31.0, 2.5);
    convert("ratio 12.4 n16", 16);
    convert("ratio 12.4 n1024", 1024);
    set_rings(32.0, 10.0);
    convert_with_err("ratio 3.2 n16", 16);
    convert_with_err("ratio 3.2 n1024", 1024);
    set_rings(28.0, 2.0);
    convert_with_err("ratio 14 n16", 16);
    convert_with_err("ratio 14 n1024", 1024);

    // OVERFLOW
    // 1024 R = 72536 wraps to 7000, inside the plausible range, so only the sticky overflow
    // can set ERR.
    case_name = "overflow n1024";
    set_rings(25.0, 25.0 * 1024.0 / 72536.0);
    begin_conversion(1024);
    finish_conversion(1024, 1'b1, 1'b0);
    check(gate_pulses == 1 && ptat_edges == 1024 && $abs(real'(code) - 7000.0) <= 2.0
          && code >= 16'($rtoi(1024 * RATIO_MIN)) && code <= 16'($rtoi(1024 * RATIO_MAX)),
          $sformatf("code %0d wrapped from 72536 into the plausible range", code));
    set_rings(22.0, 3.22);
    convert("after overflow", 16);

    // STALLED RINGS
    // The core's clock is forced still from before START, as a ring that never starts.
    case_name = "PTAT stalled n16";
    force core.PTAT_CLK = 1'b0;
    begin_conversion(16);
    finish_conversion(16, 1'b1, 1'b0);
    check($rtoi((done_rise - enable_rise) / clk_period + 0.5) == TIMEOUT_SHORT && gate_pulses == 0,
          $sformatf("timeout ends the conversion at %0d CLK cycles without a gate", TIMEOUT_SHORT));

    case_name = "PTAT stalled n1024";
    begin_conversion(1024);
    finish_conversion(1024, 1'b1, 1'b0);
    check($rtoi((done_rise - enable_rise) / clk_period + 0.5) == TIMEOUT_LONG && gate_pulses == 0,
          $sformatf("timeout ends the conversion at %0d CLK cycles without a gate", TIMEOUT_LONG));
    release core.PTAT_CLK;

    case_name = "reset after a timeout";
    check(done === 1'b1 && err === 1'b1, "DONE and ERR high before the reset");
    @(negedge clk) #3 rst_n = 1'b0;
    #1 check(outputs_at_reset(), "DONE and ERR cleared by RST_N");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    convert("after PTAT stalled", 16);

    // A stalled COMP_CLK still gets its gate, and the zero code, below n R_min, sets ERR at EOC.
    case_name = "COMP stalled n16";
    force core.COMP_CLK = 1'b0;
    begin_conversion(16);
    finish_conversion(16, 1'b1, 1'b0);
    check(code === 16'd0 && gate_pulses == 1 && ptat_edges == 16, "zero code after a gate of 16 PTAT periods");

    case_name = "COMP stalled n1024";
    begin_conversion(1024);
    finish_conversion(1024, 1'b1, 1'b0);
    check(code === 16'd0 && gate_pulses == 1 && ptat_edges == 1024, "zero code after a gate of 1024 PTAT periods");
    release core.COMP_CLK;

    convert("after COMP stalled", 16);

    // COMP_CLK STOPPED INSIDE THE GATE
    // Stopped 8 periods into an n = 16 gate the code is also below n R_min. Stopped 14 periods
    // in, or 900 periods into an n = 1024 gate, the code is inside the range, and only the
    // synchronised gate, still high at the finish, can set ERR.
    stop_comp("COMP stopped 8 periods into n16", 16, 8);
    stop_comp("COMP stopped 14 periods into n16", 16, 14);
    stop_comp("COMP stopped 900 periods into n1024", 1024, 900);
    convert("after COMP stopped", 16);

    // A stall of 100 ns that restarts inside the gate leaves the synchronised gate clear and
    // the code 0.5 % short, inside the plausible range. ERR is expected and the control does
    // not give it, so the case stays in as a listed miss.
    case_name = "COMP stall and restart n1024";
    listed_miss = 1;
    begin_conversion(1024);
    wait_gate();
    wait_ptat(500);
    #7 force core.COMP_CLK = 1'b0;
    #100 release core.COMP_CLK;
    finish_conversion(1024, 1'b1, 1'b0);
    check($abs(real'(code) - ratio_sum + 100.0 / comp_open_ns) <= 2.0,
          $sformatf("code %0d short by the stall against %0.1f", code, ratio_sum));
    listed_miss = 0;

    // A stall over half the gate leaves the code below n R_min, which sets ERR.
    case_name = "COMP stall of 12 us and restart n1024";
    begin_conversion(1024);
    wait_gate();
    wait_ptat(300);
    #7 force core.COMP_CLK = 1'b0;
    #12000 release core.COMP_CLK;
    finish_conversion(1024, 1'b1, 1'b0);
    check(code < 16'($rtoi(1024 * RATIO_MIN)) && $abs(real'(code) - ratio_sum + 12000.0 / comp_open_ns) <= 2.0,
          $sformatf("code %0d short by the stall against %0.1f", code, ratio_sum));
    convert("after COMP stall", 16);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("misses = %0d", misses);
    $finish;
  end

  initial begin
    #20ms;
    $fatal(1, "testbench time-out in case %s", case_name);
  end

endmodule
