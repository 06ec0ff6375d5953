// One input and one output vector for d_cosim, whose port lists run from the
// most significant bit: din = {comp, test_en, clk}, dout = {pass, strobe,
// sel_hi, sel_lo, inject, sample}.

module tia_seq_cosim (
    input  logic [2:0] din,
    output logic [5:0] dout
);

  tia_seq u_seq (
      .clk    (din[0]),
      .test_en(din[1]),
      .comp   (din[2]),
      .sample (dout[0]),
      .inject (dout[1]),
      .sel_lo (dout[2]),
      .sel_hi (dout[3]),
      .strobe (dout[4]),
      .pass   (dout[5])
  );

endmodule
