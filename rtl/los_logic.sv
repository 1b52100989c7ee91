`timescale 1ns/1ps

module los_logic #(
  parameter int ASSERT_COUNT = 8,
  parameter int DEASSERT_COUNT = 4,
  parameter int HOLD_RESET = 8,
  parameter int HOLD_PD = 48
) (
  input  logic       refclk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       squelch,
  input  logic [1:0] los_level,
  input  logic       cmp,
  output logic       los,
  output logic       squelch_on,
  output logic       pd_on,
  output logic [2:0] level
);

  localparam int LONGEST_RUN = ASSERT_COUNT > DEASSERT_COUNT ? ASSERT_COUNT : DEASSERT_COUNT;
  localparam int LONGEST_HOLD = HOLD_PD > HOLD_RESET ? HOLD_PD : HOLD_RESET;
  localparam int RUN_WIDTH = $clog2(LONGEST_RUN);
  localparam int HOLD_WIDTH = $clog2(LONGEST_HOLD + 1);

  // power-down reaches the analog part without the clock
  assign pd_on = pd;

  // reset and wake-up synchronisers on the free-running clock
  // rst_n and pd stop the core at once. The core leaves reset two refclk edges after the later of
  // them ends and gets its first clock edge one cycle later, so no core edge meets the release.
  logic [1:0] reset_sync;
  logic [1:0] wake_sync;
  logic       sleep_request;
  logic       awake;
  logic       woke_from_pd;

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign sleep_request = pd | ~rst_n;

  always_ff @(posedge refclk or posedge sleep_request)
    if (sleep_request) wake_sync <= '0;
    else               wake_sync <= {wake_sync[0], 1'b1};

  assign awake = wake_sync[1];

  // a sleep seen after reset was released is a power-down, which takes the long hold
  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n)                        woke_from_pd <= 1'b0;
    else if (!awake && reset_sync[1])  woke_from_pd <= 1'b1;

  // core clock, stopped while asleep
  logic core_clock;

  los_clock_gate clock_gate (
    .clock       (refclk),
    .enable      (awake),
    .gated_clock (core_clock)
  );

  // input synchronisers
  logic [1:0] cmp_sync;
  logic [1:0] squelch_sync;
  logic [1:0][1:0] level_sync;
  logic [1:0] level_previous;

  always_ff @(posedge core_clock or negedge awake)
    if (!awake) begin
      cmp_sync       <= '0;
      squelch_sync   <= '0;
      level_sync[0]  <= '0;
      level_sync[1]  <= '0;
      level_previous <= '0;
    end else begin
      cmp_sync       <= {cmp_sync[0], cmp};
      squelch_sync   <= {squelch_sync[0], squelch};
      level_sync[0]  <= los_level;
      level_sync[1]  <= level_sync[0];
      level_previous <= level_sync[1];
    end

  // level select, taken once two samples agree so that a skewed bus change never shows
  always_ff @(posedge core_clock or negedge awake)
    if (!awake)
      level <= '0;
    else if (level_sync[1] == level_previous)
      level <= {&level_sync[1], level_sync[1][1], |level_sync[1]};

  // hold after wake-up
  logic [HOLD_WIDTH-1:0] hold_count;
  logic [HOLD_WIDTH-1:0] hold_length;
  logic                  holding;

  assign hold_length = woke_from_pd ? HOLD_WIDTH'(HOLD_PD) : HOLD_WIDTH'(HOLD_RESET);
  assign holding = hold_count < hold_length;

  always_ff @(posedge core_clock or negedge awake)
    if (!awake)       hold_count <= '0;
    else if (holding) hold_count <= hold_count + 1'b1;

  // glitch filter
  // run counts the consecutive samples that disagree with los
  logic [RUN_WIDTH-1:0] run;
  logic                 disagree;
  logic [RUN_WIDTH-1:0] run_last;

  assign disagree = los ? cmp_sync[1] : ~cmp_sync[1];
  assign run_last = los ? RUN_WIDTH'(DEASSERT_COUNT - 1) : RUN_WIDTH'(ASSERT_COUNT - 1);

  always_ff @(posedge core_clock or negedge awake)
    if (!awake) begin
      run <= '0;
      los <= 1'b1;
    end else if (holding || !disagree) begin
      run <= '0;
    end else if (run == run_last) begin
      run <= '0;
      los <= ~los;
    end else begin
      run <= run + 1'b1;
    end

  always_ff @(posedge core_clock or negedge awake)
    if (!awake) squelch_on <= 1'b1;
    else        squelch_on <= holding | (squelch_sync[1] & los);

endmodule

// Synthesis instantiates the kit's latch-based gate, which OpenSTA checks against refclk. The kit
// marks sg13g2_lgcp_1 dont_use, which keeps the mapper from choosing it but leaves this instance.
// Simulation of the RTL takes the same latch and AND, so it needs no cell model.
module los_clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated_clock
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (
    .CLK  (clock),
    .GATE (enable),
    .GCLK (gated_clock)
  );
`else
  logic enable_latched;

  always_latch
    if (!clock) enable_latched <= enable;

  assign gated_clock = clock & enable_latched;
`endif

endmodule
