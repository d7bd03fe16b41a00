`timescale 1ns / 1ps

module tune_reset;

  localparam real ClockPeriod = 25.0;
  localparam real Target = 37.3;
  localparam real Timeout = 12000.0;
  localparam real IdleWatch = 1000.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        decision = 1'bx;
  logic [5:0]  code;
  logic [2:0]  ph;
  logic        pol;
  logic        inj_en;
  logic        latch_en;
  logic        done;
  logic        track;
  logic [13:0] outputs;
  logic [13:0] unknown;
  logic        strobe_before;
  logic [5:0]  code_before;
  logic        pol_before;
  bit          watching;
  int          samples;

  tune dut (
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

  assign outputs = {track, done, latch_en, inj_en, pol, ph, code};

  always #(ClockPeriod / 2) clk = ~clk;

  task automatic sample;
    int index;
    for (index = 0; index < 14; index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown[index] = 1'b1;
    samples++;
  endtask

  // latch model
  // The latch powers up unknown and keeps that until its first strobe. A
  // strobe sees the code and polarity from before its edge.
  always @(negedge clk) begin
    logic strobe;
    strobe = ph[1] && latch_en;
    if (strobe === 1'b1 && strobe_before !== 1'b1)
      decision <= ((code_before > Target) ^ pol_before) === 1'b1;
    strobe_before = strobe;
    code_before   = code;
    pol_before    = pol;
    if (watching) sample();
  end

  always @(posedge clk) if (watching) #(1.0) sample();

  initial begin
    real waited;
    unknown  = '0;
    samples  = 0;
    watching = 1'b0;

    // unknown start
    #(163.7);
    rst_n = 1'b0;
    #(0.5);
    watching = 1'b1;
    sample();
    #(301.1);
    rst_n = 1'b1;

    waited = 0.0;
    while (done !== 1'b1 && waited < Timeout) begin
      #(ClockPeriod);
      waited += ClockPeriod;
    end
    if (done !== 1'b1) begin
      $display("ERROR: the search did not finish, code %b done %b", code, done);
      $fatal(1);
    end
    #(IdleWatch);
    watching = 1'b0;
    $display("final code %0d after %0d samples", code, samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
