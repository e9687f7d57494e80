// The quadrature loop of the logic with its q_sign synchroniser, on single-bit ports for d_cosim.
`timescale 1ps/1ps
module quad_logic (
  input  logic clk_sys,
  input  logic rst_n,
  input  logic q_sign,
  input  logic preload,        // bench only: loads a wrong code into Q before reset ends
  output logic strobe_q,
  output logic qcode4,
  output logic qcode3,
  output logic qcode2,
  output logic qcode1,
  output logic qcode0,
  output logic qload,
  output logic settled
);
  localparam logic [4:0] WRONG_CODE = 5'd28;

  logic       q_sign_sync;
  logic [4:0] qcode;
  logic       loop_qload;

  sync_bit q_sign_synchroniser (.clk(clk_sys), .rst_n(rst_n), .in(q_sign), .out(q_sign_sync));

  // run of two and two decisions of settling, so the code can move every 48 ns at a 12 ns strobe
  quad_loop quadrature (
    .clk_sys, .rst_n, .enable(1'b1), .restart(1'b0),
    .run_length(4'd2), .settle(8'd2), .trial_interval(16'd256),
    .override(1'b0), .override_code(5'd16), .q_sign(q_sign_sync),
    .strobe_q, .qcode, .qload(loop_qload), .settled
  );

  // The loop drives code 16 from reset, so the pins carry a wrong code while reset is held, and the
  // preload toggle stays folded into QLOAD afterwards.
  assign {qcode4, qcode3, qcode2, qcode1, qcode0} = rst_n ? qcode : WRONG_CODE;
  assign qload = loop_qload ^ preload;
endmodule
