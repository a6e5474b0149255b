// Trim controller testbench

`timescale 1ns/1ps

module trim_ctrl_tb;

  localparam real CLOCK_NS = 20.0;
  localparam int  SETTLE = 64;
  localparam real TARGET = 530.1e-6;

  // IC1 follows a trim change with this lag, so a verdict taken before SETTLE reads a stale current.
  localparam real LAG_NS = 150.0;
  localparam real LAG_STEP_NS = 2.0;

  // dies from -30% to +35% of IC1 in 2.5% steps
  localparam int  DIES = 27;
  localparam real FIRST_SKEW = -0.30;
  localparam real SKEW_STEP = 0.025;

  localparam int WAIT_LIMIT = 4 * SETTLE;
  localparam int CYCLE_LIMIT = 200000;
  localparam int MESSAGE_LIMIT = 8;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       verdict_valid = 1'b0;
  logic       above = 1'b0;
  wire  [3:0] trim;
  wire        measure;
  wire        done;

  always #(CLOCK_NS / 2) clk = ~clk;

  trim_ctrl dut (
    .clk(clk), .rst_n(rst_n), .start(start), .verdict_valid(verdict_valid), .above(above),
    .trim(trim), .measure(measure), .done(done)
  );

  // plant: one model instance a die
  // Only the die under test follows trim, because every input change re-evaluates a model's whole network.
  real        vdd, vcc, temp_c, freq_hz, pin_dbm;
  int         die = 0;
  logic       probing = 1'b0;
  logic [3:0] probe_code = 4'b0000;
  real        die_icc [DIES];

  for (genvar i = 0; i < DIES; i++) begin : dies
    real icc;
    wire [3:0] die_trim = probing ? probe_code : die == i ? trim : 4'b1000;

    etavolt_lna #(.IC1_SKEW(FIRST_SKEW + SKEW_STEP * i)) lna (
      .trim(die_trim), .vdd(vdd), .vcc(vcc), .temp_c(temp_c), .freq_hz(freq_hz), .pin_dbm(pin_dbm),
      .icc(icc), .s21_re(), .s21_im(), .s21_db(), .nf_db(), .pout_dbm()
    );

    always @(icc) die_icc[i] = icc;
  end

  function automatic real die_skew(input int index);
    return FIRST_SKEW + SKEW_STEP * index;
  endfunction

  // lag the chosen die's current
  real icc_lagged = 0.0;
  real lag_alpha;

  initial lag_alpha = 1.0 - $exp(-LAG_STEP_NS / LAG_NS);

  always #(LAG_STEP_NS) icc_lagged = icc_lagged + (die_icc[die] - icc_lagged) * lag_alpha;

  // case bookkeeping
  string case_name = "";
  int    case_errors = 0;
  int    failures = 0;
  int    unknown_outputs = 0;

  task automatic fail(input string message);
    case_errors++;
    if (case_errors <= MESSAGE_LIMIT)
      $display("  %s: %s at %0t", case_name, message, $time);

    // count an error between cases at once, since no case will
    if (case_name == "") begin
      failures++;
      case_errors = 0;
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_errors = 0;
  endtask

  task automatic end_case(input string summary);
    if (case_errors == 0) begin
      $display("case %s: pass%s", case_name, summary);
    end else begin
      failures++;
      $display("case %s: FAIL with %0d errors%s", case_name, case_errors, summary);
    end
    case_name = "";
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  // monitor the outputs at every falling edge
  // The pins are driven at the falling edge with nonblocking assignments, so this sees the values held
  // through the rising edge before it.
  int         cycle = 0;
  logic       checking_known = 1'b0;
  logic       in_reset = 1'b0;
  logic       searching = 1'b0;
  int         trials = 0;
  int         last_verdict = -1000;
  int         first_verdict = -1;
  int         last_word_change = 0;
  logic [3:0] trim_before = 4'bxxxx;
  logic       measure_before = 1'b0;
  logic       done_before = 1'b0;
  logic       verdict_before = 1'b0;
  logic       start_before = 1'b0;

  always @(negedge clk) begin
    cycle++;

    // count unknown outputs from the first reset on
    if (!rst_n) checking_known = 1'b1;
    if (checking_known && (^{trim, measure, done}) === 1'bx) begin
      unknown_outputs++;
      fail($sformatf("unknown output: trim %b measure %b done %b", trim, measure, done));
    end

    if (!rst_n) begin
      in_reset = 1'b1;
      searching = 1'b0;
      first_verdict = -1;
      last_word_change = cycle;
    end else if (in_reset) begin
      in_reset = 1'b0;
    end else if ((^{trim, measure, done}) !== 1'bx) begin
      // follow the tester's pins
      if (start && !start_before && !searching) begin
        searching = 1'b1;
        trials = 0;
      end
      if (verdict_valid && !verdict_before && measure_before) begin
        last_verdict = cycle;
        if (first_verdict < 0) first_verdict = cycle;
      end
      if (!measure)
        first_verdict = -1;
      else if (first_verdict >= 0 && cycle - first_verdict == 5)
        fail("measure still high five cycles after a verdict edge");

      // check the protocol
      if (measure && done)
        fail("measure and done both high");
      if (measure && !measure_before) begin
        trials++;
        if (!searching)
          fail("measure rose with no search begun by a start edge");
        if (cycle - last_word_change < SETTLE)
          fail($sformatf("measure rose %0d cycles after the word changed", cycle - last_word_change));
        if (trials > 4)
          fail("more than four trials in one search");
      end
      if (!measure && measure_before && cycle - last_verdict > 4)
        fail("measure fell with no verdict edge");
      if (trim != trim_before && !(measure_before && !measure) && !(done_before && !done))
        fail($sformatf("trim changed from %b to %b outside a verdict or a start", trim_before, trim));
      if (done && !done_before) begin
        if (!(measure_before && !measure))
          fail("done rose without a verdict");
        searching = 1'b0;
      end
      if (!done && done_before && !searching)
        fail("done fell with no start edge");

      if (trim != trim_before || (!measure && measure_before) || (!done && done_before))
        last_word_change = cycle;
    end

    trim_before = trim;
    measure_before = measure;
    done_before = done;
    verdict_before = verdict_valid;
    start_before = start;
  end

  // stop a run that hangs
  initial begin
    #(CLOCK_NS * CYCLE_LIMIT);
    $display("error: the bench passed %0d cycles without finishing", CYCLE_LIMIT);
    $finish;
  end

  // tester actions
  task automatic apply_reset(input int length);
    @(negedge clk);
    #3 rst_n = 1'b0;
    cycles(1);
    check_idle("during reset");
    cycles(length);
    #3 rst_n = 1'b1;
    cycles(4);
    check_idle("after reset");
  endtask

  task automatic check_idle(input string when);
    if (trim !== 4'b1000 || measure !== 1'b0 || done !== 1'b0)
      fail($sformatf("%s: trim %b measure %b done %b, expected 1000 0 0", when, trim, measure, done));
  endtask

  task automatic strobe(input logic verdict, input int length);
    above <= verdict;
    @(negedge clk);
    verdict_valid <= 1'b1;
    cycles(length);
    verdict_valid <= 1'b0;
  endtask

  task automatic wait_measure(input logic level, output bit reached);
    int count = 0;
    while (measure !== level && count < WAIT_LIMIT) begin
      @(negedge clk);
      count++;
    end
    reached = (measure === level);
  endtask

  // drop the pins and reset a controller that stopped, so the next case starts clean
  task automatic abandon(input string message);
    fail(message);
    start <= 1'b0;
    verdict_valid <= 1'b0;
    apply_reset(3);
  endtask

  task automatic choose_die(input int index);
    die = index;
    #1 icc_lagged = die_icc[index];
    cycles(4);
  endtask

  // ways the tester can misbehave during a search
  int hold_cycles;   // cycles that verdict_valid stays high
  bit early_strobe;  // strobe once before measure rises
  bit strobe_to_measure; // strobe every other cycle, with the wrong verdict, until measure rises
  bit quick_strobe;  // strobe again, with the opposite verdict, while measure is still high
  bit second_strobe; // strobe again, with the opposite verdict, once measure has fallen
  bit start_kept;    // hold start high through the search and after done
  bit start_kicked;  // raise start again while the search runs

  task automatic plain_tester();
    hold_cycles = 2;
    early_strobe = 0;
    strobe_to_measure = 0;
    quick_strobe = 0;
    second_strobe = 0;
    start_kept = 0;
    start_kicked = 0;
  endtask

  // run one search and compare its code with the exhaustive one
  logic [3:0] best_code [DIES];
  real        die_icc_low [DIES];
  real        die_icc_high [DIES];

  task automatic search(input int index, output logic [3:0] code);
    bit reached;
    int count;

    choose_die(index);
    code = 4'bxxxx;

    // start, and keep it high when asked
    start <= 1'b1;
    cycles(2);
    if (!start_kept) start <= 1'b0;

    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      if (early_strobe) begin
        cycles(3);
        if (measure !== 1'b0) fail("measure high three cycles into a trial");
        strobe(icc_lagged > TARGET, 2);
      end

      if (start_kicked && bit_index == 2) begin
        cycles(6);
        start <= 1'b1;
        cycles(2);
        start <= 1'b0;
      end

      // The last of these edges reaches the pin one or two cycles before measure rises,
      // inside the controller's synchroniser, so it is still early.
      if (strobe_to_measure) begin
        count = 0;
        while (measure !== 1'b1 && count < WAIT_LIMIT) begin
          above <= !(icc_lagged > TARGET);
          verdict_valid <= !verdict_valid;
          @(negedge clk);
          count++;
        end
        verdict_valid <= 1'b0;
      end

      wait_measure(1'b1, reached);
      if (!reached) begin
        abandon($sformatf("measure never rose for bit %0d", bit_index));
        return;
      end

      if (start_kicked && bit_index == 1) begin
        start <= 1'b1;
        cycles(2);
        start <= 1'b0;
        cycles(6);
        if (measure !== 1'b1) fail("measure fell on a start edge during the search");
      end

      // measure, then strobe the verdict
      cycles(2);
      above <= icc_lagged > TARGET;
      @(negedge clk);
      verdict_valid <= 1'b1;
      if (quick_strobe) begin
        cycles(1);
        verdict_valid <= 1'b0;
        cycles(1);
        above <= !above;
        verdict_valid <= 1'b1;
      end
      reached = 0;
      count = 0;
      while (count < hold_cycles || (!reached && count < hold_cycles + 6)) begin
        if (count == hold_cycles) verdict_valid <= 1'b0;
        @(negedge clk);
        count++;
        if (measure === 1'b0) reached = 1;
      end
      verdict_valid <= 1'b0;
      if (!reached) begin
        abandon($sformatf("the verdict for bit %0d was not taken", bit_index));
        return;
      end

      if (second_strobe) begin
        cycles(1);
        strobe(!above, 2);
      end
    end

    count = 0;
    while (done !== 1'b1 && count < WAIT_LIMIT) begin
      @(negedge clk);
      count++;
    end
    if (done !== 1'b1) begin
      abandon("done never rose");
      return;
    end
    code = trim;

    if (code !== best_code[index])
      fail($sformatf("code %b, exhaustive search gives %b", code, best_code[index]));

    // keep start high and check that the result holds
    if (start_kept) begin
      repeat (300) begin
        @(negedge clk);
        if (done !== 1'b1 || trim !== code || measure !== 1'b0)
          fail($sformatf("start held high: trim %b measure %b done %b after done", trim, measure, done));
      end
      start <= 1'b0;
      cycles(10);
      if (done !== 1'b1 || trim !== code) fail("result lost when start fell");
    end
  endtask

  function automatic string die_label(input int index);
    return $sformatf("skew %+.3f", die_skew(index));
  endfunction

  function automatic string result(input int index, input logic [3:0] code);
    return $sformatf(" (%s, code %b, exhaustive %b, IC1 %.1f uA)", die_label(index), code, best_code[index],
                     die_icc[index] * 1e6);
  endfunction

  function automatic int die_with_skew(input real skew);
    return $rtoi((skew - FIRST_SKEW) / SKEW_STEP + 0.5);
  endfunction

  // cases
  initial begin
    logic [3:0] code;
    bit reached;
    int low_end, high_end, below, beyond;
    int chosen [4];

    $timeformat(-9, 0, " ns", 0);
    vdd = 1.2;
    vcc = 1.2;
    temp_c = 27.0;
    freq_hz = 28e9;
    pin_dbm = -40.0;
    plain_tester();

    // try all sixteen codes on each die and keep the largest whose IC1 is not above the target
    probing = 1'b1;
    for (int c = 0; c < 16; c++) begin
      probe_code = c;
      #1;
      for (int i = 0; i < DIES; i++) begin
        if (c == 0) best_code[i] = 4'b0000;
        if (die_icc[i] <= TARGET) best_code[i] = c;
        if (c == 0) die_icc_low[i] = die_icc[i];
        if (c == 15) die_icc_high[i] = die_icc[i];
      end
    end
    probing = 1'b0;
    #1;

    begin_case("reset");
    cycles(2);
    apply_reset(3);
    repeat (100) begin
      @(negedge clk);
      check_idle("idle after reset");
    end
    end_case(" (trim 1000, measure 0, done 0 during and after reset)");

    begin_case("verdicts_while_idle");
    strobe(1'b1, 2);
    cycles(4);
    strobe(1'b0, 2);
    cycles(4);
    strobe(1'b1, 40);
    repeat (SETTLE + 20) begin
      @(negedge clk);
      check_idle("idle with verdicts and no start");
    end
    end_case("");

    // search every die with a well-behaved tester
    for (int i = 0; i < DIES; i++) begin
      begin_case($sformatf("search_%0d", i));
      search(i, code);
      end_case(result(i, code));
    end

    begin_case("range");
    for (int i = 0; i < DIES; i++)
      if (!(die_icc_low[i] > 0.0 && die_icc_low[i] < die_icc_high[i] && die_icc_high[i] < 10e-3))
        fail($sformatf("%s: IC1 of %g A at 0000 and %g A at 1111", die_label(i), die_icc_low[i], die_icc_high[i]));
    low_end = 0;
    high_end = 0;
    below = 0;
    beyond = 0;
    for (int i = 0; i < DIES; i++) begin
      if (best_code[i] == 4'b0000) low_end++;
      if (best_code[i] == 4'b1111) high_end++;
      if (best_code[i] != 4'b0000 && best_code[i] != 4'b1111 && die_skew(i) < -0.01) below++;
      if (best_code[i] != 4'b0000 && best_code[i] != 4'b1111 && die_skew(i) > 0.01) beyond++;
    end
    if (low_end == 0) fail("no die whose code is 0000");
    if (high_end == 0) fail("no die whose code is 1111");
    if (below == 0 || beyond == 0) fail("no skewed die inside the range on one side");
    end_case($sformatf(" (%0d dies at 0000, %0d at 1111, %0d slow and %0d fast inside the range)",
                       low_end, high_end, below, beyond));

    // misbehaving testers on four dies inside the range
    chosen[0] = die_with_skew(-0.125);
    chosen[1] = die_with_skew(0.0);
    chosen[2] = die_with_skew(0.1);
    chosen[3] = die_with_skew(0.2);

    for (int k = 0; k < 4; k++) begin
      plain_tester();
      hold_cycles = 100;
      begin_case($sformatf("held_verdict_%0d", k));
      search(chosen[k], code);
      end_case(result(chosen[k], code));
    end

    for (int k = 0; k < 4; k++) begin
      plain_tester();
      early_strobe = 1;
      begin_case($sformatf("early_verdict_%0d", k));
      search(chosen[k], code);
      end_case(result(chosen[k], code));
    end

    for (int k = 0; k < 4; k++) begin
      plain_tester();
      strobe_to_measure = 1;
      begin_case($sformatf("verdicts_up_to_measure_%0d", k));
      search(chosen[k], code);
      end_case(result(chosen[k], code));
    end

    for (int k = 0; k < 4; k++) begin
      plain_tester();
      quick_strobe = 1;
      begin_case($sformatf("double_verdict_%0d", k));
      search(chosen[k], code);
      end_case(result(chosen[k], code));
    end

    for (int k = 0; k < 2; k++) begin
      plain_tester();
      second_strobe = 1;
      begin_case($sformatf("late_double_verdict_%0d", k));
      search(chosen[2 * k + 1], code);
      end_case(result(chosen[2 * k + 1], code));
    end

    for (int k = 0; k < 2; k++) begin
      plain_tester();
      start_kept = 1;
      begin_case($sformatf("start_held_%0d", k));
      search(chosen[k + 1], code);
      end_case(result(chosen[k + 1], code));
    end

    for (int k = 0; k < 2; k++) begin
      plain_tester();
      start_kicked = 1;
      begin_case($sformatf("start_during_search_%0d", k));
      search(chosen[2 * k], code);
      end_case(result(chosen[2 * k], code));
    end
    plain_tester();

    begin_case("verdicts_after_done");
    search(chosen[3], code);
    strobe(1'b1, 2);
    cycles(4);
    strobe(1'b0, 2);
    repeat (SETTLE + 20) begin
      @(negedge clk);
      if (done !== 1'b1 || trim !== code || measure !== 1'b0)
        fail($sformatf("after done: trim %b measure %b done %b", trim, measure, done));
    end
    end_case(result(chosen[3], code));

    // reset while the word settles, then while a verdict is awaited
    begin_case("reset_while_settling");
    choose_die(chosen[0]);
    start <= 1'b1;
    cycles(2);
    start <= 1'b0;
    wait_measure(1'b1, reached);
    strobe(1'b1, 2);
    cycles(20);
    apply_reset(3);
    repeat (SETTLE + 20) begin
      @(negedge clk);
      check_idle("idle after reset");
    end
    search(chosen[0], code);
    end_case(result(chosen[0], code));

    begin_case("reset_while_measuring");
    choose_die(chosen[2]);
    start <= 1'b1;
    cycles(2);
    start <= 1'b0;
    repeat (2) begin
      wait_measure(1'b1, reached);
      cycles(2);
      strobe(icc_lagged > TARGET, 2);
      cycles(4);
    end
    wait_measure(1'b1, reached);
    apply_reset(3);
    repeat (SETTLE + 20) begin
      @(negedge clk);
      check_idle("idle after reset");
    end
    search(chosen[2], code);
    end_case(result(chosen[2], code));

    // start high through a reset is no rising edge
    begin_case("reset_with_start_held");
    choose_die(chosen[1]);
    start <= 1'b1;
    cycles(2 * SETTLE);
    apply_reset(3);
    repeat (2 * SETTLE) begin
      @(negedge clk);
      check_idle("start held through reset");
    end
    start <= 1'b0;
    cycles(4);
    search(chosen[1], code);
    end_case(result(chosen[1], code));

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
