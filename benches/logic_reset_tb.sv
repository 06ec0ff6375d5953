// Reset test of the sequencer: no unknown output once test_en has fallen,
// whichever step it falls in
`timescale 1ns / 1ps

module logic_reset_tb #(
    parameter bit DC_EN = 1'b0,  // ambient-light loop on
    parameter real AMBIENT = 0.0  // DC photocurrent (A)
);

  localparam real PERIOD = 50.0;  // 20 MHz

  logic clk = 1'b0;
  logic test_en;
  logic dc_en = DC_EN;
  logic comp;
  logic sample, inject, sel_lo, sel_hi, strobe, pass;
  real  iph = AMBIENT;
  real  iref = 10e-6;
  real  out;

  always #(PERIOD / 2) clk = ~clk;

  tia_seq sequencer (.*);

  // the fast ambient loop of logic_tb
  tia_model #(
      .DT(10e-12),
      .GM_INT(20e-6),
      .POLE_INT(10e6),
      .C_HOLD(20e-12),
      .I_TAIL(10e-6),
      .VT_SOURCE(0.45),
      .BETA_SOURCE(10e-3),
      .RS_SOURCE(3.5e3)
  ) front_end (.*);

  logic_check check (
      .want_pass(1'b1),
      .*
  );

  integer failures = 0;
  real rise_at, fall_at;

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // Power-up with test_en high runs the synchroniser and the counter from
    // unknown states. The outputs may stay unknown until test_en falls.
    #1 test_en = 1'b1;
    repeat (4) @(posedge clk);
    #10;
    $display("power-up: outputs %b with test_en high, source %.3f uA",
             {sample, inject, sel_lo, sel_hi, strobe, pass}, front_end.i_source * 1e6);

    // The integrator is held from power-up, so the source stays off.
    if (front_end.i_source != 0.0) begin
      failures = failures + 1;
      $display("mismatch at %t: the ambient source is on at power-up with test_en high",
               $realtime);
    end
    test_en = 1'b0;
    repeat (2) @(posedge clk);
    $display("power-up: outputs %b after test_en fell",
             {sample, inject, sel_lo, sel_hi, strobe, pass});

    // Fall in each step from 0 (reset release) to 19 (done). Step s runs in
    // the cycle after the (s + 2)th edge that the synchroniser takes; the
    // next rise starts the following step's sequence.
    for (int step = 0; step <= 19; step++) begin
      rise_at = 3.0 + (step * 7) % 45;
      fall_at = 2.0 + (step * 11) % 46;
      @(posedge clk);
      #(rise_at) test_en = 1'b1;
      repeat (step + 2) @(posedge clk);
      #(fall_at);
      if (sequencer.step !== step) begin
        failures = failures + 1;
        $display("mismatch at %t: the sequencer is in step %0d, not %0d, as test_en falls",
                 $realtime, sequencer.step, step);
      end
      test_en = 1'b0;
      $display("step %0d: test_en fell at %t", step, $realtime);
      repeat (1 + step % 3) @(posedge clk);
    end

    // whole sequence after the last fall
    @(posedge clk);
    #(7.0) test_en = 1'b1;
    repeat (23) @(posedge clk);
    #(20.0);
    $display("full run: pass %b, want 1", pass);
    if (pass !== 1'b1) begin
      failures = failures + 1;
      $display("mismatch at %t: the full run ended with pass %b", $realtime, pass);
    end
    test_en = 1'b0;
    repeat (3) @(posedge clk);

    $display("checks = %0d", check.checks);
    $display("failures = %0d", check.failures + failures);
    $display("unknown_outputs = %0d", check.unknown_outputs);
    $finish;
  end

  // Limit in simulated time; a bench that hangs prints no summary.
  initial begin
    #100000;
    $display("the bench ran past 100 us of simulated time");
    $finish;
  end

endmodule
