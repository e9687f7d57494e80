// The quadrature loop of the logic with its q_sign synchroniser, on single-bit ports for d_cosim.
`timescale 1ps/1ps
module quad_logic (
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
  output logic gave_up         // bench only: a third move or thirteen strobes without settling
);
  localparam int MOVES   = 2;   // moves allowed after code 16
  localparam int STROBES = 13;  // strobes after the first load, the twelfth reads the end of a third round

  logic       q_sign_sync;
  logic [4:0] qcode;
  logic       qload_before;
  logic [4:0] loaded;
  logic [2:0] loads;
  logic       strobe_before;
  logic [3:0] strobes;

  sync_bit q_sign_synchroniser (.clk(clk_sys), .rst_n(rst_n), .in(q_sign), .out(q_sign_sync));

  // run of two and two decisions of settling, so the code can move every 48 ns at a 12 ns strobe
  quad_loop quadrature (
    .clk_sys, .rst_n, .enable(1'b1), .restart(1'b0),
    .run_length(4'd2), .settle(8'd2), .trial_interval(16'd256),
    .override(1'b0), .override_code(5'd16), .q_sign(q_sign_sync),
    .strobe_q, .qcode, .qload, .settled
  );

  assign {qcode4, qcode3, qcode2, qcode1, qcode0} = qcode;

  // LOAD COUNT
  // Two moves and the reversal that settles the loop reach a null up to two codes from 16, as the
  // 200 ns stop of the first bench did. A run that needs more ends at its third move, and one whose
  // signs keep alternating ends after three rounds of strobes.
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
      if (strobe_q && !strobe_before && loads != 0 && strobes != 4'd15)
        strobes <= strobes + 4'd1;
      if (qload != qload_before) begin
        loaded <= qcode;
        if (loads != 3'd7)
          loads <= loads + 3'd1;
      end
    end
  end

  // A reversal upward loads the upper code after settled rises, and done waits for it: one cycle
  // after the toggle, which covers the capture and six output periods.
  assign done    = settled && qcode == loaded && qload == qload_before;
  assign gave_up = !settled && (loads > MOVES + 1 || strobes >= STROBES);
endmodule
