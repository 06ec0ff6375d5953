// Self-test sequencer of the TIA front end. While test_en is high it runs one
// 18-cycle sequence: sample the dark output, hold, inject and settle, strobe
// the low and the high threshold, and end the injection a cycle after the last
// strobe. It reports pass when the step clears the low threshold but not the
// high one. Every output comes straight from a flip-flop, and test_en low
// resets it at once, with release through two flip-flops.

module tia_seq (
    input  logic clk,
    input  logic test_en,  // high runs the self-test, low holds reset
    input  logic comp,     // comparator decision (SR latch output)
    output logic sample,
    output logic inject,
    output logic sel_lo,
    output logic sel_hi,
    output logic strobe,
    output logic pass
);

  // Step numbers: 0 idle (in reset), 1-4 sample, 5 hold, 6-13 inject,
  // 14-15 low threshold (strobe in 15), 16-17 high threshold (strobe in 17),
  // 18 end, 19 done.
  localparam logic [4:0] STEP_HOLD   = 5'd5;
  localparam logic [4:0] STEP_INJECT = 5'd6;
  localparam logic [4:0] STEP_LOW0   = 5'd14;
  localparam logic [4:0] STEP_LOW1   = 5'd15;
  localparam logic [4:0] STEP_HIGH0  = 5'd16;
  localparam logic [4:0] STEP_HIGH1  = 5'd17;
  localparam logic [4:0] STEP_END    = 5'd18;
  localparam logic [4:0] STEP_DONE   = 5'd19;

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge test_en) begin
    if (!test_en) reset_sync <= 2'b00;
    else          reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // step counter, stops at done
  logic [4:0] step, step_next;

  always_comb begin
    step_next = step;
    if (step != STEP_DONE) step_next = step + 5'd1;
  end

  // outputs of the next step
  logic sample_next, inject_next, sel_lo_next, sel_hi_next, strobe_next;

  // The strobe falls a cycle before inject and sel_hi, so the comparator resets
  // while both far plates of the sampler are still driven and no kick lands on
  // a floating node.
  always_comb begin
    sample_next = (step_next != 5'd0) && (step_next < STEP_HOLD);
    inject_next = (step_next >= STEP_INJECT) && (step_next < STEP_DONE);
    sel_lo_next = (step_next == STEP_LOW0) || (step_next == STEP_LOW1);
    sel_hi_next = (step_next >= STEP_HIGH0) && (step_next <= STEP_END);
    strobe_next = (step_next == STEP_LOW1) || (step_next == STEP_HIGH1);
  end

  logic low_decision;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      step <= 5'd0;
      sample <= 1'b0;
      inject <= 1'b0;
      sel_lo <= 1'b0;
      sel_hi <= 1'b0;
      strobe <= 1'b0;
      low_decision <= 1'b0;
      pass <= 1'b0;
    end else begin
      step <= step_next;
      sample <= sample_next;
      inject <= inject_next;
      sel_lo <= sel_lo_next;
      sel_hi <= sel_hi_next;
      strobe <= strobe_next;
      // The latch holds comp from just after strobe rises, so it is taken
      // unsynchronised at the edge that ends each strobe cycle.
      if (step == STEP_LOW1) low_decision <= comp;
      if (step == STEP_HIGH1) pass <= low_decision & ~comp;
    end
  end

endmodule
