// Self-checking bench of the sequencer with the behavioural model in the loop
`timescale 1ns / 1ps

module logic_tb #(
    parameter real RF = 10.3e3,  // feedback resistor of the front end
    parameter bit LOW = 1'b1,    // its test step clears the low threshold
    parameter bit HIGH = 1'b0,   // and the high one
    parameter bit DC_EN = 1'b0,  // ambient-light loop on
    parameter real AMBIENT = 0.0  // DC photocurrent (A)
);

  localparam real PERIOD = 50.0;  // 20 MHz
  localparam bit WANT_PASS = LOW && !HIGH;
  localparam real SETTLE = 5000.0;

  logic clk = 1'b0;
  logic test_en;
  logic dc_en = DC_EN;
  logic comp;
  logic sample, inject, sel_lo, sel_hi, strobe, pass;
  real  iph = 0.0;
  real  iref = 10e-6;
  real  out;

  always #(PERIOD / 2) clk = ~clk;

  tia_seq sequencer (.*);

  // The ambient loop's corner is about 360 kHz at 50 uA, several times the
  // fastest allowed, so that it settles in a few microseconds. If test_en did
  // not hold it, it would cancel more than half of the step by the low strobe.
  tia_model #(
      .RF(RF),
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
      .want_pass(WANT_PASS),
      .*
  );

  // failures that the bench finds itself
  integer failures = 0;

  // The front end must decide as the case says, or the case tests nothing.
  bit high_threshold;

  always @(posedge strobe) high_threshold = sel_hi;

  always @(negedge strobe) begin
    if (test_en === 1'b1 && comp !== (high_threshold ? HIGH : LOW)) begin
      failures = failures + 1;
      $display("mismatch at %t: the front end decided %b at the %s threshold, the case needs %b",
               $realtime, comp, high_threshold ? "high" : "low", high_threshold ? HIGH : LOW);
    end
  end

  // test_en rises rise_at ns after a clock edge, and falls fall_at ns after
  // the edge that ends the given count of cycles (in the same cycle for 0)
  task automatic run(input real rise_at, input integer cycles, input real fall_at);
    @(posedge clk);
    #(rise_at) test_en = 1'b1;
    if (cycles == 0) begin
      #(fall_at - rise_at);
    end else begin
      repeat (cycles) @(posedge clk);
      #(fall_at);
    end
    test_en = 1'b0;
  endtask

  // whole sequence and three cycles of done
  task automatic full_run(input string name);
    @(posedge clk);
    #(7.0) test_en = 1'b1;
    repeat (23) @(posedge clk);
    #(20.0);
    $display("%s: pass %b, want %b", name, pass, WANT_PASS);
    if (pass !== WANT_PASS) begin
      failures = failures + 1;
      $display("mismatch at %t: %s ended with pass %b", $realtime, name, pass);
    end
    test_en = 1'b0;
    repeat (2) @(posedge clk);
  endtask

  // Aborts in sample, hold, inject, each threshold cycle and after done, as
  // a count of cycles after test_en rose (two release the reset).
  localparam integer ABORTS = 8;
  integer abort_cycles[ABORTS] = '{4, 7, 11, 16, 17, 18, 19, 24};

  // Offsets of test_en from a rising clock edge (ns): at the edge, 2 ps after
  // it, every ns, and 2 ps before the next edge.
  real offsets[$];

  initial begin
    $timeformat(-9, 3, " ns", 0);
    #1 test_en = 1'b0;
    repeat (2) @(posedge clk);

    // ambient light, cancelled before the self-test when the loop is on
    if (AMBIENT > 0.0) begin
      iph = AMBIENT;
      #(SETTLE);
      $display("ambient %.1f uA, dc_en %b: out %.4f V, dark %.4f V, source %.3f uA", AMBIENT * 1e6,
               dc_en, out, front_end.DARK, front_end.i_source * 1e6);
      if (dc_en && $abs(out - front_end.DARK) > 1e-3) begin
        failures = failures + 1;
        $display("mismatch at %t: the ambient loop left out %.2f mV from its dark level",
                 $realtime, (out - front_end.DARK) * 1e3);
      end
    end

    full_run("full run");

    for (int k = 0; k < ABORTS; k++) begin
      run(13.0, abort_cycles[k], 31.0);
      repeat (2) @(posedge clk);
      full_run($sformatf("rerun after an abort at cycle %0d", abort_cycles[k]));
    end

    if ($test$plusargs("toggles")) begin
      offsets.push_back(0.0);
      offsets.push_back(0.002);
      for (int ns = 1; ns < 50; ns++) offsets.push_back(ns);
      offsets.push_back(PERIOD - 0.002);

      // Each offset is taken once for a rise and once for a fall, and the
      // falls land in every step.
      for (int k = 0; k < offsets.size(); k++) begin
        run(offsets[k], 3 + k % 20, offsets[(k + offsets.size() / 2) % offsets.size()]);
        repeat (1 + k % 3) @(posedge clk);
      end

      // pulses shorter than a cycle, one of them across an edge
      run(0.0, 0, 0.002);
      repeat (2) @(posedge clk);
      run(10.0, 0, 40.0);
      repeat (2) @(posedge clk);
      run(PERIOD - 0.002, 1, 0.002);
      repeat (2) @(posedge clk);

      full_run("full run after the toggles");
    end

    // The source lets go of the ambient current at once, and the step rides on it.
    if (dc_en) begin
      dc_en = 1'b0;
      repeat (4) @(posedge clk);
      $display("dc_en low: out %.4f V, source %.3f uA", out, front_end.i_source * 1e6);
      full_run("full run after dc_en fell");
    end

    $display("checks = %0d", check.checks);
    $display("failures = %0d", check.failures + failures);
    $display("unknown_outputs = %0d", check.unknown_outputs);
    $finish;
  end

  // Limit in simulated time, so that a bench that hangs still ends. It prints
  // no summary, which fails the run.
  initial begin
    #200000;
    $display("the bench ran past 200 us of simulated time");
    $finish;
  end

endmodule
