// The quadrature loop of the logic with its q_sign synchroniser, on single-bit ports for d_cosim.
`timescale 1ps/1ps
module quad_logic #(
  parameter int RUN_LENGTH = 2,   // equal signs before a move
  parameter int SETTLE     = 2,   // decisions ignored after each load
  parameter int HOLD_RUNS  = 3,   // runs' worth of decisions without a move that settle a code
  parameter int MOVES      = 5,   // moves allowed after code 16
  parameter int ROUNDS     = 3,   // rounds of strobes that one code may hold without a move
  parameter int START_CODE = 4    // Q unit's start code, on the pins until the loop starts
) (
  input  logic clk_sys,
  input  logic rst_n,
  input  logic q_sign,
  output logic strobe_q,
  output logic qcode4,
  output logic qcode3,
  output logic qcode2,
  output logic qcode1,
  output logic qcode0,
  output logic qload,
  output logic settled,
  output logic done,           // bench only: settled, and the held code is in both units
  output logic gave_up         // bench only: a move past MOVES, or a code held ROUNDS rounds unsettled
);
  localparam int LAST_STROBE = ROUNDS * (SETTLE + RUN_LENGTH);

  logic       q_sign_sync;
  logic [4:0] qcode;
  logic       qload_before;
  logic [4:0] loaded;
  logic [3:0] loads;
  logic       strobe_before;
  logic [7:0] strobes;
  logic       started;

  sync_bit q_sign_synchroniser (.clk(clk_sys), .rst_n(rst_n), .in(q_sign), .out(q_sign_sync));

  quad_loop quadrature (
    .clk_sys, .rst_n, .enable(1'b1), .restart(1'b0),
    .run_length(4'(RUN_LENGTH)), .settle(8'(SETTLE)), .hold_runs(4'(HOLD_RUNS)),
    .trial_interval(16'd256),
    .override(1'b0), .override_code(5'd16), .q_sign(q_sign_sync),
    .strobe_q, .qcode, .qload, .settled
  );

  // START CODE ON THE PINS
  // The pins carry the Q unit's start code until the loop takes its first cycle, a cycle before the
  // first load. A unit whose LOAD synchroniser starts up with a false toggle then takes its start
  // code again instead of 16, and the start check still sees it move at the first load.
  always_ff @(posedge clk_sys or negedge rst_n)
    if (!rst_n)
      started <= 1'b0;
    else
      started <= 1'b1;

  assign {qcode4, qcode3, qcode2, qcode1, qcode0} = started ? qcode : 5'(START_CODE);

  // LOAD AND STROBE COUNTS
  // Loads are counted from the first, and strobes from the last load. The loop settles on a code
  // held for HOLD_RUNS runs, well inside ROUNDS rounds, so a run that neither moves nor settles
  // there ends as a failure.
  always_ff @(posedge clk_sys or negedge rst_n) begin
    if (!rst_n) begin
      qload_before  <= 1'b0;
      loaded        <= 5'd16;
      loads         <= '0;
      strobe_before <= 1'b0;
      strobes       <= '0;
    end else begin
      qload_before  <= qload;
      strobe_before <= strobe_q;
      if (qload != qload_before) begin
        loaded  <= qcode;
        strobes <= '0;
        if (loads != 4'd15)
          loads <= loads + 4'd1;
      end else if (strobe_q && !strobe_before && loads != 0 && strobes != 8'd255) begin
        strobes <= strobes + 8'd1;
      end
    end
  end

  // A reversal upward loads the upper code after settled rises, and done waits for it: one cycle
  // after the toggle, which covers the capture and several output periods.
  assign done    = settled && qcode == loaded && qload == qload_before;
  assign gave_up = !settled && (loads > MOVES + 1 || strobes >= LAST_STROBE);
endmodule
