// Sign-sign loop on the Q interpolator code with its comparator strobe and load toggle.
module quad_loop (
  input  logic        clk_sys,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        restart,         // pulse: load code 16 again before the loop runs
  input  logic [3:0]  run_length,      // equal signs before a move
  input  logic [7:0]  settle,          // decisions ignored after each load
  input  logic [3:0]  hold_runs,       // runs' worth of decisions without a move that settle a code
  input  logic [15:0] trial_interval,  // decisions between trials of the code below
  input  logic        override,
  input  logic [4:0]  override_code,
  input  logic        q_sign,          // synchronised, high when Q lags
  output logic        strobe_q,
  output logic [4:0]  qcode,
  output logic        qload,
  output logic        settled
);
  typedef enum logic [2:0] {
    START   = 3'd0,
    SEARCH  = 3'd1,
    HOLD    = 3'd2,
    TRIAL   = 3'd3,
    MANUAL  = 3'd4
  } state_t;

  state_t      state;
  logic        strobe_phase;
  logic        load_pending;
  logic [7:0]  wait_count;
  logic [3:0]  run;
  logic        run_sign;
  logic        moved;
  logic        moved_down;
  logic [15:0] trial_timer;
  logic        decision;
  logic        decided;       // a run of equal signs just completed
  logic        decided_down;
  logic [7:0]  held;          // counted decisions in SEARCH since the last load
  logic        held_out;      // the code has been held long enough without a run

  // STROBE
  // A register toggling on clk_sys strobes every 32 ns, so each decision is sampled exactly
  // once, two cycles after its strobe edge.
  assign decision = enable && strobe_phase && !load_pending;

  // RUNS OF EQUAL SIGNS
  assign decided = decision && wait_count == 0 &&
                   ((run != 0 && run_sign == q_sign) ? (run + 4'd1 >= run_length)
                                                     : (run_length <= 4'd1));
  assign decided_down = q_sign;

  // HELD CODE
  // A null inside the comparator's own kick on the detector reads alternating signs and never
  // completes a run, so a code held for hold_runs runs' worth of decisions settles as well.
  assign held_out = decision && wait_count == 0 && !decided && hold_runs != 0 &&
                    held + 8'd1 >= hold_runs * run_length;

  always_ff @(posedge clk_sys or negedge rst_n) begin
    if (!rst_n) begin
      state        <= START;
      strobe_q     <= 1'b0;
      strobe_phase <= 1'b0;
      load_pending <= 1'b0;
      wait_count   <= '0;
      run          <= '0;
      run_sign     <= 1'b0;
      moved        <= 1'b0;
      moved_down   <= 1'b0;
      trial_timer  <= '0;
      held         <= '0;
      qcode        <= 5'd16;
      qload        <= 1'b0;
      settled      <= 1'b0;
    end else begin
      strobe_phase <= ~strobe_phase;
      strobe_q     <= enable ? ~strobe_phase : 1'b0;

      // the load toggles one cycle after the code, so the units capture a settled word
      if (load_pending) begin
        qload        <= ~qload;
        load_pending <= 1'b0;
        wait_count   <= settle;
        run          <= '0;
      end

      if (load_pending || state != SEARCH)
        held <= '0;
      else if (decision && wait_count == 0 && held != 8'hff)
        held <= held + 8'd1;

      if (decision) begin
        if (wait_count != 0) begin
          wait_count <= wait_count - 8'd1;
        end else if (run != 0 && run_sign == q_sign) begin
          run <= decided ? 4'd0 : run + 4'd1;
        end else begin
          run_sign <= q_sign;
          run      <= decided ? 4'd0 : 4'd1;
        end
      end

      if (restart) begin
        state <= START;
      end else if (override && state != MANUAL) begin
        state   <= MANUAL;
        settled <= 1'b0;
      end else begin
        case (state)
          // code 16 into both units before any decision counts
          START: if (enable && !load_pending) begin
            qcode        <= 5'd16;
            load_pending <= 1'b1;
            moved        <= 1'b0;
            settled      <= 1'b0;
            state        <= SEARCH;
          end

          SEARCH: if (decided) begin
            if (moved && moved_down != decided_down) begin
              // dither found: hold the upper code of the pair
              settled     <= 1'b1;
              trial_timer <= trial_interval;
              state       <= HOLD;
              if (!decided_down && qcode != 5'd31) begin
                qcode        <= qcode + 5'd1;
                load_pending <= 1'b1;
              end
            end else if (decided_down ? qcode != 5'd0 : qcode != 5'd31) begin
              qcode        <= decided_down ? qcode - 5'd1 : qcode + 5'd1;
              load_pending <= 1'b1;
              moved        <= 1'b1;
              moved_down   <= decided_down;
            end
          end else if (held_out) begin
            // held without a run, so settle on this code
            settled     <= 1'b1;
            trial_timer <= trial_interval;
            state       <= HOLD;
          end

          // upper code held; a rising null shows as a run of up, a falling one only on trial
          HOLD: begin
            if (decision && trial_timer != 0)
              trial_timer <= trial_timer - 16'd1;
            if (decided && !decided_down) begin
              settled <= 1'b0;
              state   <= SEARCH;
              if (qcode != 5'd31) begin
                qcode        <= qcode + 5'd1;
                load_pending <= 1'b1;
                moved        <= 1'b1;
                moved_down   <= 1'b0;
              end
            end else if (trial_timer == 0 && trial_interval != 0 && qcode != 5'd0 &&
                         !load_pending) begin
              qcode        <= qcode - 5'd1;
              load_pending <= 1'b1;
              state        <= TRIAL;
            end
          end

          TRIAL: if (decided) begin
            if (!decided_down) begin
              qcode        <= qcode + 5'd1;
              load_pending <= 1'b1;
              trial_timer  <= trial_interval;
              state        <= HOLD;
            end else begin
              settled <= 1'b0;
              state   <= SEARCH;
              moved   <= 1'b1;
              moved_down <= 1'b1;
              if (qcode != 5'd0) begin
                qcode        <= qcode - 5'd1;
                load_pending <= 1'b1;
              end
            end
          end

          MANUAL: begin
            if (!override) begin
              state <= SEARCH;
              moved <= 1'b0;
            end else if (qcode != override_code && !load_pending) begin
              qcode        <= override_code;
              load_pending <= 1'b1;
            end
          end

          default: state <= START;
        endcase
      end
    end
  end
endmodule
