`timescale 1ns / 1ps

module tune_bench;

  localparam real ClockPeriod = 25.0;
  localparam real TonePeriod = 8 * ClockPeriod;
  // two tone periods less one clock, the shortest wait the design review allows
  localparam real SettleTime = 2 * TonePeriod - ClockPeriod;
  localparam real DoneLimit = 10000.0;
  localparam real Timeout = 12000.0;
  localparam real IdleWatch = 1000.0;

  localparam int CheckReset = 0;
  localparam int CheckFinalCode = 1;
  localparam int CheckReference = 2;
  localparam int CheckDoneTime = 3;
  localparam int CheckSpacing = 4;
  localparam int CheckPolarityEdge = 5;
  localparam int CheckIdle = 6;
  localparam int CheckBalance = 7;
  localparam int CheckPhases = 8;
  localparam int CheckTrack = 9;
  localparam int CheckEnable = 10;
  localparam int CheckCount = 11;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       decision = 1'bx;
  logic [5:0] code;
  logic [2:0] ph;
  logic       pol;
  logic       inj_en;
  logic       latch_en;
  logic       done;
  logic       track;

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

  always #(ClockPeriod / 2) clk = ~clk;

  // case settings
  real         target;
  real         offset;
  logic [23:0] flips;
  bit          judge_step;
  string       case_name;

  // observation of one case
  bit          running;
  real         release_time;
  real         last_code_change;
  real         last_pol_change;
  real         last_enable_change;
  real         last_phase_rise;
  real         done_time;
  int          code_changes;
  int          strobes;
  int          strobes_at_done;
  int          ordinal;
  int          settled_plus;
  int          settled_minus;
  bit          seen_done;
  logic [5:0]  code_at_done;
  bit          spacing_bad;
  bit          polarity_bad;
  bit          idle_bad;
  bit          phases_bad;
  bit          track_bad;
  bit          enable_bad;

  logic [5:0]  previous_code;
  logic [2:0]  previous_ph;
  logic        previous_pol;
  logic        previous_inj_en;
  logic        previous_latch_en;
  logic        previous_done;
  logic        previous_track;

  int          runs[CheckCount];
  int          fails[CheckCount];
  int          balance_cases;
  int          case_count;

  real         fractions[3] = '{0.25, 0.5, 0.75};
  real         ends[7] = '{-5.0, -0.5, 0.1, 62.9, 63.0, 63.5, 200.0};
  real         offsets[4] = '{0.3, -0.3, 0.6, -0.6};

  string       check_names[CheckCount] = '{
      "reset state", "final code", "reference search", "done time", "decision spacing",
      "polarity edge", "idle after done", "balance", "phases", "reference hold", "latch enable"};

  function automatic bit answer(input real trial, input logic inverted, input real goal,
                                input real bias);
    real sign;
    sign = inverted ? -1.0 : 1.0;
    return sign * (trial - goal) + bias > 0.0;
  endfunction

  // reference search
  // The model gives every settled strobe the same answer for one code and
  // polarity, so only the flips can split a vote three to one.
  task automatic reference(input real goal, input real bias, input logic [23:0] pattern,
                           output logic [5:0] result, output int bits, output bit balanced);
    logic [5:0] trial;
    int         leads;
    int         bit_index;
    int         slot;
    logic       inverted;
    logic       latched;
    trial    = '0;
    bits     = 0;
    balanced = 1'b0;
    for (bit_index = 5; bit_index >= 0 && !balanced; bit_index--) begin
      trial[bit_index] = 1'b1;
      leads = 0;
      for (slot = 0; slot < 4; slot++) begin
        inverted = slot >= 2;
        latched = answer(trial, inverted, goal, bias) ^ pattern[bits*4+slot];
        leads += latched ^ inverted;
      end
      bits++;
      if (leads >= 3) trial[bit_index] = 1'b0;
      else if (leads == 2) balanced = 1'b1;
    end
    result = trial;
  endtask

  task automatic record(input int check, input bit failed, input string detail);
    runs[check]++;
    if (failed) begin
      fails[check]++;
      $display("FAIL %s: %s (%s)", check_names[check], case_name, detail);
    end
  endtask

  task automatic close_interval;
    if (code_changes >= 1 && (settled_plus < 2 || settled_minus < 2)) spacing_bad = 1'b1;
    settled_plus  = 0;
    settled_minus = 0;
    ordinal       = 0;
  endtask

  // latch model and monitors
  // Everything is sampled half a clock after the edge, so values before and
  // after each edge are known without races. A strobe sees the code and the
  // tone polarity from before its edge. A strobe that comes sooner than
  // SettleTime after a code change, a polarity swap or the injector start
  // answers wrongly, as a transient would.
  always @(negedge clk) begin
    real  edge_time;
    bit   strobe;
    bit   settled;
    bit   base;
    bit   flip;
    edge_time = $realtime - ClockPeriod / 2;
    if (running) begin
      strobe = !(previous_ph[1] && previous_latch_en) && (ph[1] && latch_en);
      if (strobe) begin
        strobes++;
        settled = (edge_time - last_code_change >= SettleTime - 0.001)
               && (edge_time - last_pol_change >= SettleTime - 0.001)
               && (edge_time - last_enable_change >= SettleTime - 0.001);
        base = answer(previous_code, previous_pol, target, offset);
        flip = 1'b0;
        if (settled && code_changes >= 1) begin
          if (ordinal < 4) flip = flips[(code_changes-1)*4+ordinal];
          ordinal++;
          if (previous_pol) settled_minus++;
          else settled_plus++;
        end
        decision <= settled ? base ^ flip : !base;
      end

      if (code !== previous_code && !seen_done && !done) begin
        close_interval();
        code_changes++;
        last_code_change = edge_time;
      end

      if (pol !== previous_pol) begin
        last_pol_change = edge_time;
        if (!(previous_ph[1] === 1'b0 && ph[1] === 1'b1)) polarity_bad = 1'b1;
      end

      if (inj_en === 1'b1 && previous_inj_en !== 1'b1) last_enable_change = edge_time;

      // the reference must hold from the edge before the injector starts
      // latch_en is high while the reference tracks, but phase b must be low.
      if (track !== 1'b0 && (inj_en !== 1'b0 || (latch_en !== 1'b0 && ph[1] !== 1'b0) || done !== 1'b0))
        track_bad = 1'b1;
      if (inj_en === 1'b1 && previous_inj_en !== 1'b1 && previous_track !== 1'b0) track_bad = 1'b1;

      if (!seen_done && done !== 1'b1) begin
        if (ph[1] !== previous_ph[0] || ph[2] !== previous_ph[1]) phases_bad = 1'b1;
        if (previous_ph[1] === 1'b0 && ph[1] === 1'b1) begin
          if (last_phase_rise >= 0.0 && edge_time - last_phase_rise != TonePeriod)
            phases_bad = 1'b1;
          last_phase_rise = edge_time;
        end
      end

      // latch_en biases the preamplifier's second stage from reset until done
      if (!seen_done && done !== 1'b1 && latch_en !== 1'b1) enable_bad = 1'b1;

      if (seen_done) begin
        if (done !== 1'b1 || inj_en !== 1'b0 || latch_en !== 1'b0 || code !== code_at_done
            || ph !== 3'b000)
          idle_bad = 1'b1;
      end else if (done === 1'b1) begin
        close_interval();
        seen_done       = 1'b1;
        done_time       = edge_time;
        code_at_done    = code;
        strobes_at_done = strobes;
        if (inj_en !== 1'b0 || latch_en !== 1'b0) idle_bad = 1'b1;
      end else if (done !== 1'b0) begin
        idle_bad = 1'b1;
      end
    end
    previous_code     = code;
    previous_ph       = ph;
    previous_pol      = pol;
    previous_inj_en   = inj_en;
    previous_latch_en = latch_en;
    previous_done     = done;
    previous_track    = track;
  end

  task automatic run_case(input string name, input real goal, input real bias,
                          input logic [23:0] pattern, input bit step_judged, input real phase);
    logic [5:0] expected;
    int         bits;
    bit         balanced;
    real        clamped;
    real        waited;
    string      detail;

    case_name  = name;
    target     = goal;
    offset     = bias;
    flips      = pattern;
    judge_step = step_judged;
    reference(goal, bias, pattern, expected, bits, balanced);

    // reset
    running = 1'b0;
    #(7.3);
    rst_n = 1'b0;
    #(1.0);
    $sformat(detail, "code %0d ph %b pol %b inj_en %b latch_en %b done %b track %b", code, ph,
             pol, inj_en, latch_en, done, track);
    record(CheckReset, code !== 6'd22 || ph !== 3'b000 || pol !== 1'b0 || inj_en !== 1'b0
           || latch_en !== 1'b1 || done !== 1'b0 || track !== 1'b1, detail);
    #(100.0);
    @(posedge clk);
    #(phase);

    // release
    code_changes       = 0;
    strobes            = 0;
    strobes_at_done    = 0;
    ordinal            = 0;
    settled_plus       = 0;
    settled_minus      = 0;
    seen_done          = 1'b0;
    spacing_bad        = 1'b0;
    polarity_bad       = 1'b0;
    idle_bad           = 1'b0;
    phases_bad         = 1'b0;
    track_bad          = 1'b0;
    enable_bad         = 1'b0;
    last_phase_rise    = -1.0;
    release_time       = $realtime;
    last_code_change   = release_time;
    last_pol_change    = release_time;
    last_enable_change = release_time;
    rst_n              = 1'b1;
    running            = 1'b1;

    waited = 0.0;
    while (!seen_done && waited < Timeout) begin
      #(ClockPeriod);
      waited += ClockPeriod;
    end
    if (seen_done) #(IdleWatch);
    running = 1'b0;

    // judgement
    case_count++;
    if (balanced) balance_cases++;
    record(CheckSpacing, spacing_bad, "fewer than two settled strobes of a polarity");
    record(CheckPolarityEdge, polarity_bad, "pol moved without a phase b rising edge");
    record(CheckPhases, phases_bad, "phase a, b, c out of step");
    record(CheckTrack, track_bad, "reference tracking with the injector, strobe or done up");
    record(CheckEnable, enable_bad, "latch_en low before done");
    if (!seen_done) begin
      record(CheckDoneTime, 1'b1, "done never rose");
      record(CheckReference, 1'b1, "done never rose");
      record(CheckIdle, 1'b1, "done never rose");
      if (judge_step) record(CheckFinalCode, 1'b1, "done never rose");
      if (balanced) record(CheckBalance, 1'b1, "done never rose");
      return;
    end
    $sformat(detail, "%.1f ns", done_time - release_time);
    record(CheckDoneTime, done_time - release_time > DoneLimit, detail);
    $sformat(detail, "code %0d after %0d strobes, expected %0d after %0d", code_at_done,
             strobes_at_done, expected, 3 + 6 * bits);
    record(CheckReference, code_at_done !== expected || strobes_at_done != 3 + 6 * bits,
           detail);
    if (judge_step) begin
      clamped = goal < 0.0 ? 0.0 : goal > 63.0 ? 63.0 : goal;
      $sformat(detail, "code %0d for target %.3f", code_at_done, goal);
      record(CheckFinalCode, $isunknown(code_at_done) || code_at_done - clamped > 1.0
             || clamped - code_at_done > 1.0, detail);
    end
    if (balanced) begin
      $sformat(detail, "%0d strobes, balance after bit %0d", strobes_at_done, 6 - bits);
      record(CheckBalance, strobes_at_done != 3 + 6 * bits, detail);
    end
    record(CheckIdle, idle_bad, "outputs moved after done");
  endtask

  task automatic random_flips(inout int seed, input bit doubled, output logic [23:0] pattern);
    int bit_index;
    int slot;
    pattern = '0;
    for (bit_index = 0; bit_index < 6; bit_index++) begin
      slot = {$random(seed)} % 8;
      if (slot < 4) pattern[bit_index*4+slot] = 1'b1;
      if (doubled) begin
        slot = {$random(seed)} % 4;
        if ({$random(seed)} % 2 == 1) pattern[bit_index*4+slot] = 1'b1;
      end
    end
  endtask

  initial begin
    int          k;
    int          index;
    int          seed;
    int          failures;
    bit          complete;
    real         goal;
    real         phase;
    logic [23:0] pattern;
    string       name;

    for (k = 0; k < CheckCount; k++) begin
      runs[k]  = 0;
      fails[k] = 0;
    end
    balance_cases = 0;
    case_count    = 0;
    seed          = 20;
    #(30.0);

    // exact balance at every code
    for (k = 0; k < 64; k++) begin
      phase = (k % 5) * 4.9;
      $sformat(name, "target %0d", k);
      run_case(name, k, 0.0, '0, 1'b1, phase);
    end

    // fractional targets
    for (k = 0; k < 64; k++) begin
      for (index = 0; index < 3; index++) begin
        goal  = k + fractions[index];
        phase = ((k + index) % 7) * 3.1;
        $sformat(name, "target %.2f", goal);
        run_case(name, goal, 0.0, '0, 1'b1, phase);
      end
    end

    // ends of the range
    for (index = 0; index < 7; index++) begin
      $sformat(name, "end target %.1f", ends[index]);
      run_case(name, ends[index], 0.0, '0, 1'b1, 11.0);
    end

    // latch offset
    for (k = 0; k < 64; k += 3) begin
      for (index = 0; index < 4; index++) begin
        goal = k + ((index % 2) ? 0.5 : 0.0);
        $sformat(name, "target %.1f offset %.1f", goal, offsets[index]);
        run_case(name, goal, offsets[index], '0, 1'b1, 6.2);
      end
    end

    // stuck latch
    // An offset beyond the tone gives the same answer at both polarities,
    // which is a tie at the first bit.
    run_case("stuck high", 20.0, 1000.0, '0, 1'b0, 2.0);
    run_case("stuck low", 20.0, -1000.0, '0, 1'b0, 9.0);

    // single flipped decisions
    for (k = 0; k < 48; k++) begin
      goal = ({$random(seed)} % 6400) / 100.0;
      random_flips(seed, 1'b0, pattern);
      $sformat(name, "target %.2f flips %h", goal, pattern);
      run_case(name, goal, 0.0, pattern, 1'b1, (k % 9) * 2.7);
    end

    // split votes
    for (k = 0; k < 48; k++) begin
      goal = ({$random(seed)} % 6400) / 100.0;
      random_flips(seed, 1'b1, pattern);
      $sformat(name, "target %.2f flips %h", goal, pattern);
      run_case(name, goal, 0.0, pattern, 1'b0, (k % 9) * 2.7);
    end

    failures = 0;
    complete = 1'b1;
    for (k = 0; k < CheckCount; k++) begin
      $display("check %s: %0d runs, %0d failed", check_names[k], runs[k], fails[k]);
      failures += fails[k];
      if (runs[k] == 0) complete = 1'b0;
    end
    $display("%0d cases, %0d of them ending in balance", case_count, balance_cases);
    if (!complete) begin
      $display("ERROR: a check never ran");
      $fatal(1);
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
