// Window comparator strobe and band tracking from the V_HI and V_LO flags.
module tracking (
  input  logic        clk_sys,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [7:0]  strobe_period,  // clk_sys cycles
  input  logic [3:0]  run_length,     // equal flags before a step
  input  logic [15:0] hold_off,       // clk_sys cycles after a step
  input  logic        v_hi,           // synchronised
  input  logic        v_lo,           // synchronised
  output logic        strobe_w,
  output logic        step_up,        // pulse: VCTRL below the window, more capacitance
  output logic        step_down       // pulse: VCTRL above the window, less capacitance
);
  localparam logic [7:0] STROBE_HIGH = 8'd4;
  localparam logic [7:0] SAMPLE_AT = 8'd5;  // strobe edge plus the two synchroniser flops

  logic [7:0]  phase;
  logic [15:0] hold_timer;
  logic [3:0]  run;
  logic        run_high;

  always_ff @(posedge clk_sys or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= '0;
      strobe_w   <= 1'b0;
      hold_timer <= '0;
      run        <= '0;
      run_high   <= 1'b0;
      step_up    <= 1'b0;
      step_down  <= 1'b0;
    end else begin
      step_up   <= 1'b0;
      step_down <= 1'b0;
      phase     <= (phase >= strobe_period - 8'd1) ? 8'd0 : phase + 8'd1;
      strobe_w  <= (phase < STROBE_HIGH) && (strobe_period > SAMPLE_AT);
      if (hold_timer != 0)
        hold_timer <= hold_timer - 16'd1;

      // runs of equal flags, none counted during the hold-off
      if (!enable || hold_timer != 0) begin
        run <= '0;
      end else if (phase == SAMPLE_AT) begin
        if (v_hi == v_lo) begin
          run <= '0;
        end else if (run != 0 && run_high == v_hi) begin
          if (run + 4'd1 >= run_length) begin
            run        <= '0;
            hold_timer <= hold_off;
            step_down  <= v_hi;
            step_up    <= v_lo;
          end else begin
            run <= run + 4'd1;
          end
        end else begin
          run_high <= v_hi;
          if (run_length <= 4'd1) begin
            hold_timer <= hold_off;
            step_down  <= v_hi;
            step_up    <= v_lo;
          end else begin
            run <= 4'd1;
          end
        end
      end
    end
  end
endmodule
