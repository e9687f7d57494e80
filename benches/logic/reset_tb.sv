// Reset test: every output of the logic known after reset, with FB absent and the comparators unknown.
`timescale 1ps/1fs
module reset_tb;
  logic clk_sys = 1'b0, rst_n = 1'b0, fb_clk = 1'b0;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0] paddr = '0;
  logic [31:0] pwdata = '0, prdata;
  logic pready, pslverr;
  logic [4:0] band, qcode;
  logic qload, cp_en, preset, pd, strobe_q, strobe_w;
  logic q_sign = 1'bx, v_hi = 1'bx, v_lo = 1'bx;

  always #8000 clk_sys = ~clk_sys;

  easyquad_logic dut (
    .clk_sys, .rst_n, .fb_clk, .band, .qcode, .qload, .cp_en, .preset, .pd, .strobe_q, .strobe_w,
    .q_sign, .v_hi, .v_lo, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr
  );

  // every output bit, in one vector
  wire [52:0] outputs = {band, qcode, qload, cp_en, preset, pd, strobe_q, strobe_w, prdata, pready, pslverr};
  logic [52:0] unknown = '0;
  integer cycle, bit_index, count;

  initial begin
    @(posedge clk_sys);

    // from inside reset; 3000 cycles (48 us) cover the bias wait, the first window and its time-out
    for (cycle = 0; cycle < 3000; cycle = cycle + 1) begin
      @(negedge clk_sys);
      if (cycle == 3) rst_n = 1'b1;
      for (bit_index = 0; bit_index < 53; bit_index = bit_index + 1)
        if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) unknown[bit_index] = 1'b1;
      if (cycle == 200) begin
        psel = 1'b1; paddr = 8'h04;
      end
      if (cycle == 201) psel = 1'b0;
    end
    count = 0;
    for (bit_index = 0; bit_index < 53; bit_index = bit_index + 1)
      if (unknown[bit_index]) count = count + 1;
    $display("reset_state = %0d", dut.control.state_code);
    $display("unknown_outputs = %0d", count);
    $finish;
  end
endmodule
