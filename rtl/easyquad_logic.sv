// Control logic of easyquad: start-up, band search, lock detection, tracking, quadrature loop, APB.
module easyquad_logic (
  input  logic        clk_sys,   // 62.5 MHz, REF / 2
  input  logic        rst_n,
  input  logic        fb_clk,    // 125 MHz feedback clock

  // analog interface
  output logic [4:0]  band,
  output logic [4:0]  qcode,
  output logic        qload,
  output logic        cp_en,
  output logic        preset,
  output logic        pd,
  output logic        strobe_q,
  output logic        strobe_w,
  input  logic        q_sign,
  input  logic        v_hi,
  input  logic        v_lo,

  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr
);
  // RESET
  // Asserted asynchronously and released on clk_sys. The FB registers take the same release;
  // their gate is low then, so nothing there changes on a near edge.
  logic reset_sync, rst_sys_n;

  always_ff @(posedge clk_sys or negedge rst_n) begin
    if (!rst_n) begin
      reset_sync <= 1'b0;
      rst_sys_n  <= 1'b0;
    end else begin
      reset_sync <= 1'b1;
      rst_sys_n  <= reset_sync;
    end
  end

  // INPUT SYNCHRONISERS
  logic q_sign_sync, v_hi_sync, v_lo_sync;

  sync_bit q_sign_synchroniser (.clk(clk_sys), .rst_n(rst_sys_n), .in(q_sign), .out(q_sign_sync));
  sync_bit v_hi_synchroniser   (.clk(clk_sys), .rst_n(rst_sys_n), .in(v_hi),   .out(v_hi_sync));
  sync_bit v_lo_synchroniser   (.clk(clk_sys), .rst_n(rst_sys_n), .in(v_lo),   .out(v_lo_sync));

  // REGISTERS
  localparam logic [7:0] CONTROL       = 8'h00;
  localparam logic [7:0] STATUS        = 8'h04;
  localparam logic [7:0] BAND          = 8'h08;
  localparam logic [7:0] QCODE         = 8'h0c;
  localparam logic [7:0] SEARCH_CONFIG = 8'h10;
  localparam logic [7:0] TRACK_CONFIG  = 8'h14;
  localparam logic [7:0] QUAD_CONFIG   = 8'h18;

  logic        run, track_enable, quad_enable, recalibrate;
  logic        band_override, qcode_override;
  logic [4:0]  band_override_code, qcode_override_code;
  logic [3:0]  tolerance;
  logic [7:0]  track_strobe_period;
  logic [3:0]  track_run_length;
  logic [15:0] track_hold_off;
  logic [3:0]  quad_run_length;
  logic [7:0]  quad_settle;
  logic [3:0]  quad_hold_runs;
  logic [15:0] quad_trial_interval;
  logic        lock_lost_sticky, track_limit_sticky;

  logic        apb_write, apb_read;
  assign apb_write = psel && penable && pwrite;
  assign apb_read  = psel && !pwrite;
  assign pready    = 1'b1;
  assign pslverr   = 1'b0;

  // BLOCKS
  logic [4:0] search_band;
  logic       locked, calibrated, search_failed, no_feedback, lock_lost, lock_timeout, track_limit;
  logic [3:0] state_code;
  logic [9:0] last_count;
  logic       window_start, window_long, window_busy, window_done, window_timed_out;
  logic [9:0] window_count;
  logic       track_up, track_down;
  logic       quad_settled;

  window_counter counter (
    .clk_sys, .rst_n(rst_sys_n), .fb_clk,
    .start(window_start), .long_window(window_long), .busy(window_busy), .done(window_done),
    .timed_out(window_timed_out), .count(window_count)
  );

  sequencer control (
    .clk_sys, .rst_n(rst_sys_n), .run, .recalibrate, .tolerance,
    .track_up, .track_down, .pd, .preset, .cp_en, .band(search_band), .locked, .calibrated,
    .search_failed, .no_feedback, .lock_lost, .lock_timeout, .track_limit, .state_code, .last_count,
    .window_start, .window_long, .window_busy, .window_done, .window_timed_out, .window_count
  );

  tracking drift (
    .clk_sys, .rst_n(rst_sys_n), .enable(track_enable && locked && !band_override),
    .strobe_period(track_strobe_period), .run_length(track_run_length), .hold_off(track_hold_off),
    .v_hi(v_hi_sync), .v_lo(v_lo_sync), .strobe_w, .step_up(track_up), .step_down(track_down)
  );

  quad_loop quadrature (
    .clk_sys, .rst_n(rst_sys_n), .enable(quad_enable && locked), .restart(recalibrate),
    .run_length(quad_run_length), .settle(quad_settle), .hold_runs(quad_hold_runs),
    .trial_interval(quad_trial_interval),
    .override(qcode_override), .override_code(qcode_override_code), .q_sign(q_sign_sync),
    .strobe_q, .qcode, .qload, .settled(quad_settled)
  );

  // registered, so the bank sees no mux glitch when the override changes
  always_ff @(posedge clk_sys or negedge rst_sys_n) begin
    if (!rst_sys_n)
      band <= 5'd16;
    else
      band <= band_override ? band_override_code : search_band;
  end

  // REGISTER WRITES
  always_ff @(posedge clk_sys or negedge rst_sys_n) begin
    if (!rst_sys_n) begin
      run                 <= 1'b1;
      recalibrate         <= 1'b0;
      track_enable        <= 1'b1;
      quad_enable         <= 1'b1;
      band_override       <= 1'b0;
      band_override_code  <= 5'd16;
      qcode_override      <= 1'b0;
      qcode_override_code <= 5'd16;
      tolerance           <= 4'd2;
      track_strobe_period <= 8'd62;
      track_run_length    <= 4'd3;
      track_hold_off      <= 16'd1250;
      quad_run_length     <= 4'd4;
      quad_settle         <= 8'd4;
      quad_hold_runs      <= 4'd3;
      quad_trial_interval <= 16'd256;
      lock_lost_sticky    <= 1'b0;
      track_limit_sticky  <= 1'b0;
    end else begin
      recalibrate <= 1'b0;
      if (lock_lost)   lock_lost_sticky   <= 1'b1;
      if (track_limit) track_limit_sticky <= 1'b1;

      if (apb_write) begin
        case (paddr)
          CONTROL: begin
            run          <= pwdata[0];
            recalibrate  <= pwdata[1];
            track_enable <= pwdata[2];
            quad_enable  <= pwdata[3];
          end
          STATUS: begin
            if (pwdata[1]) lock_lost_sticky   <= 1'b0;
            if (pwdata[6]) track_limit_sticky <= 1'b0;
          end
          BAND: begin
            band_override_code <= pwdata[12:8];
            band_override      <= pwdata[16];
          end
          QCODE: begin
            qcode_override_code <= pwdata[12:8];
            qcode_override      <= pwdata[16];
          end
          SEARCH_CONFIG: tolerance <= pwdata[3:0];
          TRACK_CONFIG: begin
            track_strobe_period <= pwdata[7:0];
            track_run_length    <= pwdata[11:8];
            track_hold_off      <= pwdata[31:16];
          end
          QUAD_CONFIG: begin
            quad_run_length     <= pwdata[3:0];
            quad_hold_runs      <= pwdata[7:4];
            quad_settle         <= pwdata[15:8];
            quad_trial_interval <= pwdata[31:16];
          end
          default: ;
        endcase
      end
    end
  end

  // REGISTER READS
  always_comb begin
    prdata = '0;
    if (apb_read) begin
      case (paddr)
        CONTROL:       prdata = {28'd0, quad_enable, track_enable, 1'b0, run};
        STATUS:        prdata = {20'd0, state_code, lock_timeout, track_limit_sticky, quad_settled,
                                 no_feedback, search_failed, calibrated, lock_lost_sticky, locked};
        BAND:          prdata = {15'd0, band_override, 3'd0, band_override_code, 3'd0, band};
        QCODE:         prdata = {15'd0, qcode_override, 3'd0, qcode_override_code, 3'd0, qcode};
        SEARCH_CONFIG: prdata = {6'd0, last_count, 12'd0, tolerance};
        TRACK_CONFIG:  prdata = {track_hold_off, 4'd0, track_run_length, track_strobe_period};
        QUAD_CONFIG:   prdata = {quad_trial_interval, quad_settle, quad_hold_runs, quad_run_length};
        default:       prdata = '0;
      endcase
    end
  end
endmodule
