// Checker of the sequencer's outputs against the self-test table
`timescale 1ns / 1ps

module logic_check (
    input logic clk,
    input logic test_en,
    input logic want_pass,  // the front end's step lies between the thresholds
    input logic sample,
    input logic inject,
    input logic sel_lo,
    input logic sel_hi,
    input logic strobe,
    input logic pass
);

  integer checks = 0;
  integer failures = 0;
  integer unknown_outputs = 0;

  // Outputs are unknown from power-up until test_en first falls.
  bit armed = 1'b0;
  initial begin
    @(negedge test_en);
    armed = 1'b1;
  end

  // Clock edges taken by the synchroniser since test_en rose. An edge at the
  // very time of the rise may or may not be taken, so both counts are kept
  // until the outputs tell them apart.
  integer  edges = 0;
  bit      edge_in_doubt = 1'b0;
  realtime rise_time = -1.0;
  realtime fall_time = -1.0;
  realtime edge_time = -1.0;

  always @(posedge test_en) begin
    rise_time = $realtime;
    edges = 0;
    edge_in_doubt = 1'b0;
  end

  always @(negedge test_en) begin
    fall_time = $realtime;
    edges = 0;
    edge_in_doubt = 1'b0;
  end

  // {sample, inject, sel_lo, sel_hi, strobe, pass} after a count of edges:
  // two release the reset, then 4 sample, 1 hold, 8 inject, 2 low threshold,
  // 2 high threshold, 1 end and done. pass is set by the edge that ends the
  // high strobe, so it is already high in the end cycle.
  function automatic logic [5:0] expected(input integer count);
    integer step;
    logic [4:0] controls;
    step = (count < 3) ? 0 : ((count > 21) ? 19 : count - 2);
    if (step >= 1 && step <= 4) controls = 5'b10000;
    else if (step >= 6 && step <= 13) controls = 5'b01000;
    else if (step == 14) controls = 5'b01100;
    else if (step == 15) controls = 5'b01101;
    else if (step == 16 || step == 18) controls = 5'b01010;
    else if (step == 17) controls = 5'b01011;
    else controls = 5'b00000;
    return {controls, (step >= 18) && want_pass};
  endfunction

  function automatic integer step_of(input integer count);
    return (count < 3) ? 0 : ((count > 21) ? 19 : count - 2);
  endfunction

  task automatic check(input string where);
    logic [5:0] outputs, want, want_early;
    if (!armed) return;
    outputs = {sample, inject, sel_lo, sel_hi, strobe, pass};
    checks = checks + 1;

    // reduction XOR is x if any bit is x or z
    if ((^outputs) === 1'bx) begin
      unknown_outputs = unknown_outputs + 1;
      $display("unknown output at %t (%s): sample inject sel_lo sel_hi strobe pass %b",
               $realtime, where, outputs);
      return;
    end

    if (test_en !== 1'b1) begin
      want = 6'b0;
    end else begin
      want = expected(edges);
      if (edge_in_doubt) begin
        want_early = expected(edges + 1);
        if (want_early != want) begin
          edge_in_doubt = 1'b0;
          if (outputs === want_early) begin
            edges = edges + 1;
            want = want_early;
          end
        end
      end
    end

    if (outputs !== want) begin
      failures = failures + 1;
      $display("mismatch at %t (%s), step %0d: sample inject sel_lo sel_hi strobe pass %b, want %b",
               $realtime, where, test_en === 1'b1 ? step_of(edges) : 0, outputs, want);
    end
  endtask

  // at each clock edge, once it has settled
  always @(posedge clk) begin
    edge_time = $realtime;
    #0.001;
    if (test_en === 1'b1) begin
      if (rise_time < edge_time) edges = edges + 1;
      else if (rise_time == edge_time) edge_in_doubt = 1'b1;
    end
    check("clock edge");
  end

  // between edges
  always @(negedge clk) begin
    #0.001;
    check("between edges");
  end

  // Every output comes from a flip-flop, so it may change only at a rising
  // clock edge or when test_en falls.
  always @(sample or inject or sel_lo or sel_hi or strobe or pass) begin
    if (armed) begin
      if ((^{sample, inject, sel_lo, sel_hi, strobe, pass}) === 1'bx) begin
        unknown_outputs = unknown_outputs + 1;
        $display("unknown output at %t (on a change): sample inject sel_lo sel_hi strobe pass %b",
                 $realtime, {sample, inject, sel_lo, sel_hi, strobe, pass});
      end
      if ($realtime != edge_time && $realtime != fall_time) begin
        failures = failures + 1;
        $display("mismatch at %t: an output changed away from a clock edge and a fall of test_en",
                 $realtime);
      end
    end
  end

endmodule
