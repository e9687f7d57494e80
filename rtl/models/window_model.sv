// Real-number model of the V_HI and V_LO window comparators on VCTRL.
`timescale 1ps/1fs
module window_model (
  input  logic        strobe_w,
  input  logic [63:0] vctrl_bits,
  output logic        v_hi,
  output logic        v_lo
);
  localparam real DECISION = 1000.0;  // ps from the strobe edge to the latched flags

  real vlo, vhi;

  always @(posedge strobe_w) begin
    v_hi <= #(DECISION) ($bitstoreal(vctrl_bits) > vhi);
    v_lo <= #(DECISION) ($bitstoreal(vctrl_bits) < vlo);
  end
endmodule
