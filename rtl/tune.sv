module tune (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,
    output logic [5:0] code,
    output logic [2:0] ph,
    output logic       pol,
    output logic       inj_en,
    output logic       latch_en,
    output logic       done,
    output logic       track
);

  localparam logic [5:0] NominalCode = 6'd22;
  localparam logic [5:0] FirstTrial = 6'b100000;

  logic [1:0] reset_chain;
  logic       reset_n;
  logic [3:0] johnson;
  logic [2:0] beat;
  logic [2:0] beat_next;
  logic [5:0] trial;
  logic [1:0] leads;
  logic [2:0] total;
  logic       rise;
  logic       settle;
  logic       vote;
  logic       resolve;
  logic       lead;
  logic       clear;
  logic       balance;
  logic       finish;

  // reset release
  // Assertion stays asynchronous. Release is retimed to clk so that every
  // flip-flop leaves reset on the same edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_chain <= '0;
    else reset_chain <= {reset_chain[0], 1'b1};
  end

  assign reset_n = reset_chain[1];

  // latch reference
  // The reference follows bp while the logic is in reset, with the tone off
  // and the code at its nominal value, and holds from one clock before the
  // injector starts. It stays held after done, so that it never loads bp.
  assign track = ~reset_n;

  // clock divider
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) johnson <= '0;
    else if (finish || done) johnson <= '0;
    else johnson <= {johnson[2:0], ~johnson[3]};
  end

  assign ph = johnson[2:0];
  assign rise = johnson == 4'b0001;
  assign settle = johnson == 4'b0011;

  // tone periods within a bit
  // beat leaves reset at 3, so the first trial code follows the third phase b
  // edge after release and the injector gets two tone periods to start.
  always_comb begin
    beat_next = beat;
    if (rise) beat_next = (beat == 3'd5) ? 3'd0 : beat + 3'd1;
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) beat <= 3'd3;
    else beat <= beat_next;
  end

  // tone polarity
  // pol is decoded from beat_next and never from beat. It must switch on the
  // edge that raises phase b, so that the strobe on that edge sees the old tone.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) pol <= 1'b0;
    else pol <= (trial != '0) && (beat_next >= 3'd3);
  end

  // decision slots
  // The latch holds its result until the next strobe. It is read one clock
  // after the strobe, since the fourth decision and the next trial code share
  // that edge, and a later code would leave the next bit too little settling.
  assign vote = settle && (trial != '0) && (beat == 3'd2 || beat == 3'd3 || beat == 3'd5);
  assign resolve = settle && (beat == 3'd0);
  assign lead = decision ^ (beat == 3'd5 || beat == 3'd0);
  assign total = {1'b0, leads} + {2'b00, lead};
  assign clear = total >= 3'd3;
  assign balance = total == 3'd2;
  assign finish = resolve && (trial != '0) && (balance || trial[0]);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) leads <= '0;
    else if (resolve) leads <= '0;
    else if (vote) leads <= leads + {1'b0, lead};
  end

  // successive approximation
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      code  <= NominalCode;
      trial <= '0;
    end else if (resolve) begin
      if (trial == '0) begin
        code  <= FirstTrial;
        trial <= FirstTrial;
      end else if (finish) begin
        code <= clear ? code & ~trial : code;
      end else begin
        code  <= (clear ? code & ~trial : code) | (trial >> 1);
        trial <= trial >> 1;
      end
    end
  end

  // enables and done
  // latch_en is set in reset, since it also biases the preamplifier's second
  // stage, which stores its offset while track is high. Phase b is held low
  // in reset, so the latch is not strobed before the search.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      inj_en   <= 1'b0;
      latch_en <= 1'b1;
      done     <= 1'b0;
    end else if (finish) begin
      inj_en   <= 1'b0;
      latch_en <= 1'b0;
      done     <= 1'b1;
    end else if (!done) begin
      inj_en <= 1'b1;
    end
  end

endmodule
