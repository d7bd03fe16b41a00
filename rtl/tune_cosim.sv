// d_cosim sees one input and one output vector, most significant bit first
// in the instance's node lists.
module tune_cosim (
    input  logic [2:0]  in,
    output logic [13:0] out
);

  logic       clk;
  logic       rst_n;
  logic       decision;
  logic [5:0] code;
  logic [2:0] ph;
  logic       pol;
  logic       inj_en;
  logic       latch_en;
  logic       done;
  logic       track;

  assign {clk, rst_n, decision} = in;
  assign out = {track, done, latch_en, inj_en, pol, ph, code};

  tune calibration (
      .clk     (clk),
      .rst_n   (rst_n),
      .decision(decision),
      .code    (code),
      .ph      (ph),
      .pol     (pol),
      .inj_en  (inj_en),
      .latch_en(latch_en),
      .done    (done),
      .track   (track)
  );

endmodule
