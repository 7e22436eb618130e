// Real-number model of the rubtsense analog core: the regulator and the two rings on VREG.
`timescale 1ns/1fs

module rubtsense_core (
  input  logic REG_EN,
  input  logic PTAT_RUN,
  input  logic COMP_RUN,
  output logic PTAT_CLK,
  output logic COMP_CLK,
  output real  VREG
);

  // LAWS
  // Defaults are those of a typical corner, for a bench that sets none. Every law can be set
  // by a plusarg of its own name, in seconds and volts, and the temperature by +temp_c=.
  real temp_c = 27.0;
  real v0 = 1.2, v1 = 0.2e-6, v2 = -0.7e-9;
  real p0 = 22.23e-9, p1 = 2.376e-3, p2 = -0.241e-6, p3 = -6.67e-9, p4 = 0.0, p5 = 0.0;
  real c0 = 3.258e-9, c1 = 0.160e-3, c2 = -0.472e-6, c3 = -1.53e-9, c4 = 0.0;
  real kp = 1.25, kc = 2.04;
  real t_start = 0.45e-6, tau_boost = 0.1e-6, t_release = 1.0e-6, kick_v = -0.02;
  real tau_reg = 0.2e-6;
  real tau_off = 0.2e-6;
  real vmin = 0.6;

  initial begin
    void'($value$plusargs("temp_c=%f", temp_c));
    void'($value$plusargs("v0=%f", v0));
    void'($value$plusargs("v1=%f", v1));
    void'($value$plusargs("v2=%f", v2));
    void'($value$plusargs("p0=%f", p0));
    void'($value$plusargs("p1=%f", p1));
    void'($value$plusargs("p2=%f", p2));
    void'($value$plusargs("p3=%f", p3));
    void'($value$plusargs("p4=%f", p4));
    void'($value$plusargs("p5=%f", p5));
    void'($value$plusargs("c0=%f", c0));
    void'($value$plusargs("c1=%f", c1));
    void'($value$plusargs("c2=%f", c2));
    void'($value$plusargs("c3=%f", c3));
    void'($value$plusargs("c4=%f", c4));
    void'($value$plusargs("kp=%f", kp));
    void'($value$plusargs("kc=%f", kc));
    void'($value$plusargs("t_start=%f", t_start));
    void'($value$plusargs("tau_boost=%f", tau_boost));
    void'($value$plusargs("t_release=%f", t_release));
    void'($value$plusargs("kick_v=%f", kick_v));
    void'($value$plusargs("tau_reg=%f", tau_reg));
    void'($value$plusargs("tau_off=%f", tau_off));
    void'($value$plusargs("vmin=%f", vmin));
  end

  // VREG_loop = v0 + v1 x + v2 x^2, with x = T - 27 °C
  function automatic real vreg_loop();
    real x = temp_c - 27.0;
    return v0 + v1 * x + v2 * x * x;
  endfunction

  // T_ptat = p0 (1 + p1 x + ... + p5 x^5) exp(-kp (V - VREG_loop))
  function automatic real ptat_period(real v);
    real x = temp_c - 27.0;
    return p0 * (1.0 + x * (p1 + x * (p2 + x * (p3 + x * (p4 + x * p5))))) * $exp(-kp * (v - vreg_loop()));
  endfunction

  // T_comp = c0 (1 + c1 x + ... + c4 x^4) exp(-kc (V - VREG_loop))
  function automatic real comp_period(real v);
    real x = temp_c - 27.0;
    return c0 * (1.0 + x * (c1 + x * (c2 + x * (c3 + x * c4)))) * $exp(-kc * (v - vreg_loop()));
  endfunction

  // REGULATOR
  // VREG is solved exactly between events, from its value and the time of the last REG_EN edge.
  real     vreg_from = 0.0;
  realtime vreg_since = 0.0;

  // Start-up after REG_EN rises, t seconds ago. VREG holds until the detector starts the
  // boost, rises with tau_boost, steps to kick_v from the loop's VREG when the boost lets go,
  // and then settles with tau_reg. A restart from a charged VREG takes the same path.
  function automatic real vreg_enabled(real from, real t);
    if (t < t_start)
      return from;
    if (t < t_release)
      return vreg_loop() + (from - vreg_loop()) * $exp(-(t - t_start) / tau_boost);
    return vreg_loop() + kick_v * $exp(-(t - t_release) / tau_reg);
  endfunction

  function automatic real vreg_at(realtime now);
    real elapsed = (now - vreg_since) * 1e-9;
    if (REG_EN)
      return vreg_enabled(vreg_from, elapsed);
    return vreg_from * $exp(-elapsed / tau_off);
  endfunction

  // VREG just before an REG_EN edge, under the state that held until then
  function automatic real vreg_before_edge(realtime now);
    real elapsed = (now - vreg_since) * 1e-9;
    if (!REG_EN)
      return vreg_enabled(vreg_from, elapsed);
    return vreg_from * $exp(-elapsed / tau_off);
  endfunction

  always @(REG_EN) begin
    vreg_from = vreg_before_edge($realtime);
    vreg_since = $realtime;
  end

  // VREG as a signal, every 10 ns, for waveforms and benches
  always begin
    VREG = vreg_at($realtime);
    #10;
  end

  // RINGS
  // A ring toggles every half period, each half taken at the VREG of its start. It holds low
  // while its RUN input is low, and stalls while VREG is below vmin.
  initial PTAT_CLK = 1'b0;
  initial COMP_CLK = 1'b0;

  always begin
    wait (PTAT_RUN);
    while (PTAT_RUN) begin
      if (vreg_at($realtime) < vmin) begin
        #1;
      end else begin
        #(ptat_period(vreg_at($realtime)) * 0.5e9);
        if (PTAT_RUN) PTAT_CLK = !PTAT_CLK;
      end
    end
    PTAT_CLK = 1'b0;
  end

  always begin
    wait (COMP_RUN);
    while (COMP_RUN) begin
      if (vreg_at($realtime) < vmin) begin
        #1;
      end else begin
        #(comp_period(vreg_at($realtime)) * 0.5e9);
        if (COMP_RUN) COMP_CLK = !COMP_CLK;
      end
    end
    COMP_CLK = 1'b0;
  end

endmodule
