// Model testbenches, run by benches/model.tcl with the model_params.svh that it writes
`timescale 1ns / 1ps

// Sine sweep: one tone at a time on the noiseless model, settled, then
// demodulated over whole periods.
module model_sweep_tb;
  `include "model_params.svh"

  localparam real PI = 3.14159265358979;
  localparam real AMPLITUDE = 1e-6;
  localparam real F_START = 1e6;
  localparam real F_KNEE = 10e6;
  localparam real F_STOP = 300e6;
  localparam integer BELOW_KNEE = 10;
  localparam integer ABOVE_KNEE = 40;
  localparam real SETTLE = 50e-9;
  localparam real WINDOW = 50e-9;
  localparam real STEP_NS = DT * 1e9;

  real iph = 0.0;
  real out;
  logic comp;

  tia_model #(
      .RF(RF), .GAIN_B(GAIN_B), .POLE_B(POLE_B), .GAIN_BUF(GAIN_BUF), .POLE_BUF(POLE_BUF),
      .GAIN_A(GAIN_A), .POLE_A(POLE_A), .CF(CF), .C0(C0), .RPD(RPD), .CPD(CPD), .DARK(DARK),
      .NOISE_WHITE(0.0), .NOISE_RISE(0.0), .SEED(SEED), .DT(DT)
  ) dut (
      .iph(iph), .iref(0.0), .inject(1'b0), .sample(1'b0), .sel_lo(1'b0), .sel_hi(1'b0),
      .strobe(1'b0), .dc_en(1'b0), .test_en(1'b0), .out(out), .comp(comp)
  );

  integer low_tones, tones, k, n, settle_steps, window_steps;
  real f, w, t, periods, in_phase, quadrature, magnitude, phase;

  // log set of tones, denser above the knee where the -3 dB point lies
  function automatic real tone(input integer index);
    if (index < low_tones) return F_START * 10.0 ** (real'(index) / BELOW_KNEE);
    return F_KNEE * 10.0 ** (real'(index - low_tones) / ABOVE_KNEE);
  endfunction

  initial begin
    if (DT < 2e-12) $fatal(1, "DT must be 2 ps or more, so that the drive sits between steps");
    low_tones = $rtoi($floor(BELOW_KNEE * $log10(F_KNEE / F_START) + 0.5));
    tones = low_tones + $rtoi($floor(ABOVE_KNEE * $log10(F_STOP / F_KNEE) + 1e-6)) + 1;
    $display("sweep amplitude %g tones %0d dt_ps %0d", AMPLITUDE, tones, $rtoi(DT * 1e12 + 0.5));
    $display("natural %.6e q %.6f", dut.WN / (2.0 * PI), dut.Q);

    // the drive changes half a step after the model's steps
    #(STEP_NS / 2.0);
    for (k = 0; k < tones; k++) begin
      f = tone(k);
      w = 2.0 * PI * f;
      periods = $ceil(WINDOW * f);
      settle_steps = $rtoi(SETTLE / DT + 0.5);
      window_steps = $rtoi(periods / f / DT + 0.5);
      in_phase = 0.0;
      quadrature = 0.0;
      for (n = 0; n < settle_steps + window_steps; n++) begin
        t = n * DT;
        iph = AMPLITUDE * $sin(w * t);
        #(STEP_NS);
        if (n >= settle_steps) begin
          in_phase = in_phase + (out - DARK) * $sin(w * t);
          quadrature = quadrature + (out - DARK) * $cos(w * t);
        end
      end
      magnitude = 2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / window_steps / AMPLITUDE;
      phase = $atan2(quadrature, in_phase) * 180.0 / PI;
      $display("tone %.9e %.9e %.4f", f, magnitude, phase);
    end
    $display("sweep done");
    $finish;
  end
endmodule

// PRBS7 eye at 100 Mb/s with the noise on, beside the same pattern without
// noise and a noiseless step of the same height, all written to
// model_eye_trace.txt.
module model_eye_tb;
  `include "model_params.svh"

  localparam real UI = 10e-9;
  localparam real PEAK = 2e-6;
  localparam integer BITS = 127;
  localparam integer LEAD = 8;
  localparam integer TAIL = 4;
  localparam real SAMPLE = 50e-12;
  localparam real STEP_NS = DT * 1e9;
  localparam integer STEPS_PER_UI = $rtoi(UI / DT + 0.5);
  localparam integer STEPS_PER_SAMPLE = $rtoi(SAMPLE / DT + 0.5);

  real iph_eye = 0.0;
  real iph_step = 0.0;
  real out_eye, out_clean, out_step;
  logic comp_eye, comp_clean, comp_step;

  tia_model #(
      .RF(RF), .GAIN_B(GAIN_B), .POLE_B(POLE_B), .GAIN_BUF(GAIN_BUF), .POLE_BUF(POLE_BUF),
      .GAIN_A(GAIN_A), .POLE_A(POLE_A), .CF(CF), .C0(C0), .RPD(RPD), .CPD(CPD), .DARK(DARK),
      .NOISE_WHITE(NOISE_WHITE), .NOISE_RISE(NOISE_RISE), .SEED(SEED), .DT(DT)
  ) eye (
      .iph(iph_eye), .iref(0.0), .inject(1'b0), .sample(1'b0), .sel_lo(1'b0), .sel_hi(1'b0),
      .strobe(1'b0), .dc_en(1'b0), .test_en(1'b0), .out(out_eye), .comp(comp_eye)
  );

  tia_model #(
      .RF(RF), .GAIN_B(GAIN_B), .POLE_B(POLE_B), .GAIN_BUF(GAIN_BUF), .POLE_BUF(POLE_BUF),
      .GAIN_A(GAIN_A), .POLE_A(POLE_A), .CF(CF), .C0(C0), .RPD(RPD), .CPD(CPD), .DARK(DARK),
      .NOISE_WHITE(0.0), .NOISE_RISE(0.0), .SEED(SEED), .DT(DT)
  ) clean (
      .iph(iph_eye), .iref(0.0), .inject(1'b0), .sample(1'b0), .sel_lo(1'b0), .sel_hi(1'b0),
      .strobe(1'b0), .dc_en(1'b0), .test_en(1'b0), .out(out_clean), .comp(comp_clean)
  );

  tia_model #(
      .RF(RF), .GAIN_B(GAIN_B), .POLE_B(POLE_B), .GAIN_BUF(GAIN_BUF), .POLE_BUF(POLE_BUF),
      .GAIN_A(GAIN_A), .POLE_A(POLE_A), .CF(CF), .C0(C0), .RPD(RPD), .CPD(CPD), .DARK(DARK),
      .NOISE_WHITE(0.0), .NOISE_RISE(0.0), .SEED(SEED), .DT(DT)
  ) step (
      .iph(iph_step), .iref(0.0), .inject(1'b0), .sample(1'b0), .sel_lo(1'b0), .sel_hi(1'b0),
      .strobe(1'b0), .dc_en(1'b0), .test_en(1'b0), .out(out_step), .comp(comp_step)
  );

  logic pattern[BITS];
  logic [6:0] lfsr;
  integer trace, i, n, bit_index;
  string text;

  initial begin
    if (DT < 2e-12) $fatal(1, "DT must be 2 ps or more, so that the drive sits between steps");
    if ($abs(STEPS_PER_UI * DT - UI) > 1e-6 * UI || $abs(STEPS_PER_SAMPLE * DT - SAMPLE) > 1e-6 * SAMPLE)
      $fatal(1, "DT must divide the unit interval and the trace's sample interval");

    // PRBS7, x^7 + x^6 + 1, from all ones
    lfsr = 7'h7f;
    text = "";
    for (i = 0; i < BITS; i++) begin
      pattern[i] = lfsr[6];
      text = {text, lfsr[6] ? "1" : "0"};
      lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
    end
    $display("eye ui %g peak %g bits %0d lead %0d tail %0d sample %g seed %0d dt_ps %0d",
             UI, PEAK, BITS, LEAD, TAIL, SAMPLE, SEED, $rtoi(DT * 1e12 + 0.5));
    $display("pattern %s", text);

    trace = $fopen("model_eye_trace.txt", "w");
    if (trace == 0) $fatal(1, "cannot write model_eye_trace.txt");

    // The pattern runs cyclically, so the lead-in bits are its last ones.
    // Time 0 is the start of its first bit and of the step.
    #(STEP_NS / 2.0);
    for (n = 0; n < (LEAD + BITS + TAIL) * STEPS_PER_UI; n++) begin
      bit_index = n / STEPS_PER_UI - LEAD;
      iph_eye = pattern[(bit_index + BITS) % BITS] ? PEAK : 0.0;
      iph_step = (bit_index >= 0) ? PEAK : 0.0;
      #(STEP_NS);
      if (n % STEPS_PER_SAMPLE == STEPS_PER_SAMPLE - 1)
        $fdisplay(trace, "%.4f %.9e %.9e %.9e", ((n + 1) * DT - LEAD * UI) * 1e9, out_eye,
                  out_clean, out_step);
    end
    $fclose(trace);
    $display("eye done");
    $finish;
  end
endmodule

// Ambient-light loop at 200 uA: the noiseless model settles with dc_en high,
// then takes a small step of photocurrent, whose excursion at out decays at
// the slower root of the loop. The log also gives the corner of the model's
// equations.
module model_highpass_tb;
  `include "model_params.svh"

  localparam real PI = 3.14159265358979;
  localparam real AMBIENT = 200e-6;
  localparam real STEP = 2e-6;
  localparam real SETTLED = 1e-2;    // of AMBIENT
  localparam real POLL = 100e-9;
  localparam real SAMPLE = 10e-9;
  localparam real LIMIT = 300e-6;    // simulated time
  localparam real STEP_NS = DT * 1e9;

  real iph = AMBIENT;
  real out;
  logic comp;

  // The integrator's slew limit is lifted, so that the loop reaches 200 uA in
  // a few microseconds instead of the tens that I_TAIL gives. The step keeps
  // the integrator's current inside I_TAIL, which model.tcl checks, so its
  // decay is that of the model as measured.
  tia_model #(
      .RF(RF), .GAIN_B(GAIN_B), .POLE_B(POLE_B), .GAIN_BUF(GAIN_BUF), .POLE_BUF(POLE_BUF),
      .GAIN_A(GAIN_A), .POLE_A(POLE_A), .CF(CF), .C0(C0), .RPD(RPD), .CPD(CPD), .DARK(DARK),
      .NOISE_WHITE(0.0), .NOISE_RISE(0.0), .SEED(SEED), .DT(DT),
      .VDD(VDD), .GM_INT(GM_INT), .POLE_INT(POLE_INT), .C_HOLD(C_HOLD), .I_TAIL(1.0),
      .VT_SOURCE(VT_SOURCE), .BETA_SOURCE(BETA_SOURCE), .RS_SOURCE(RS_SOURCE)
  ) dut (
      .iph(iph), .iref(0.0), .inject(1'b0), .sample(1'b0), .sel_lo(1'b0), .sel_hi(1'b0),
      .strobe(1'b0), .dc_en(1'b1), .test_en(1'b0), .out(out), .comp(comp)
  );

  real start, peak;
  integer calm;

  initial begin
    $display("highpass ambient %g step %g corner %.6e decay %.6e slope %.6e", AMBIENT, STEP,
             dut.highpass_corner(AMBIENT), dut.highpass_decay(AMBIENT + STEP / 2.0),
             dut.source_slope(AMBIENT));

    // Settled once the source stays within 1% of the ambient for three polls.
    // The rest of its settling decays with the same time constant as the step.
    #(STEP_NS / 2.0);
    calm = 0;
    while (calm < 3) begin
      #(POLL * 1e9);
      if ($realtime * 1e-9 > LIMIT) $fatal(1, "the loop has not settled at 200 uA by %g s", LIMIT);
      if ($abs(dut.i_source - AMBIENT) < SETTLED * AMBIENT) calm = calm + 1;
      else calm = 0;
    end
    $display("settled %.3f us source %.6e gate %.6f out %.6f", $realtime * 1e-3, dut.i_source,
             dut.gate, out);

    // the step, and its excursion until it has fallen to a tenth
    iph = AMBIENT + STEP;
    start = $realtime;
    peak = 0.0;
    forever begin
      #(SAMPLE * 1e9);
      $display("point %.3f %.9e", $realtime - start, out - DARK);
      if ($abs(out - DARK) > peak) peak = $abs(out - DARK);
      if (peak > 0.0 && $abs(out - DARK) < 0.1 * peak) break;
      if ($realtime * 1e-9 > LIMIT) $fatal(1, "the step has not decayed by %g s", LIMIT);
    end
    $display("highpass done");
    $finish;
  end
endmodule
