// Self-checking bench of the self-test sequencer, with its reset test
`timescale 1ns / 1ps

module tia_seq_tb;

  localparam real TCLK = 50.0;  // 20 MHz

  logic clk = 1'b0;
  logic test_en;
  logic comp;
  logic sample, inject, sel_lo, sel_hi, strobe, pass;

  tia_seq dut (.*);

  always #(TCLK / 2) clk = ~clk;

  integer failures = 0;
  integer unknown_outputs = 0;
  integer checks = 0;
  bit     armed = 1'b0;  // set once the first reset has been asserted

  // Reference model: step number after each clk edge since test_en rose.
  // Edges 1-2 release the reset synchroniser, edge 3 starts step 1.
  integer edges = 0;
  always @(posedge clk or negedge test_en)
    if (!test_en) edges = 0;
    else          edges = edges + 1;

  function automatic integer exp_step(input integer e);
    if (e < 3)        return 0;
    else if (e >= 21) return 19;
    else              return e - 2;
  endfunction

  // Expected {sample, inject, sel_lo, sel_hi, strobe} of a step.
  function automatic logic [4:0] exp_out(input integer s);
    if (s >= 1 && s <= 4)   return 5'b10000;  // sample the dark output
    if (s == 5)             return 5'b00000;  // hold
    if (s >= 6 && s <= 13)  return 5'b01000;  // inject and settle
    if (s == 14)            return 5'b01100;  // low threshold
    if (s == 15)            return 5'b01101;  //   strobe
    if (s == 16)            return 5'b01010;  // high threshold
    if (s == 17)            return 5'b01011;  //   strobe
    if (s == 18)            return 5'b01010;  // end, strobe already low
    return 5'b00000;                          // idle or done
  endfunction

  // Comparator latch model.
  logic lo_val, hi_val;  // decisions presented at the low and high strobes
  always @(posedge strobe) begin
    #5;
    if (sel_lo)      comp = lo_val;
    else if (sel_hi) comp = hi_val;
  end

  task automatic fail(input string msg);
    failures = failures + 1;
    $display("FAIL t=%0t: %s", $time, msg);
  endtask

  // Per-cycle check, mid-cycle (at the falling clk edge).
  always @(negedge clk) if (armed) begin
    logic [4:0] want;
    logic       want_pass;
    integer     s;
    s         = test_en ? exp_step(edges) : 0;
    want      = exp_out(s);
    want_pass = (s >= 18) && lo_val && !hi_val;
    checks    = checks + 1;
    // (reduction XOR is x if any bit is x or z; Icarus 13 gets $isunknown
    // of a concatenation wrong)
    if ((^{sample, inject, sel_lo, sel_hi, strobe, pass}) === 1'bx) begin
      unknown_outputs = unknown_outputs + 1;
      $display("UNKNOWN t=%0t: outputs %b", $time,
               {sample, inject, sel_lo, sel_hi, strobe, pass});
    end else if ({sample, inject, sel_lo, sel_hi, strobe} !== want ||
                 pass !== want_pass)
      fail($sformatf("step %0d: outputs %b%b want %b%b", s,
                     {sample, inject, sel_lo, sel_hi, strobe}, pass,
                     want, want_pass));
  end

  // Outputs may change only on a clk rising edge or a test_en falling edge.
  realtime t_clk = -1.0, t_ten = -1.0;
  always @(posedge clk) t_clk = $realtime;
  always @(negedge test_en) t_ten = $realtime;
  always @(sample or inject or sel_lo or sel_hi or strobe or pass)
    if (armed && $realtime != t_clk && $realtime != t_ten)
      fail("output changed away from clk rise / test_en fall");

  // Step times of the current run, relative to test_en rising.
  realtime t_en, t_sample, t_inject, t_strobe_lo, t_strobe_hi, t_pass;
  always @(posedge sample) t_sample = $realtime - t_en;
  always @(posedge inject) t_inject = $realtime - t_en;
  always @(posedge strobe)
    if (sel_lo) t_strobe_lo = $realtime - t_en;
    else        t_strobe_hi = $realtime - t_en;
  always @(posedge pass) t_pass = $realtime - t_en;

  // Start a run with test_en rising mid-cycle; comp starts as the wrong
  // answer so that a decision captured too early is caught.
  task automatic start(input logic lo, input logic hi);
    @(negedge clk);
    #7;
    lo_val  = lo;
    hi_val  = hi;
    comp    = ~lo;
    t_en    = $realtime;
    t_sample = -1; t_inject = -1; t_strobe_lo = -1; t_strobe_hi = -1;
    t_pass  = -1;
    test_en = 1'b1;
  endtask

  task automatic stop();
    @(negedge clk);
    #3;
    test_en = 1'b0;
    #1;
    if ({sample, inject, sel_lo, sel_hi, strobe, pass} !== 6'b0)
      fail("outputs not cleared 1 ns after test_en fell");
    repeat (3) @(posedge clk);
  endtask

  task automatic check_time(input string what, input realtime got,
                            input integer cycles);
    // sample rises on the 3rd clk edge after test_en (which rises 7 ns
    // after a falling edge, i.e. 18 ns before the next rising edge).
    realtime want;
    want = 18.0 + (2 + cycles) * TCLK;
    if (got != want)
      fail($sformatf("%s rose at %0.1f ns, want %0.1f ns", what, got, want));
  endtask

  task automatic full_run(input logic lo, input logic hi, input string name);
    start(lo, hi);
    repeat (30) @(posedge clk);  // 18-cycle sequence plus 9 cycles of done
    #1;
    $display("%-8s lo=%b hi=%b pass=%b  (after test_en: sample %0.0f, inject %0.0f, strobe_lo %0.0f, strobe_hi %0.0f, pass %0.0f ns)",
             name, lo, hi, pass, t_sample, t_inject, t_strobe_lo, t_strobe_hi,
             t_pass);
    check_time("sample", t_sample, 0);
    check_time("inject", t_inject, 5);
    check_time("strobe_lo", t_strobe_lo, 14);
    check_time("strobe_hi", t_strobe_hi, 16);
    if (lo && !hi) check_time("pass", t_pass, 17);
    if (pass !== (lo & ~hi)) fail($sformatf("%s: pass=%b", name, pass));
    stop();
  endtask

  // Abort points in clk edges after test_en rose: sample, inject, low
  // strobe cycle, high strobe cycle, end, done.
  int abort_at[6] = '{4, 10, 17, 19, 20, 25};

  initial begin
    $timeformat(-9, 1, " ns", 0);
    // Power up with test_en high and the flops unknown, then reset.
    test_en = 1'b1;
    comp    = 1'b0;
    lo_val  = 1'b1;
    hi_val  = 1'b0;
    #10 test_en = 1'b0;
    #1 armed = 1'b1;
    repeat (3) @(posedge clk);

    full_run(1'b1, 1'b0, "pass");
    full_run(1'b0, 1'b0, "fail_lo");   // comp low at the low strobe
    full_run(1'b1, 1'b1, "fail_hi");   // comp high at the high strobe
    full_run(1'b0, 1'b1, "fail_both");

    // Abort at several points (during sample, inject, each strobe cycle,
    // end, done), then restart and check a full passing run.
    for (int k = 0; k < 6; k++) begin
      start(1'b1, 1'b0);
      repeat (abort_at[k]) @(posedge clk);
      stop();
      $display("aborted after %0d clk edges, restarting", abort_at[k]);
      full_run(1'b1, 1'b0, "restart");
    end

    // A test_en pulse shorter than a clock cycle must not start anything.
    @(negedge clk) test_en = 1'b1;
    #10 test_en = 1'b0;
    repeat (5) @(posedge clk);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0 || unknown_outputs != 0) $fatal(1, "tia_seq_tb failed");
    $finish;
  end

endmodule
