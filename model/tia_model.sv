// Real-number model of the TIA front end and its self-test's analog side.
// The photodiode, the input node, stage B, the buffer and stage A are each a
// node equation, stepped forward at a fixed time step, with the gains and
// poles that block runs measure at a corner. The input-referred noise is added
// to the photocurrent from a seeded generator. In test mode the model sinks
// the mirror's step, holds the sampled dark level and gives the comparator's
// decision against the two edges that the transistors show. With dc_en high
// an integrator on out - in drives the gate of a degenerated PMOS source into
// the input, stepped on a coarser step of its own, and test_en holds it.
`timescale 1ns / 1ps

module tia_model #(
    // closed loop
    parameter real RF = 10.3e3,        // feedback resistor (Ohm)
    parameter real GAIN_B = 18.0,      // stage B, in to b, inverting
    parameter real POLE_B = 300e6,     // Hz
    parameter real GAIN_BUF = 0.93,    // buffer, b to out
    parameter real POLE_BUF = 2e9,     // Hz
    parameter real GAIN_A = 1.1,       // stage A, b to a, inverting
    parameter real POLE_A = 150e6,     // Hz
    parameter real CF = 37e-15,        // relief capacitor at the code in use (F)
    parameter real C0 = 1.0e-12,       // input node less the photodiode's junction (F)

    // photodiode
    parameter real RPD = 100.0,
    parameter real CPD = 8.0e-12,

    // input-referred noise density: NOISE_WHITE^2 + (NOISE_RISE f)^2, in A^2/Hz
    parameter real NOISE_WHITE = 0.0,
    parameter real NOISE_RISE = 0.0,
    parameter integer SEED = 1,

    // time step (s), a whole number of picoseconds
    parameter real DT = 1e-12,

    // self-test
    parameter real DARK = 0.62,        // dark output (V)
    parameter real MIRROR = 3.0,       // injected step over iref
    parameter real EDGE_LO = 0.2106,   // decision edges, as a step at out (V)
    parameter real EDGE_HI = 0.3905,
    parameter real DECIDE = 5e-9,      // comparator's delay after strobe (s)

    // ambient-light loop
    parameter real VDD = 1.8,
    parameter real GM_INT = 10e-6,     // integrator, on out - in (A/V)
    parameter real POLE_INT = 330e3,   // integrator's output lag (Hz)
    parameter real C_HOLD = 120e-12,   // hold node with the source's gate (F)
    parameter real I_TAIL = 1.8e-6,    // integrator's largest output current (A)
    parameter real VT_SOURCE = 0.38,   // source: |Vt| (V)
    parameter real BETA_SOURCE = 2.5e-3,  // source: mu Cox W/L (A/V^2)
    parameter real RS_SOURCE = 2.8e3,  // source: degeneration (Ohm)
    parameter real LOOP_DT = 1e-9      // the loop's own time step (s)
) (
    input  real  iph,       // photocurrent (A), leaving the input
    input  real  iref,      // reference current (A)
    input  logic inject,
    input  logic sample,
    input  logic sel_lo,
    input  logic sel_hi,
    input  logic strobe,
    input  logic dc_en,
    input  logic test_en,
    output real  out,
    output logic comp
);

  localparam real PI = 3.14159265358979;

  // loop gain and relief gain at midband
  localparam real L0 = GAIN_B * GAIN_BUF;
  localparam real GA = GAIN_B * GAIN_A;
  localparam real Z0 = RF * L0 / (1.0 + L0);

  // The closed loop's two poles, with the photodiode's 100 Ohm and the forward
  // path's poles left out, as in the technique's closed-loop transfer function:
  //   Z(s) = Z0 (1 + s/wA) / (1 + s/(Q wn) + s^2/wn^2)
  // The stepped equations below keep everything that these leave out.
  localparam real WA = 2.0 * PI * POLE_A;
  localparam real CP = C0 + CPD;
  localparam real CIN = CP + CF * (1.0 - GA);
  localparam real WN = $sqrt((1.0 + L0) * WA / (RF * (CP + CF)));
  localparam real Q = 1.0 / (WN * (1.0 / WA + RF * CIN / (1.0 + L0)));

  localparam real TAU_B = 1.0 / (2.0 * PI * POLE_B);
  localparam real TAU_BUF = 1.0 / (2.0 * PI * POLE_BUF);
  localparam real TAU_A = 1.0 / (2.0 * PI * POLE_A);
  localparam real STEP_NS = DT * 1e9;

  // Sampled white noise of variance S/(2 DT) has the one-sided density S up
  // to 1/(2 DT). The rising part is the difference of such a sequence over DT.
  localparam real SIGMA_WHITE = NOISE_WHITE / $sqrt(2.0 * DT);
  localparam real SIGMA_RISE = NOISE_RISE / (2.0 * PI) / $sqrt(2.0 * DT);

  // xorshift32 and Box-Muller, so that a seed gives the same noise in any simulator
  logic [31:0] state = (SEED == 0) ? 32'h1 : SEED;

  function automatic real uniform();
    state = state ^ (state << 13);
    state = state ^ (state >> 17);
    state = state ^ (state << 5);
    return (real'(state) + 1.0) / 4294967297.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
  endfunction

  // states, as deviations from the dark operating point
  real v_pd = 0.0;      // photodiode junction
  real v_in = 0.0;      // input node
  real v_b = 0.0;       // stage B's output
  real v_out = 0.0;     // buffer's output
  real v_a = 0.0;       // stage A's output
  real rise_last = 0.0;

  // ambient-light loop
  real gate = VDD;        // source's gate, from vss
  real i_source = 0.0;    // source's current into the input
  real sense_sum = 0.0;   // out - in summed over the fast steps
  integer sense_count = 0;

  real i_noise, i_inject, rise_now;
  real d_pd, d_in, d_b, d_out, d_a;

  initial out = DARK;

  always #(STEP_NS) begin
    i_noise = 0.0;
    if (NOISE_WHITE > 0.0) i_noise = SIGMA_WHITE * gaussian();
    if (NOISE_RISE > 0.0) begin
      rise_now = SIGMA_RISE * gaussian();
      i_noise = i_noise + (rise_now - rise_last) / DT;
      rise_last = rise_now;
    end
    i_inject = inject ? MIRROR * iref : 0.0;

    // stage A and the relief current that it drives through Cf
    d_a = (-GAIN_A * v_b - v_a) / TAU_A;

    // photodiode: the photocurrent and the noise leave the junction
    d_pd = (-(iph + i_noise) + (v_in - v_pd) / RPD) / CPD;

    // input node: photodiode, Rf, the mirror, the ambient source, and Cf to node a
    d_in = ((v_pd - v_in) / RPD + (v_out - v_in) / RF - i_inject + i_source + CF * d_a)
        / (C0 + CF);

    // forward path
    d_b = (-GAIN_B * v_in - v_b) / TAU_B;
    d_out = (GAIN_BUF * v_b - v_out) / TAU_BUF;

    v_a = v_a + DT * d_a;
    v_pd = v_pd + DT * d_pd;
    v_in = v_in + DT * d_in;
    v_b = v_b + DT * d_b;
    v_out = v_out + DT * d_out;
    out = DARK + v_out;

    sense_sum = sense_sum + (v_out - v_in);
    sense_count = sense_count + 1;
  end

  // Ambient-light loop. The integrator's output current follows
  // -GM_INT (out - in), within +-I_TAIL, with the lag of one pole at POLE_INT,
  // and charges the hold node, which is the source's gate:
  //   d(gate)/dt = i_integrator / C_HOLD
  // The source's current follows its gate. The loop's corner is far below a
  // megahertz, so it steps every LOOP_DT on the mean of out - in over the fast
  // steps since its last step.

  // degenerated square law, I = BETA/2 (VDD - gate - VT - I RS)^2, solved for I
  function automatic real source_current(input real gate_level);
    real drive, overdrive;
    drive = VDD - gate_level - VT_SOURCE;
    if (drive <= 0.0) return 0.0;

    // this form of the root holds for RS = 0 too
    overdrive = 2.0 * drive / (1.0 + $sqrt(1.0 + 2.0 * BETA_SOURCE * RS_SOURCE * drive));
    return 0.5 * BETA_SOURCE * overdrive * overdrive;
  endfunction

  // dI/dVsg at a current, gm / (1 + gm RS)
  function automatic real source_slope(input real current);
    real gm;
    gm = $sqrt(2.0 * BETA_SOURCE * current);
    return gm / (1.0 + gm * RS_SOURCE);
  endfunction

  // The loop gain is T = wc / (s (1 + s tau)), with wc = GM_INT Gs RF / C_HOLD
  // and tau = 1 / (2 pi POLE_INT), and the transimpedance gains the high-pass
  // 1 / (1 + T). Its -3 dB corner (Hz) at a current solves
  //   tau^2 w^4 + (1 + 2 wc tau) w^2 - wc^2 = 0
  function automatic real highpass_corner(input real current);
    real wc, tau, b, w2;
    wc = GM_INT * source_slope(current) * RF / C_HOLD;
    tau = 1.0 / (2.0 * PI * POLE_INT);
    b = 1.0 + 2.0 * wc * tau;
    w2 = 2.0 * wc * wc / (b + $sqrt(b * b + 4.0 * tau * tau * wc * wc));
    return $sqrt(w2) / (2.0 * PI);
  endfunction

  // The rate at which a small step decays (Hz): the slower root of
  // tau s^2 + s + wc, or the real part of the two when they are complex.
  function automatic real highpass_decay(input real current);
    real wc, tau;
    wc = GM_INT * source_slope(current) * RF / C_HOLD;
    tau = 1.0 / (2.0 * PI * POLE_INT);
    if (4.0 * wc * tau >= 1.0) return 1.0 / (2.0 * tau) / (2.0 * PI);
    return 2.0 * wc / (1.0 + $sqrt(1.0 - 4.0 * wc * tau)) / (2.0 * PI);
  endfunction

  localparam real LOOP_STEP_NS = LOOP_DT * 1e9;
  localparam real TAU_INT = 1.0 / (2.0 * PI * POLE_INT);

  real i_integrator = 0.0;
  real i_steered;

  // dc_en low parks the gate at vdd. test_en high holds the integrator, and
  // so does an unknown test_en at power-up.
  always #(LOOP_STEP_NS) begin
    if (dc_en !== 1'b1) begin
      i_integrator = 0.0;
      gate = VDD;
    end else if (test_en === 1'b0 && sense_count > 0) begin
      i_steered = -GM_INT * (sense_sum / sense_count);
      if (i_steered > I_TAIL) i_steered = I_TAIL;
      if (i_steered < -I_TAIL) i_steered = -I_TAIL;
      i_integrator = i_integrator + LOOP_DT * (i_steered - i_integrator) / TAU_INT;
      gate = gate + LOOP_DT * i_integrator / C_HOLD;
      if (gate > VDD) gate = VDD;
      if (gate < 0.0) gate = 0.0;
    end else begin
      i_integrator = 0.0;
    end
    sense_sum = 0.0;
    sense_count = 0;
    i_source = source_current(gate);
  end

  // sampler: the dark level follows out while sample is high
  real baseline = DARK;

  always @(out or sample)
    if (sample) baseline = out;

  // Comparator, a latch that keeps its last decision. It powers up unknown.
  real step_at_strobe, threshold;

  initial comp = 1'bx;

  always @(posedge strobe) begin
    step_at_strobe = out - baseline;
    threshold = sel_lo ? EDGE_LO : (sel_hi ? EDGE_HI : 0.0);
    comp <= #(DECIDE * 1e9) (step_at_strobe > threshold);
  end

endmodule
