// Counts falling FB edges in a window of 64 or 256 REF periods and hands the count to clk_sys.
module window_counter (
  input  logic       clk_sys,
  input  logic       rst_n,
  input  logic       fb_clk,
  input  logic       start,        // opens a window, ignored while busy
  input  logic       long_window,  // 256 REF periods, else 64
  output logic       busy,
  output logic       done,         // one clk_sys cycle, count valid
  output logic       timed_out,    // with done: no feedback within twice the window
  output logic [9:0] count
);
  // FB DOMAIN
  // The gate is launched on a clk_sys rising edge, which lies near the FB rising edge in lock,
  // so sampling it on the FB falling edge sits half an FB period from either gate edge.
  logic       gate;
  logic       gate_fb1, gate_fb2, gate_fb3;
  logic [9:0] count_fb;
  logic       done_toggle;

  always_ff @(negedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      gate_fb1    <= 1'b0;
      gate_fb2    <= 1'b0;
      gate_fb3    <= 1'b0;
      count_fb    <= '0;
      done_toggle <= 1'b0;
    end else begin
      gate_fb1 <= gate;
      gate_fb2 <= gate_fb1;
      gate_fb3 <= gate_fb2;
      if (gate_fb2 && !gate_fb3)
        count_fb <= 10'd1;
      else if (gate_fb2 && count_fb != 10'h3ff)
        count_fb <= count_fb + 10'd1;
      if (gate_fb3 && !gate_fb2)
        done_toggle <= ~done_toggle;
    end
  end

  // CLK_SYS DOMAIN
  logic       toggle_sync, toggle_seen;
  logic       open_phase;
  logic [8:0] timer;
  logic [8:0] gate_cycles;

  sync_bit toggle_synchroniser (.clk(clk_sys), .rst_n, .in(done_toggle), .out(toggle_sync));

  assign gate_cycles = long_window ? 9'd128 : 9'd32;

  always_ff @(posedge clk_sys or negedge rst_n) begin
    if (!rst_n) begin
      gate        <= 1'b0;
      busy        <= 1'b0;
      open_phase  <= 1'b0;
      timer       <= '0;
      toggle_seen <= 1'b0;
      done        <= 1'b0;
      timed_out   <= 1'b0;
      count       <= '0;
    end else begin
      done <= 1'b0;
      if (!busy) begin
        if (start) begin
          gate        <= 1'b1;
          busy        <= 1'b1;
          open_phase  <= 1'b1;
          timer       <= 9'd1;
          toggle_seen <= toggle_sync;
          timed_out   <= 1'b0;
        end
      end else begin
        timer <= timer + 9'd1;
        if (open_phase && timer == gate_cycles) begin
          gate       <= 1'b0;
          open_phase <= 1'b0;
        end

        // count read once frozen, or zero after twice the window
        if (!open_phase && toggle_sync != toggle_seen) begin
          count <= count_fb;
          done  <= 1'b1;
          busy  <= 1'b0;
        end else if (timer == {gate_cycles[7:0], 1'b0}) begin
          gate       <= 1'b0;
          open_phase <= 1'b0;
          count      <= '0;
          timed_out  <= 1'b1;
          done       <= 1'b1;
          busy       <= 1'b0;
        end
      end
    end
  end
endmodule
