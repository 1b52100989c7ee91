`timescale 1ns/1ps

module los_logic_tb;

  localparam int ASSERT_COUNT = 8;
  localparam int DEASSERT_COUNT = 4;
  localparam int HOLD_RESET = 8;
  localparam int HOLD_PD = 48;
  localparam real PERIOD = 10.0;
  localparam int RANDOM_STEPS = 3000;
  localparam int REPORTED = 20;

  logic       refclk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic       squelch = 1'b0;
  logic [1:0] los_level = 2'd0;
  logic       cmp = 1'b0;
  wire        los;
  wire        squelch_on;
  wire        pd_on;
  wire  [2:0] level;

  los_logic dut (
    .refclk     (refclk),
    .rst_n      (rst_n),
    .pd         (pd),
    .squelch    (squelch),
    .los_level  (los_level),
    .cmp        (cmp),
    .los        (los),
    .squelch_on (squelch_on),
    .pd_on      (pd_on),
    .level      (level)
  );

  always #(PERIOD / 2) refclk = ~refclk;

  // reference model
  // Time is counted in refclk edges. The core runs once both rst_n and pd have been inactive at two
  // edges, and its inputs are seen two of its own edges after they are sampled.
  int reset_age = 0;
  int wake_age = 0;
  bit long_hold = 1'b0;
  int hold_left = 0;
  int high_run = 0;
  int low_run = 0;
  bit model_los = 1'b1;
  bit model_squelch_on = 1'b1;
  bit [2:0] model_level = 3'b000;
  int cmp_samples[4];
  int squelch_samples[4];
  int level_samples[4];

  function automatic bit [2:0] thermometer(input int value);
    return 3'((1 << value) - 1);
  endfunction

  task automatic fall_asleep();
    wake_age = 0;
    model_los = 1'b1;
    model_squelch_on = 1'b1;
    model_level = 3'b000;
  endtask

  task automatic wake_up();
    hold_left = long_hold ? HOLD_PD : HOLD_RESET;
    high_run = 0;
    low_run = 0;
    for (int age = 0; age < 4; age++) begin
      cmp_samples[age] = 0;
      squelch_samples[age] = 0;
      level_samples[age] = 0;
    end
  endtask

  task automatic core_edge();
    bit holding;
    bit seen_cmp;
    bit seen_squelch;

    for (int age = 3; age > 0; age--) begin
      cmp_samples[age] = cmp_samples[age - 1];
      squelch_samples[age] = squelch_samples[age - 1];
      level_samples[age] = level_samples[age - 1];
    end
    cmp_samples[0] = int'(cmp);
    squelch_samples[0] = int'(squelch);
    level_samples[0] = int'(los_level);
    seen_cmp = cmp_samples[2] != 0;
    seen_squelch = squelch_samples[2] != 0;
    holding = hold_left > 0;

    model_squelch_on = holding || (seen_squelch && model_los);

    if (level_samples[2] == level_samples[3])
      model_level = thermometer(level_samples[2]);

    if (holding) begin
      hold_left--;
      high_run = 0;
      low_run = 0;
    end else begin
      high_run = seen_cmp ? high_run + 1 : 0;
      low_run = seen_cmp ? 0 : low_run + 1;
      if (model_los && high_run >= DEASSERT_COUNT) model_los = 1'b0;
      else if (!model_los && low_run >= ASSERT_COUNT) model_los = 1'b1;
    end
  endtask

  always @(posedge pd or negedge rst_n) begin
    if (!rst_n) begin
      reset_age = 0;
      long_hold = 1'b0;
    end
    fall_asleep();
  end

  always @(posedge refclk) begin
    bit was_awake;

    was_awake = wake_age >= 2;
    if (rst_n && !was_awake && reset_age >= 2) long_hold = 1'b1;
    if (rst_n && reset_age < 2) reset_age++;
    if (rst_n && !pd && wake_age < 2) begin
      wake_age++;
      if (wake_age == 2) wake_up();
    end
    if (was_awake) core_edge();
  end

  // checks
  int failures = 0;
  int checks = 0;

  task automatic check(input string moment);
    bit expected_los;
    bit expected_squelch_on;
    bit [2:0] expected_level;

    expected_los = wake_age >= 2 ? model_los : 1'b1;
    expected_squelch_on = wake_age >= 2 ? model_squelch_on : 1'b1;
    expected_level = wake_age >= 2 ? model_level : 3'b000;
    checks++;
    if (los !== expected_los || squelch_on !== expected_squelch_on || pd_on !== pd
        || level !== expected_level) begin
      failures++;
      if (failures <= REPORTED)
        $display("mismatch at %0.3f ns (%s): los %b/%b squelch_on %b/%b pd_on %b/%b level %b/%b",
                 $realtime, moment, los, expected_los, squelch_on, expected_squelch_on,
                 pd_on, pd, level, expected_level);
    end
  endtask

  always @(posedge refclk) begin
    #0.5;
    check("clock");
  end

  always @(pd or rst_n) begin
    #0.5;
    check("asynchronous");
  end

  // stimulus
  // Every input changes at least 1 ns away from a refclk edge, so each edge samples a known value
  // and a run held for k periods is sampled exactly k times.
  integer seed = 11;

  function automatic int pick(input int low, input int high);
    int span;
    span = high - low + 1;
    return low + (($random(seed) % span) + span) % span;
  endfunction

  task automatic realign();
    @(posedge refclk);
    #(pick(1000, 9000) / 1000.0);
  endtask

  task automatic early_in_cycle();
    @(posedge refclk);
    #(pick(1000, 3000) / 1000.0);
  endtask

  task automatic wait_samples(input int count);
    #(count * PERIOD);
  endtask

  task automatic run_cmp(input bit value, input int count);
    cmp = value;
    wait_samples(count);
  endtask

  task automatic chatter_cmp();
    early_in_cycle();
    cmp = ~cmp;
    #(pick(200, 5000) / 1000.0);
    cmp = ~cmp;
  endtask

  task automatic power_down(input int count);
    if (count == 0) begin
      early_in_cycle();
      pd = 1'b1;
      #(pick(200, 5000) / 1000.0);
      pd = 1'b0;
    end else begin
      pd = 1'b1;
      wait_samples(count);
      pd = 1'b0;
    end
  endtask

  task automatic reset(input int count);
    if (count == 0) begin
      early_in_cycle();
      rst_n = 1'b0;
      #(pick(200, 5000) / 1000.0);
      rst_n = 1'b1;
    end else begin
      rst_n = 1'b0;
      wait_samples(count);
      rst_n = 1'b1;
    end
  endtask

  task automatic directed();
    // release and first lock
    wait_samples(3);
    rst_n = 1'b1;
    run_cmp(1'b1, HOLD_RESET + DEASSERT_COUNT + 10);

    // glitches shorter than each filter
    for (int length = 1; length < ASSERT_COUNT; length++) begin
      run_cmp(1'b0, length);
      run_cmp(1'b1, 6);
    end
    run_cmp(1'b0, ASSERT_COUNT + 12);
    for (int length = 1; length < DEASSERT_COUNT; length++) begin
      run_cmp(1'b1, length);
      run_cmp(1'b0, 6);
    end
    run_cmp(1'b1, DEASSERT_COUNT + 8);

    // runs of exactly the filter lengths
    run_cmp(1'b0, ASSERT_COUNT);
    run_cmp(1'b1, DEASSERT_COUNT);
    run_cmp(1'b0, ASSERT_COUNT - 1);
    run_cmp(1'b1, 10);

    // squelch with and without signal
    squelch = 1'b1;
    run_cmp(1'b1, 6);
    run_cmp(1'b0, ASSERT_COUNT + 6);
    squelch = 1'b0;
    wait_samples(3);
    squelch = 1'b1;
    run_cmp(1'b1, DEASSERT_COUNT + 6);
    for (int length = 1; length < 4; length++) begin
      squelch = ~squelch;
      wait_samples(length);
    end
    squelch = 1'b0;

    // level select while running
    for (int value = 0; value < 4; value++) begin
      los_level = 2'(value);
      wait_samples(5);
    end
    los_level = 2'd1;
    wait_samples(1);
    los_level = 2'd2;
    run_cmp(1'b0, 3);
    los_level = 2'd0;
    run_cmp(1'b0, ASSERT_COUNT);

    // reset in the middle of each count
    run_cmp(1'b1, DEASSERT_COUNT - 1);
    reset(3);
    run_cmp(1'b1, HOLD_RESET + DEASSERT_COUNT + 6);
    run_cmp(1'b0, ASSERT_COUNT - 2);
    reset(1);
    run_cmp(1'b0, HOLD_RESET + 4);
    run_cmp(1'b1, HOLD_RESET + DEASSERT_COUNT + 6);

    // power-down in the middle of each count, and long enough to run out the hold
    squelch = 1'b1;
    run_cmp(1'b0, ASSERT_COUNT - 3);
    power_down(4);
    run_cmp(1'b0, 10);
    run_cmp(1'b1, HOLD_PD + DEASSERT_COUNT + 6);
    run_cmp(1'b0, ASSERT_COUNT + 4);
    run_cmp(1'b1, DEASSERT_COUNT - 1);
    power_down(HOLD_PD + 20);
    run_cmp(1'b1, HOLD_PD + DEASSERT_COUNT + 6);
    power_down(0);
    realign();
    run_cmp(1'b1, HOLD_PD + DEASSERT_COUNT + 6);
    squelch = 1'b0;

    // power-down and reset overlapping
    pd = 1'b1;
    wait_samples(5);
    rst_n = 1'b0;
    wait_samples(5);
    pd = 1'b0;
    wait_samples(5);
    rst_n = 1'b1;
    run_cmp(1'b1, HOLD_RESET + DEASSERT_COUNT + 6);
    rst_n = 1'b0;
    wait_samples(4);
    pd = 1'b1;
    wait_samples(1);
    rst_n = 1'b1;
    wait_samples(6);
    pd = 1'b0;
    run_cmp(1'b1, HOLD_PD + DEASSERT_COUNT + 6);
    reset(0);
    realign();
    run_cmp(1'b1, HOLD_RESET + DEASSERT_COUNT + 6);
  endtask

  task automatic random_steps();
    for (int step = 0; step < RANDOM_STEPS; step++) begin
      int choice;
      choice = pick(0, 99);
      if (choice < 55) begin
        run_cmp(~cmp, pick(1, ASSERT_COUNT + 4));
      end else if (choice < 65) begin
        chatter_cmp();
        realign();
      end else if (choice < 75) begin
        squelch = ~squelch;
        wait_samples(pick(1, 20));
      end else if (choice < 83) begin
        los_level = 2'(pick(0, 3));
        wait_samples(pick(1, 20));
      end else if (choice < 87) begin
        power_down(pick(0, 1) ? 0 : pick(1, HOLD_PD + 10));
        realign();
      end else if (choice < 90) begin
        reset(pick(0, 1) ? 0 : pick(1, 5));
        realign();
      end else begin
        realign();
        wait_samples(pick(1, 30));
      end
    end
  endtask

  initial begin
    realign();
    directed();
    random_steps();
    wait_samples(HOLD_PD + 20);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish(0);
  end

endmodule
