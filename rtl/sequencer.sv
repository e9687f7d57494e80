// Start-up sequence, band search, lock detection and the band register.
module sequencer (
  input  logic       clk_sys,
  input  logic       rst_n,
  input  logic       run,
  input  logic       recalibrate,     // pulse
  input  logic [3:0] tolerance,       // band search, counts of a 256-cycle window
  input  logic       track_up,        // pulse: one code more capacitance
  input  logic       track_down,      // pulse: one code less capacitance
  output logic       pd,
  output logic       preset,
  output logic       cp_en,
  output logic [4:0] band,
  output logic       locked,
  output logic       calibrated,
  output logic       search_failed,
  output logic       no_feedback,     // sticky until the next calibration
  output logic       lock_lost,       // pulse
  output logic       lock_timeout,    // sticky until the next calibration
  output logic       track_limit,     // pulse: tracking asked past either end
  output logic [3:0] state_code,
  output logic [9:0] last_count,

  // window counter
  output logic       window_start,
  output logic       window_long,
  input  logic       window_busy,
  input  logic       window_done,
  input  logic       window_timed_out,
  input  logic [9:0] window_count
);
  typedef enum logic [3:0] {
    OFF     = 4'd0,
    BIAS    = 4'd1,
    COARSE  = 4'd2,
    FINE    = 4'd3,
    STEP    = 4'd4,
    TIE     = 4'd9,
    LOCKING = 4'd5,
    LOCKED  = 4'd6,
    FAILED  = 4'd7,
    NO_FB   = 4'd8
  } state_t;

  localparam logic [6:0] BIAS_CYCLES = 7'd125;  // 2 us
  localparam logic [5:0] LOCK_WINDOW_LIMIT = 6'd63;
  localparam logic [2:0] BAND_SETTLE = 3'd5;    // cycles from a code change to the next window

  state_t             state;
  logic [6:0]         bias_timer;
  logic [2:0]         bit_index;
  logic               measuring;
  logic               step_first;
  logic [1:0]         steps;
  logic               step_up;       // stepping toward more capacitance
  logic signed [10:0] previous_error;
  logic [4:0]         previous_band;
  logic [2:0]         good_windows;
  logic [5:0]         lock_windows;
  logic [4:0]         band_before;
  logic               reuse;          // a fine window already counted the code that search kept
  logic [9:0]         reused_count;
  logic               fine_kept;
  logic [9:0]         fine_count;
  logic [9:0]         count;
  logic [2:0]         band_settle;
  logic               tie_second;
  logic signed [11:0] tie_sum_previous, tie_sum_current;
  logic [4:0]         tie_band;

  // COUNT ERRORS
  logic signed [10:0] error;
  logic [9:0]         target;
  logic [10:0]        error_magnitude, previous_magnitude;
  logic               within_tolerance;

  assign target = window_long ? 10'd256 : 10'd64;
  assign count = reuse ? reused_count : window_count;
  assign error = $signed({1'b0, count}) - $signed({1'b0, target});
  assign error_magnitude = error[10] ? 11'(-error) : 11'(error);
  assign previous_magnitude = previous_error[10] ? 11'(-previous_error) : 11'(previous_error);

  // sums over two windows, against twice the tolerance
  logic signed [11:0] tie_sum_final;
  logic [11:0]        tie_magnitude_previous, tie_magnitude_current;
  assign tie_sum_final = tie_sum_current + 12'(error);
  assign tie_magnitude_previous = tie_sum_previous[11] ? 12'(-tie_sum_previous) : 12'(tie_sum_previous);
  assign tie_magnitude_current = tie_sum_final[11] ? 12'(-tie_sum_final) : 12'(tie_sum_final);

  // OUTPUTS OF EACH STATE
  assign state_code = state;
  // The analog controls come from flip-flops, because a decode of several changing state bits
  // could pulse preset and short the filter to VMID.
  always_ff @(posedge clk_sys or negedge rst_n) begin
    if (!rst_n) begin
      pd     <= 1'b1;
      preset <= 1'b1;
      cp_en  <= 1'b0;
    end else begin
      pd     <= (state == OFF);
      preset <= !(state == LOCKING || state == LOCKED);
      cp_en  <= (state == LOCKING || state == LOCKED);
    end
  end
  assign locked = (state == LOCKED);
  assign window_long = (state == FINE || state == STEP || state == TIE || state == LOCKED);
  assign window_start = !window_busy && !measuring && !reuse && band_settle == 0 && band == band_before &&
                        (state == COARSE || state == FINE || state == STEP || state == TIE ||
                         state == LOCKING || state == LOCKED);

  // search result against the tolerance, taking the nearer of the last two codes
  logic       pick_previous;
  logic [4:0] chosen_band;
  logic [10:0] chosen_magnitude;
  assign pick_previous = !step_first && (previous_magnitude <= error_magnitude) &&
                         (previous_error[10] != error[10]) && error != 0;
  assign chosen_band = pick_previous ? previous_band : band;
  assign chosen_magnitude = pick_previous ? previous_magnitude : error_magnitude;
  assign within_tolerance = chosen_magnitude <= {7'd0, tolerance};

  always_ff @(posedge clk_sys or negedge rst_n) begin
    if (!rst_n) begin
      state          <= OFF;
      bias_timer     <= '0;
      bit_index      <= 3'd4;
      measuring      <= 1'b0;
      step_first     <= 1'b1;
      steps          <= '0;
      step_up        <= 1'b0;
      previous_error <= '0;
      previous_band  <= '0;
      good_windows   <= '0;
      lock_windows   <= '0;
      band_before    <= 5'd16;
      reuse          <= 1'b0;
      reused_count   <= '0;
      fine_kept      <= 1'b0;
      fine_count     <= '0;
      band_settle    <= '0;
      tie_second     <= 1'b0;
      tie_sum_previous <= '0;
      tie_sum_current  <= '0;
      tie_band       <= '0;
      band           <= 5'd16;
      calibrated     <= 1'b0;
      search_failed  <= 1'b0;
      no_feedback    <= 1'b0;
      lock_lost      <= 1'b0;
      lock_timeout   <= 1'b0;
      track_limit    <= 1'b0;
      last_count     <= '0;
    end else begin
      lock_lost   <= 1'b0;
      track_limit <= 1'b0;

      // the output register and the bank take a few cycles after every code change
      band_before <= band;
      if (band != band_before)
        band_settle <= BAND_SETTLE;
      else if (band_settle != 0)
        band_settle <= band_settle - 3'd1;

      if (window_start)
        measuring <= 1'b1;
      if (window_done) begin
        measuring  <= 1'b0;
        last_count <= window_count;
      end

      if (!run) begin
        state <= OFF;
        reuse <= 1'b0;
      end else if (recalibrate || state == OFF) begin
        state         <= BIAS;
        reuse         <= 1'b0;
        bias_timer    <= '0;
        calibrated    <= 1'b0;
        search_failed <= 1'b0;
        no_feedback   <= 1'b0;
        lock_timeout  <= 1'b0;
      end else begin
        case (state)
          BIAS: begin
            bias_timer <= bias_timer + 7'd1;
            if (bias_timer == BIAS_CYCLES - 7'd1) begin
              state      <= COARSE;
              fine_kept  <= 1'b0;
              bit_index  <= 3'd4;
              band       <= 5'b10000;
              step_first <= 1'b1;
            end
          end

          // binary search, a set bit keeps when the band still runs fast or on target
          COARSE, FINE: if (window_done) begin
            if (window_timed_out) begin
              state       <= NO_FB;
              no_feedback <= 1'b1;
            end else begin
              if (error[10]) begin
                band[bit_index] <= 1'b0;
              end else if (state == FINE) begin
                fine_kept  <= 1'b1;
                fine_count <= window_count;
              end
              if (bit_index == 3'd0) begin
                // the code kept is the last fine trial that was kept
                state        <= STEP;
                reuse        <= !error[10] || fine_kept;
                reused_count <= !error[10] ? window_count : fine_count;
              end else begin
                band[bit_index - 3'd1] <= 1'b1;
                bit_index <= bit_index - 3'd1;
                if (bit_index == 3'd2)
                  state <= FINE;
              end
            end
          end

          // one code at a time until the count error changes sign, at most three steps
          STEP: if (window_done || reuse) begin
            reuse <= 1'b0;
            if (window_timed_out && !reuse) begin
              state       <= NO_FB;
              no_feedback <= 1'b1;
            end else if (!step_first && previous_error[10] != error[10] && error != 0 &&
                         previous_magnitude == error_magnitude) begin
              // equal and opposite errors: count both codes once more and compare the sums
              state            <= TIE;
              tie_second       <= 1'b0;
              tie_band         <= band;
              tie_sum_current  <= 12'(error);
              tie_sum_previous <= 12'(previous_error);
              band             <= previous_band;
            end else if (error == 0 || (!step_first && previous_error[10] != error[10]) ||
                         (!step_first && steps == 2'd3) ||
                         (step_first ? (error[10] ? band == 5'd0 : band == 5'd31)
                                     : (step_up ? band == 5'd31 : band == 5'd0))) begin
              band <= chosen_band;
              if (within_tolerance) begin
                state        <= LOCKING;
                calibrated   <= 1'b1;
                good_windows <= '0;
                lock_windows <= '0;
              end else begin
                state         <= FAILED;
                search_failed <= 1'b1;
              end
            end else begin
              step_first     <= 1'b0;
              previous_error <= error;
              previous_band  <= band;
              steps          <= step_first ? 2'd1 : steps + 2'd1;
              step_up        <= !error[10];
              band           <= error[10] ? band - 5'd1 : band + 5'd1;
            end
          end

          TIE: if (window_done) begin
            if (window_timed_out) begin
              state       <= NO_FB;
              no_feedback <= 1'b1;
            end else if (!tie_second) begin
              tie_sum_previous <= tie_sum_previous + 12'(error);
              tie_second       <= 1'b1;
              band             <= tie_band;
            end else begin
              if (tie_magnitude_previous < tie_magnitude_current) begin
                band <= previous_band;
              end
              if ((tie_magnitude_previous < tie_magnitude_current ? tie_magnitude_previous
                                                                  : tie_magnitude_current)
                  <= {7'd0, tolerance, 1'b0}) begin
                state        <= LOCKING;
                calibrated   <= 1'b1;
                good_windows <= '0;
                lock_windows <= '0;
              end else begin
                state         <= FAILED;
                search_failed <= 1'b1;
              end
            end
          end

          // four windows in a row that count exactly 64
          LOCKING: if (window_done) begin
            if (window_timed_out)
              no_feedback <= 1'b1;
            if (lock_windows != LOCK_WINDOW_LIMIT)
              lock_windows <= lock_windows + 6'd1;
            else
              lock_timeout <= 1'b1;
            if (!window_timed_out && error == 0) begin
              good_windows <= good_windows + 3'd1;
              if (good_windows == 3'd3)
                state <= LOCKED;
            end else begin
              good_windows <= '0;
            end
          end

          // any 256-cycle window off by one or more loses lock
          LOCKED: begin
            if (window_done && (window_timed_out || error != 0)) begin
              state        <= LOCKING;
              good_windows <= '0;
              lock_windows <= '0;
              lock_lost    <= 1'b1;
              if (window_timed_out)
                no_feedback <= 1'b1;
            end
            if (track_up) begin
              if (band == 5'd31) track_limit <= 1'b1;
              else               band <= band + 5'd1;
            end else if (track_down) begin
              if (band == 5'd0) track_limit <= 1'b1;
              else              band <= band - 5'd1;
            end
          end

          default: ;  // FAILED and NO_FB wait for a recalibration
        endcase
      end
    end
  end
endmodule
