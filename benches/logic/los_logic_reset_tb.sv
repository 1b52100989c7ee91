`timescale 1ns/1ps

module los_logic_reset_tb;

  localparam real PERIOD = 10.0;

  logic       refclk = 1'b0;
  logic       rst_n = 1'bx;
  logic       pd = 1'b0;
  logic       squelch = 1'bx;
  logic [1:0] los_level = 2'bxx;
  logic       cmp = 1'bx;
  logic       clock_running = 1'b0;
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

  always #(PERIOD / 2) if (clock_running) refclk = ~refclk;

  int unknown_outputs = 0;
  int reset_checks = 0;

  task automatic check(input string moment);
    logic [5:0] outputs;
    outputs = {los, squelch_on, pd_on, level};
    reset_checks++;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
        unknown_outputs++;
        if (unknown_outputs <= 20)
          $display("unknown output at %0.3f ns (%s): los %b squelch_on %b pd_on %b level %b",
                   $realtime, moment, los, squelch_on, pd_on, level);
      end
  endtask

  task automatic check_cycles(input int count, input string moment);
    repeat (count) begin
      @(posedge refclk);
      #1;
      check(moment);
    end
  endtask

  initial begin
    // reset applied at power-up, inputs unknown and no clock edge yet
    #1;
    rst_n = 1'b0;
    #1;
    check("reset before any clock edge");
    pd = 1'b1;
    #1;
    check("reset and power-down before any clock edge");
    pd = 1'b0;
    #1;
    check("reset before any clock edge");

    // clock running in reset
    clock_running = 1'b1;
    check_cycles(4, "reset with the clock running");

    // release and run
    cmp = 1'b1;
    squelch = 1'b0;
    los_level = 2'd2;
    #3.3;
    rst_n = 1'b1;
    #0.5;
    check("release");
    check_cycles(100, "after the release");

    // reset applied while running
    #2.1;
    rst_n = 1'b0;
    #0.5;
    check("reset while running");
    check_cycles(3, "reset while running");
    #4.2;
    rst_n = 1'b1;
    check_cycles(100, "after the second release");

    // power-down while running
    #2.7;
    pd = 1'b1;
    #0.5;
    check("power-down");
    check_cycles(3, "power-down");
    #3.1;
    pd = 1'b0;
    check_cycles(100, "after power-down");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_checks = %0d", reset_checks);
    $finish(0);
  end

endmodule
