// Offset search in a behavioural model of the trim loop, with offset sweeps and a reset test.
`timescale 1ps / 1ps

module search_loop #(
  parameter int WAIT_CYCLES = 256,
  parameter int SEED        = 1
) (
  input logic clk
);

  localparam real CLOCK_PS    = 10000.0;
  localparam int  SEARCH_BITS = 6;

  // The circuit settles within 0.1 LSB 15 ns after a code change. One pole
  // that leaves 0.1 LSB of the search's largest step (16 LSB) at 15 ns
  // stands in for it.
  localparam real SETTLE_PS   = 15000.0;
  localparam real TAU_PS      = SETTLE_PS / $ln(16.0 / 0.1);
  localparam real DECIDE_PS   = 2000.0;  // comparator decision after the strobe

  // The analog blocks are back 1 us after pd falls. A search with a shorter
  // wait than that (the trim bench's) is held to its wait instead.
  localparam real WAKE_PS = WAIT_CYCLES * CLOCK_PS < 1.0e6 ? WAIT_CYCLES * CLOCK_PS : 1.0e6;

  // CYCLES
  // Reset release, wait, and per bit two cycles of settling, the strobe and
  // the decision, with room to spare.
  localparam int SEARCH_CYCLES = WAIT_CYCLES + 4 * SEARCH_BITS;
  localparam int TIMEOUT_CYCLES = SEARCH_CYCLES + 16;
  localparam int HOLD_CYCLES = 10;

  logic       rst_n;
  logic       pd = 1'b0;
  logic       decision;
  logic [5:0] code;
  logic       strobe;
  logic       done;

  offset_search #(.WAIT_CYCLES(WAIT_CYCLES)) search (
    .clk      (clk),
    .rst_n    (rst_n),
    .pd       (pd),
    .decision (decision),
    .code     (code),
    .strobe   (strobe),
    .done     (done)
  );

  // LOOP MODEL
  real     offset_mv = 0.0;      // untrimmed output offset
  real     lsb_mv = 1.5;
  real     comparator_mv = 0.0;  // input-referred comparator offset
  real     start_mv = 0.0;
  real     target_mv = 0.0;
  realtime changed = 0;
  real     sampled_mv;
  integer  seed = SEED;

  function automatic real dac_mv();
    return offset_mv + (real'(code) - 32.0 + (done ? 0.5 : 0.0)) * lsb_mv;
  endfunction

  function automatic real output_mv();
    return target_mv + (start_mv - target_mv) * $exp(-($realtime - changed) / TAU_PS);
  endfunction

  // Called whenever the bench moves the untrimmed offset.
  task automatic settle();
    target_mv = dac_mv();
    start_mv  = target_mv;
  endtask

  // Icarus 13 gave 1 from $isunknown on a concatenation of known bits, so the
  // checks reduce the outputs with an exclusive or, which any X or Z makes X.
  always @(code or done) begin
    if ((^{code, done}) !== 1'bx) begin
      start_mv  = output_mv();
      target_mv = dac_mv();
      changed   = $realtime;
    end
  end

  initial decision = $random(seed) & 1;

  // In power-down and until the analog blocks are back the comparator's
  // decision means nothing, so the model gives a random one.
  realtime pd_rose = -1.0e15;
  realtime pd_fell = -1.0e15;

  always @(posedge strobe) begin
    sampled_mv = output_mv();
    if (pd || $realtime - pd_fell < WAKE_PS)
      decision <= #(DECIDE_PS) $random(seed) & 1;
    else
      decision <= #(DECIDE_PS) sampled_mv > comparator_mv;
  end

  // CHECKS
  int failures = 0;
  int reported = 0;
  int strobes = 0;
  int unknowns = 0;
  int searches = 0;
  int end_codes = 0;
  int resets = 0;
  int powerdowns = 0;
  real residual_low_mv = 1e9;
  real residual_high_mv = -1e9;
  real centred_low_lsb = 1e9;   // residual from the comparator's threshold
  real centred_high_lsb = -1e9;
  real settled_within_ps = 1e12;
  realtime released;
  realtime asserted;
  logic armed = 1'b0;

  task automatic fail(input string what);
    failures++;
    if (reported < 12) begin
      reported++;
      $display("FAIL %m at %0.3f ns: %s", $realtime / 1000.0, what);
    end
  endtask

  // The first reset edge clears the search's registers.
  initial begin
    rst_n = 1'b0;
    #1 armed = 1'b1;
  end

  always @(code or strobe or done or posedge clk)
    if (armed && (^{code, strobe, done}) === 1'bx) begin
      unknowns++;
      fail($sformatf("unknown output code=%b strobe=%b done=%b", code, strobe, done));
    end

  // From the time step after the reset edge, so the check never races it.
  always @(negedge clk)
    if (armed && rst_n === 1'b0 && $realtime > asserted && (code !== 6'd32 || strobe !== 1'b0 || done !== 1'b0))
      fail($sformatf("under reset since %0.3f ns code=%0d strobe=%b done=%b", asserted/1000.0, code, strobe, done));

  always @(negedge rst_n) asserted = $realtime;
  always @(posedge strobe) begin
    strobes++;
    settled_within_ps = $realtime - changed < settled_within_ps ? $realtime - changed
                                                                 : settled_within_ps;
    if ($realtime - changed < SETTLE_PS)
      fail($sformatf("strobe %0.1f ns after a code change", ($realtime - changed) / 1000.0));
    if ($realtime - released < WAIT_CYCLES * CLOCK_PS)
      fail($sformatf("strobe %0.1f ns after reset release", ($realtime - released) / 1000.0));
    if (pd && $realtime > pd_rose)
      fail($sformatf("strobe %0.1f ns into power-down", ($realtime - pd_rose) / 1000.0));
    if ($realtime - pd_fell < WAKE_PS)
      fail($sformatf("strobe %0.1f ns after pd fell", ($realtime - pd_fell) / 1000.0));
  end

  // The residue of the largest step at the strobe, which may tip a decision
  // taken that close to the threshold.
  function automatic real settle_margin_mv();
    return 16.0 * lsb_mv * $exp(-2.0 * CLOCK_PS / TAU_PS);
  endfunction

  // Largest code whose settled output is not above the comparator's threshold.
  function automatic int ideal_code();
    real steps;
    steps = $floor((comparator_mv - offset_mv) / lsb_mv) + 32.0;
    return steps < 0.0 ? 0 : steps > 63.0 ? 63 : int'(steps);
  endfunction

  task automatic account(input string label);
    $display("%s: %0d searches, %0d beyond the DAC's range, %0d resets, %0d power-downs, %0d failures",
             label, searches, end_codes, resets, powerdowns, failures);
    $display("%s: residual %0.3f to %0.3f mV, %0.3f to %0.3f LSB from the comparator's threshold",
             label, residual_low_mv, residual_high_mv, centred_low_lsb, centred_high_lsb);
  endtask

  // SEARCH
  task automatic release_reset();
    @(negedge clk);
    #($unsigned($random(seed)) % 5000);
    rst_n = 1'b1;
    released = $realtime;
  endtask

  task automatic wait_done(output logic finished);
    finished = 1'b0;
    repeat (TIMEOUT_CYCLES) begin
      @(posedge clk);
      #1;
      if (done === 1'b1) begin
        finished = 1'b1;
        return;
      end
    end
  endtask

  task automatic judge(input bit count_strobes = 1'b1);
    logic       finished;
    logic [5:0] final_code;
    real        residual_mv, bound_mv, margin_mv, range_mv, from_step, centred;
    wait_done(finished);
    searches++;
    if (!finished) begin
      fail($sformatf("no done within %0d cycles, offset %0.1f mV", TIMEOUT_CYCLES, offset_mv));
      return;
    end
    if (count_strobes && strobes != SEARCH_BITS)
      fail($sformatf("%0d strobes in one search", strobes));
    final_code = code;
    repeat (HOLD_CYCLES) @(posedge clk);
    if (code !== final_code || done !== 1'b1)
      fail($sformatf("code moved from %0d to %0d after done", final_code, code));

    residual_mv = output_mv();
    margin_mv = settle_margin_mv();
    bound_mv = lsb_mv / 2.0 + (comparator_mv < 0.0 ? -comparator_mv : comparator_mv) + margin_mv;
    range_mv = offset_mv - comparator_mv;

    // Beyond the DAC's range the search must end on the end code.
    if (range_mv > 32.0 * lsb_mv) begin
      end_codes++;
      if (final_code != 0)
        fail($sformatf("offset %0.1f mV beyond the range ended on code %0d", offset_mv, final_code));
    end else if (range_mv < -32.0 * lsb_mv) begin
      end_codes++;
      if (final_code != 63)
        fail($sformatf("offset %0.1f mV beyond the range ended on code %0d", offset_mv, final_code));
    end else begin
      if (residual_mv > bound_mv || residual_mv < -bound_mv)
        fail($sformatf("offset %0.1f mV, LSB %0.2f mV, comparator %0.1f mV: code %0d leaves %0.3f mV",
                       offset_mv, lsb_mv, comparator_mv, final_code, residual_mv));
      residual_low_mv  = residual_mv < residual_low_mv ? residual_mv : residual_low_mv;
      residual_high_mv = residual_mv > residual_high_mv ? residual_mv : residual_high_mv;
      centred = (residual_mv - comparator_mv) / lsb_mv;
      centred_low_lsb  = centred < centred_low_lsb ? centred : centred_low_lsb;
      centred_high_lsb = centred > centred_high_lsb ? centred : centred_high_lsb;
    end

    // Away from a threshold the code is the ideal search's.
    from_step = (comparator_mv - offset_mv) / lsb_mv;
    from_step = from_step - $floor(from_step);
    if (from_step * lsb_mv > margin_mv && (1.0 - from_step) * lsb_mv > margin_mv
        && final_code != ideal_code())
      fail($sformatf("offset %0.1f mV ended on code %0d, the ideal search on %0d",
                     offset_mv, final_code, ideal_code()));
  endtask

  task automatic search_at(input real offset, input real lsb, input real comparator);
    rst_n = 1'b0;
    offset_mv = offset;
    lsb_mv = lsb;
    comparator_mv = comparator;
    #1 settle();
    strobes = 0;
    repeat (2) @(posedge clk);
    release_reset();
    judge();
  endtask

  // RESET TEST
  // Reset lands anywhere in the wait or the search, now and then on a clock
  // edge, and the search after its release must still end right.
  task automatic reset_test(input int count);
    int run_ps;
    for (int index = 0; index < count; index++) begin
      rst_n = 1'b0;
      offset_mv = (real'($unsigned($random(seed)) % 901) - 450.0) / 10.0;
      comparator_mv = (real'($unsigned($random(seed)) % 21) - 10.0) / 10.0;
      lsb_mv = 1.5;
      #1 settle();
      repeat (1 + $unsigned($random(seed)) % 4) @(posedge clk);
      release_reset();
      run_ps = $unsigned($random(seed)) % ((SEARCH_CYCLES + 4) * 10000);
      if (index % 8 == 0) begin
        run_ps = run_ps - run_ps % 10000;
        @(posedge clk);
      end
      #(run_ps);
      rst_n = 1'b0;
      resets++;
      #1;
      if (code !== 6'd32 || strobe !== 1'b0 || done !== 1'b0)
        fail($sformatf("reset %0d: code=%0d strobe=%b done=%b just after reset", index, code, strobe, done));
      strobes = 0;
      repeat (1 + $unsigned($random(seed)) % 5) @(posedge clk);
      if (index % 8 == 4) begin
        @(posedge clk);
        rst_n = 1'b1;
        released = $realtime;
      end else begin
        release_reset();
      end
      judge();
    end
  endtask

  // POWER-DOWN TEST
  // pd pulses land anywhere in the wait, the search or after done: long ones,
  // glitches shorter than a cycle, one cycle long, and edges on a strobe. An
  // unfinished search must start again and end on the ideal code, and a
  // finished one must keep its code.
  task automatic powerdown_test(input int count);
    int         kind, run_ps, length_ps;
    logic       was_done;
    logic [5:0] held_code;
    for (int index = 0; index < count; index++) begin
      rst_n = 1'b0;
      offset_mv = (real'($unsigned($random(seed)) % 901) - 450.0) / 10.0;
      comparator_mv = (real'($unsigned($random(seed)) % 21) - 10.0) / 10.0;
      lsb_mv = 1.5;
      #1 settle();
      strobes = 0;
      repeat (2) @(posedge clk);
      release_reset();

      kind = index % 4;
      if (kind == 3) begin
        // A search that gives fewer strobes must not hang the bench.
        fork
          begin
            repeat (1 + $unsigned($random(seed)) % SEARCH_BITS) @(posedge strobe);
            if (index % 8 == 7) @(negedge strobe);
          end
          repeat (TIMEOUT_CYCLES) @(posedge clk);
        join_any
        disable fork;
      end else begin
        run_ps = $unsigned($random(seed)) % ((SEARCH_CYCLES + 8) * 10000);
        #(run_ps);
      end
      was_done = done;
      held_code = code;
      pd = 1'b1;
      pd_rose = $realtime;
      powerdowns++;
      case (kind)
        0:       length_ps = (2 + $unsigned($random(seed)) % 200) * 10000 + $unsigned($random(seed)) % 10000;
        1:       length_ps = 1 + $unsigned($random(seed)) % 9999;
        2:       length_ps = 10000;
        default: length_ps = 1 + $unsigned($random(seed)) % 30000;
      endcase
      #(length_ps);
      pd = 1'b0;
      pd_fell = $realtime;
      strobes = 0;

      if (was_done) begin
        repeat (WAIT_CYCLES + 4 * SEARCH_BITS + HOLD_CYCLES) @(posedge clk);
        if (code !== held_code || done !== 1'b1 || strobes != 0)
          fail($sformatf("power-down %0d after done: code %0d became %0d, done=%b, %0d strobes",
                         index, held_code, code, done, strobes));
      end else begin
        // A search whose last decision came before pd rose may finish in the
        // cycle before it parks, and then keeps its code.
        @(posedge clk);
        #1 judge(done !== 1'b1);
      end
    end
  endtask

endmodule


module logic_bench;

  parameter int SHORT_WAIT = 16;

  logic clk = 1'b0;
  always #5000 clk = ~clk;

  search_loop #(.WAIT_CYCLES(SHORT_WAIT), .SEED(1)) short_loop (.clk(clk));
  search_loop #(.WAIT_CYCLES(256), .SEED(2)) full_loop (.clk(clk));

  real lsbs[3] = '{1.46, 1.50, 1.56};
  real comparators[3] = '{-1.0, 0.0, 1.0};

  // SWEEPS
  initial begin
    foreach (lsbs[l])
      foreach (comparators[c])
        for (int step = -500; step <= 500; step++)
          short_loop.search_at(step / 10.0, lsbs[l], comparators[c]);
    short_loop.reset_test(400);
    short_loop.powerdown_test(400);

    for (int step = -500; step <= 500; step++)
      full_loop.search_at(step / 10.0, 1.50, 0.0);
    full_loop.reset_test(40);
    full_loop.powerdown_test(80);

    // ACCOUNT
    short_loop.account($sformatf("wait of %0d cycles", SHORT_WAIT));
    full_loop.account("wait of 256 cycles");
    $display("centred_low_lsb = %0.4f", short_loop.centred_low_lsb < full_loop.centred_low_lsb
                                        ? short_loop.centred_low_lsb : full_loop.centred_low_lsb);
    $display("centred_high_lsb = %0.4f", short_loop.centred_high_lsb > full_loop.centred_high_lsb
                                         ? short_loop.centred_high_lsb : full_loop.centred_high_lsb);
    $display("settle_margin_lsb = %0.4f", short_loop.settle_margin_mv() / short_loop.lsb_mv);
    $display("strobe_after_change_ns = %0.1f",
             (short_loop.settled_within_ps < full_loop.settled_within_ps
              ? short_loop.settled_within_ps : full_loop.settled_within_ps) / 1000.0);
    $display("unknown_outputs = %0d", short_loop.unknowns + full_loop.unknowns);
    $display("searches = %0d", short_loop.searches + full_loop.searches);
    $display("powerdowns = %0d", short_loop.powerdowns + full_loop.powerdowns);
    $display("failures = %0d", short_loop.failures + full_loop.failures);
    $finish;
  end

endmodule
