// Conversion control for the rubtsense temperature sensor.

module rubtsense_ctrl (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        START,
  input  logic        NSEL,
  input  logic        PTAT_CLK,
  input  logic        COMP_CLK,
  output logic        REG_EN,
  output logic        PTAT_RUN,
  output logic        COMP_RUN,
  output logic        DONE,
  output logic        ERR,
  output logic [15:0] CODE
);

  localparam int SETTLE_CYCLES = 32;
  localparam int TIMEOUT_SHORT = SETTLE_CYCLES + 64;    // n = 16
  localparam int TIMEOUT_LONG = SETTLE_CYCLES + 1024;   // n = 1024
  localparam int COUNTER_CLEAR_CYCLES = SETTLE_CYCLES / 2;

  // Plausible codes are n R_min to n R_max, with R in quarters. The rings measured R = 4.90
  // to 9.70 over the corners and -40 to 120 °C, so R_min = 3.5 and R_max = 12.5 leave
  // about a quarter below and a third above for mismatch and the untested corners.
  localparam int RATIO_MIN_QUARTERS = 14;
  localparam int RATIO_MAX_QUARTERS = 50;
  localparam int CODE_MIN_SHORT = 16 * RATIO_MIN_QUARTERS / 4;
  localparam int CODE_MAX_SHORT = 16 * RATIO_MAX_QUARTERS / 4;
  localparam int CODE_MIN_LONG = 1024 * RATIO_MIN_QUARTERS / 4;
  localparam int CODE_MAX_LONG = 1024 * RATIO_MAX_QUARTERS / 4;

  // CLK DOMAIN
  logic [1:0]  start_sync_n;     // START synchronised, inverted
  logic        start_last_n;
  logic [1:0]  nsel_sync;
  logic        long_count;       // n = 1024
  logic        busy;
  logic        settled;
  logic [10:0] cycles;           // CLK cycles since START was accepted
  logic [1:0]  eoc_sync;
  logic        domain_clear_n;   // clears the PTAT_CLK and COMP_CLK domains
  logic        counter_clear_n;
  logic        accept;
  logic        timeout;
  logic        finish;
  logic        implausible;      // CODE outside n R_min to n R_max

  // PTAT_CLK DOMAIN
  logic [1:0]  settled_sync;
  logic        ready;            // SETTLED seen, the gate opens at the next edge
  logic        sync_enable;      // clocks the gate synchroniser around each gate edge
  logic        opened;
  logic        gate;
  logic        eoc;
  logic        control_enable;
  logic        control_clock;
  logic [10:0] periods;          // PTAT periods since the gate opened
  logic [10:0] periods_n;
  logic [10:0] close_period;
  logic [10:0] eoc_period;

  // COMP_CLK DOMAIN
  logic        sync_clock;
  logic [1:0]  gate_sync;
  logic        count_clock;
  logic [15:0] count;
  logic [15:0] count_n;
  logic        overflow;
  logic        code_valid;

  // START DETECTION
  // The START synchroniser and the edge detector reset to START high, so a START held high
  // through RST_N is not taken as an edge. They hold START inverted, so that every flop of
  // the block resets low and keeps its name through synthesis.
  // RST_N is released without a synchroniser: at its release every flop that it clears holds
  // its reset value on D, or is a synchroniser's first stage, or is counter_clear_n, whose
  // early or late release reaches only clear, unclocked flops.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      start_sync_n <= '0;
      start_last_n <= 1'b0;
      nsel_sync <= '0;
    end else begin
      start_sync_n <= {start_sync_n[0], !START};
      start_last_n <= start_sync_n[1];
      nsel_sync <= {nsel_sync[0], NSEL};
    end
  end

  assign accept = !start_sync_n[1] && start_last_n && !busy;
  assign timeout = busy && cycles == 11'((long_count ? TIMEOUT_LONG : TIMEOUT_SHORT) - 1);
  assign finish = busy && (eoc_sync[1] || timeout);
  assign implausible = long_count ? (CODE < 16'(CODE_MIN_LONG) || CODE > 16'(CODE_MAX_LONG))
                                  : (CODE < 16'(CODE_MIN_SHORT) || CODE > 16'(CODE_MAX_SHORT));

  // SEQUENCE
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      busy <= 1'b0;
      settled <= 1'b0;
      cycles <= '0;
      long_count <= 1'b0;
      DONE <= 1'b0;
      ERR <= 1'b0;
    end else if (accept) begin
      busy <= 1'b1;
      settled <= 1'b0;
      cycles <= '0;
      long_count <= nsel_sync[1];
      DONE <= 1'b0;
      ERR <= 1'b0;
    end else if (finish) begin
      busy <= 1'b0;
      settled <= 1'b0;
      DONE <= 1'b1;
      // gate_sync[1] is still high here when COMP_CLK stopped before the closing gate edge
      // reached it. A ring that stops and restarts inside the gate leaves it clear, and only
      // the range check on CODE can see that. CODE is unmasked by eoc_sync here.
      ERR <= !eoc_sync[1] || overflow || gate_sync[1] || implausible;
    end else if (busy) begin
      cycles <= cycles + 1'b1;
      if (cycles == 11'(SETTLE_CYCLES - 1))
        settled <= 1'b1;
    end
  end

  // DOMAIN CLEARS
  // The ring domains are released one cycle after the rings are enabled and
  // cleared one cycle after they stop, so a new conversion never starts from
  // a stale SETTLED or EOC. Each cleared flop has its reset value on D while
  // SETTLED is low, so the release needs no synchronisation to PTAT_CLK.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      domain_clear_n <= 1'b0;
    else
      domain_clear_n <= busy;
  end

  // The output counter is cleared for the first half of the settle count, so it is
  // released at least half the count before the gate can open.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      counter_clear_n <= 1'b0;
    else
      counter_clear_n <= !(accept || (busy && cycles < 11'(COUNTER_CLEAR_CYCLES)));
  end

  // EOC SYNCHRONISER
  always_ff @(posedge CLK or negedge domain_clear_n) begin
    if (!domain_clear_n)
      eoc_sync <= '0;
    else
      eoc_sync <= {eoc_sync[0], eoc};
  end

  // RING AND REGULATOR ENABLES
  // All three fall together on EOC, or on the timeout.
  assign REG_EN = busy && !eoc;
  assign PTAT_RUN = busy && !eoc;
  assign COMP_RUN = busy && !eoc;

  // GATE PULSE
  // The control flops run on a gated PTAT_CLK: before the gate opens, at the first period,
  // and from one period before the gate closes to EOC. In between they hold, and only the
  // ripple period counter runs.
  assign close_period = long_count ? 11'd1023 : 11'd15;
  assign eoc_period = close_period + 11'd2;
  assign control_enable = !opened || periods == '0 || (periods >= close_period - 11'd1 && !eoc);

  rubtsense_clock_gate control_clock_gate (
    .clock       (PTAT_CLK),
    .enable      (control_enable),
    .gated_clock (control_clock)
  );

  always_ff @(posedge control_clock or negedge domain_clear_n) begin
    if (!domain_clear_n) begin
      settled_sync <= '0;
      ready <= 1'b0;
      sync_enable <= 1'b0;
      opened <= 1'b0;
      gate <= 1'b0;
      eoc <= 1'b0;
    end else begin
      settled_sync <= {settled_sync[0], settled};
      if (settled_sync[1] && !ready) begin
        ready <= 1'b1;
        sync_enable <= 1'b1;
      end
      if (ready && !opened) begin
        opened <= 1'b1;
        gate <= 1'b1;
      end
      if (opened && !eoc && (periods == '0 || periods == close_period + 11'd1))
        sync_enable <= 1'b0;
      if (opened && !eoc && periods == close_period - 11'd1)
        sync_enable <= 1'b1;
      if (opened && periods == close_period)
        gate <= 1'b0;
      if (opened && periods == eoc_period)
        eoc <= 1'b1;
    end
  end

  // PERIOD COUNTER
  // A ripple counter held clear until the gate opens. It settles within a few nanoseconds of
  // each PTAT edge, well before the next edge samples it.
  rubtsense_toggle period_first (
    .clock   (PTAT_CLK),
    .clear_n (opened),
    .state   (periods[0]),
    .state_n (periods_n[0])
  );

  for (genvar stage = 1; stage < 11; stage++) begin : period_ripple
    rubtsense_toggle period_stage (
      .clock   (periods_n[stage - 1]),
      .clear_n (opened),
      .state   (periods[stage]),
      .state_n (periods_n[stage])
    );
  end

  // GATE SYNCHRONISER
  // SYNC_ENABLE is asynchronous to COMP_CLK, and a latch gate would pass a runt as readily as
  // an AND gate, so a plain AND is used. A runt cannot change a flop whose D equals its Q, and
  // SYNC_ENABLE only changes where the gate and both synchroniser flops agree. The flops take
  // the falling edge, so gate_sync[1] changes only while COMP_CLK is low.
  rubtsense_clock_and sync_clock_gate (
    .clock       (COMP_CLK),
    .enable      (sync_enable),
    .gated_clock (sync_clock)
  );

  always_ff @(negedge sync_clock or negedge domain_clear_n) begin
    if (!domain_clear_n)
      gate_sync <= '0;
    else
      gate_sync <= {gate_sync[0], gate};
  end

  // Both gate edges are delayed alike, so the counted width stays n PTAT periods.
  rubtsense_clock_and count_clock_gate (
    .clock       (COMP_CLK),
    .enable      (gate_sync[1]),
    .gated_clock (count_clock)
  );

  // OUTPUT COUNTER
  // CODE[0] toggles on the gated COMP_CLK and each bit above on the falling edge of the bit
  // below, so a flip-flop is clocked only when it changes and no carry is pending when the
  // gate closes.
  rubtsense_toggle count_first (
    .clock   (count_clock),
    .clear_n (counter_clear_n),
    .state   (count[0]),
    .state_n (count_n[0])
  );

  for (genvar stage = 1; stage < 16; stage++) begin : count_ripple
    rubtsense_toggle count_stage (
      .clock   (count_n[stage - 1]),
      .clear_n (counter_clear_n),
      .state   (count[stage]),
      .state_n (count_n[stage])
    );
  end

  always_ff @(posedge count_n[15] or negedge counter_clear_n) begin
    if (!counter_clear_n)
      overflow <= 1'b0;
    else
      overflow <= 1'b1;
  end

  // CODE OUTPUTS
  // CODE reads zero until EOC has crossed into CLK, so the outputs stay still while counting.
  assign code_valid = eoc_sync[1] || DONE;
  assign CODE = count & {16{code_valid}};

endmodule

// CLOCK GATE
// The flow maps this latch and AND onto sg13g2_lgcp_1.
module rubtsense_clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated_clock
);

  logic enable_latched;

  always_latch begin
    if (!clock)
      enable_latched = enable;
  end

  assign gated_clock = clock && enable_latched;

endmodule

// CLOCK AND
// The flow maps this onto sg13g2_and2_1, with the clock on A.
module rubtsense_clock_and (
  input  logic clock,
  input  logic enable,
  output logic gated_clock
);

  assign gated_clock = clock && enable;

endmodule

// TOGGLE STAGE
// The flow maps this onto sg13g2_dfrbp_1 with Q_N fed back to D, so no inverter is needed.
module rubtsense_toggle (
  input  logic clock,
  input  logic clear_n,
  output logic state,
  output logic state_n
);

  always_ff @(posedge clock or negedge clear_n) begin
    if (!clear_n)
      state <= 1'b0;
    else
      state <= !state;
  end

  assign state_n = !state;

endmodule
