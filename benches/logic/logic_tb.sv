// Self-checking bench of the control logic closed around the real-number models.
`timescale 1ps/1fs
module logic_tb;
  localparam real REF_HALF = 4000.0;     // ps, 125 MHz
  localparam real DIVIDER_DELAY = 300.0; // ps, REF to clk_sys
  localparam real CYCLE = 16000.0;       // ps, clk_sys
  localparam real COUNT_HZ = 4.0e9 / 256.0;  // one count of a 256-cycle window

  localparam logic [7:0] CONTROL = 8'h00, STATUS = 8'h04, BAND = 8'h08, QCODE = 8'h0c,
                         TRACK_CONFIG = 8'h14, QUAD_CONFIG = 8'h18;
  localparam integer LOCKED = 0, LOCK_LOST = 1, CALIBRATED = 2, SEARCH_FAILED = 3,
                     NO_FEEDBACK = 4, QUAD_SETTLED = 5;

  // CLOCKS
  logic ref_clk = 1'b0, clk_sys = 1'b0, rst_n = 1'b0;
  always #(REF_HALF) ref_clk = ~ref_clk;
  always @(posedge ref_clk) clk_sys <= #(DIVIDER_DELAY) ~clk_sys;

  // DEVICE AND MODELS
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0, prdata;
  logic        pready, pslverr;
  logic [4:0]  band, qcode;
  logic        qload, cp_en, preset, pd, strobe_q, strobe_w, q_sign, v_hi, v_lo, fb_clk;
  logic [63:0] vctrl_bits;

  easyquad_logic dut (
    .clk_sys, .rst_n, .fb_clk, .band, .qcode, .qload, .cp_en, .preset, .pd, .strobe_q, .strobe_w,
    .q_sign, .v_hi, .v_lo, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr
  );
  loop_model loop (.ref_clk, .band, .cp_en, .preset, .pd, .fb_clk, .vctrl_bits);
  window_model window (.strobe_w, .vctrl_bits, .v_hi, .v_lo);
  quad_model quad (.strobe_q, .qcode, .qload, .q_sign);

  // APB
  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(posedge clk_sys); #1000;
    psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
    @(posedge clk_sys); #1000;
    penable = 1'b1;
    @(posedge clk_sys); #1000;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
    @(posedge clk_sys); #1000;
    psel = 1'b1; pwrite = 1'b0; paddr = address;
    @(posedge clk_sys); #1000;
    penable = 1'b1;
    data = prdata;
    @(posedge clk_sys); #1000;
    psel = 1'b0; penable = 1'b0;
  endtask

  function automatic logic [31:0] status_now;
    return {20'd0, dut.control.state_code, dut.control.lock_timeout, dut.track_limit_sticky,
            dut.quad_settled, dut.control.no_feedback, dut.control.search_failed,
            dut.control.calibrated, dut.lock_lost_sticky, dut.control.locked};
  endfunction

  function automatic logic status_bit(input integer position);
    logic [31:0] value;
    value = status_now();
    return value[position];
  endfunction

  // CHECKS
  integer failures = 0;
  integer checks = 0;

  task automatic check(input logic pass, input string name, input string detail);
    checks = checks + 1;
    if (pass) begin
      $display("check %s: pass (%s)", name, detail);
    end else begin
      failures = failures + 1;
      $display("check %s: FAIL (%s)", name, detail);
    end
  endtask

  // RUN CONTROL
  task automatic start_run(input integer corner, input real cycles, input real offset, input logic stop);
    rst_n = 1'b0;
    loop.load_parameters(corner);
    loop.offset_hz = offset;
    loop.bank_delay = 0.0;
    loop.fb_stop = stop;
    loop.restart(cycles);
    window.vlo = loop.vlo;
    window.vhi = loop.vhi;
    repeat (4) @(posedge clk_sys);
    #3000 rst_n = 1'b1;
  endtask

  // waits for any of the status bits in mask, or for the limit; returns the time waited in us
  task automatic wait_status(input logic [31:0] mask, input real limit_us, output real waited_us);
    real start;
    start = $realtime;
    while ((status_now() & mask) == 0 && ($realtime - start) < limit_us * 1e6)
      @(posedge clk_sys);
    waited_us = ($realtime - start) * 1e-6;
  endtask

  function automatic real error_hz(input integer code);
    return loop.band_frequency(code, loop.vmid) - 4.0e9;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real vctrl;
    return $bitstoreal(vctrl_bits);
  endfunction

  // CASES
  integer exact_best = 0;

  // band search from one FB phase lands on the best band, or on one no more than a count further
  task automatic search_case(input integer corner, input real cycles);
    real waited, chosen, best;
    integer code, best_code;
    start_run(corner, cycles, 0.0, 1'b0);
    wait_status(32'h1 << CALIBRATED | 32'h1 << SEARCH_FAILED | 32'h1 << NO_FEEDBACK, 40.0, waited);
    repeat (2) @(posedge clk_sys);  // the band output is registered
    best_code = 0;
    for (code = 1; code < 32; code = code + 1)
      if (magnitude(error_hz(code)) < magnitude(error_hz(best_code))) best_code = code;
    chosen = error_hz(band);
    best = error_hz(best_code);
    if (band == best_code) exact_best = exact_best + 1;
    check(status_bit(CALIBRATED) && magnitude(chosen) <= magnitude(best) + COUNT_HZ,
          $sformatf("search_corner%0d_phase%0.1f", corner, cycles),
          $sformatf("band %0d at %0.1f MHz, best %0d at %0.1f MHz, %0.2f us", band, chosen * 1e-6,
                    best_code, best * 1e-6, waited));
  endtask

  task automatic search_fails_case(input real offset);
    real waited;
    start_run(0, 3.0, offset, 1'b0);
    wait_status(32'h1 << SEARCH_FAILED | 32'h1 << CALIBRATED | 32'h1 << NO_FEEDBACK, 40.0, waited);
    check(status_bit(SEARCH_FAILED) && !status_bit(CALIBRATED) && !cp_en && preset,
          $sformatf("search_fails_offset%0.0fmhz", offset * 1e-6),
          $sformatf("status %03x after %0.2f us, band %0d", status_now(), waited, band));
  endtask

  task automatic no_feedback_from_reset_case;
    real waited;
    start_run(0, 0.0, 0.0, 1'b1);
    wait_status(32'h1 << NO_FEEDBACK | 32'h1 << CALIBRATED | 32'h1 << SEARCH_FAILED, 30.0, waited);
    check(status_bit(NO_FEEDBACK) && dut.control.state_code == 4'd8 && waited < 30.0,
          "no_feedback_from_reset", $sformatf("status %03x after %0.2f us", status_now(), waited));
  endtask

  task automatic no_feedback_mid_window_case(input real stop_us);
    real waited;
    integer stopped_in, stopped_long;
    start_run(0, 5.0, 0.0, 1'b0);
    #(stop_us * 1e6);
    loop.fb_stop = 1'b1;
    stopped_in = dut.control.state_code;
    stopped_long = dut.counter.long_window;
    wait_status(32'h1 << NO_FEEDBACK | 32'h1 << SEARCH_FAILED, 30.0, waited);
    check(status_bit(NO_FEEDBACK) && waited < 30.0 && dut.control.state_code == 4'd8,
          $sformatf("no_feedback_stop_at_%0.2fus", stop_us),
          $sformatf("stopped in state %0d, %0s window; status %03x %0.2f us after the stop, state %0d",
                    stopped_in, stopped_long ? "256-cycle" : "64-cycle", status_now(), waited,
                    dut.control.state_code));
  endtask

  // from reset to lock, then band steps, tracking and the quadrature loop on one run
  real lock_time_us;

  task automatic lock_case;
    real waited;
    start_run(0, 11.0, 0.0, 1'b0);
    quad.code_i = 3;
    quad.code_q = 28;
    quad.step_ps = loop.pi_step_ps;
    quad.skew_ps = -3.4 * loop.pi_step_ps;    // null at code 19.4
    quad.drift_ps_per_us = 0.0;
    quad.noise_ps = 0.2;
    quad.loads = 0;
    quad.first_load_code = -1;
    wait_status(32'h1 << LOCKED | 32'h1 << SEARCH_FAILED | 32'h1 << NO_FEEDBACK, 40.0, waited);
    lock_time_us = waited + 0.064;
    check(status_bit(LOCKED), "lock_from_reset",
          $sformatf("locked after %0.2f us in band %0d, VCTRL %0.3f V", lock_time_us, band, vctrl()));
  endtask

  task automatic band_step_case;
    logic [31:0] data;
    integer phase, home;
    home = band;
    apb_write(TRACK_CONFIG, {16'd1250, 4'd0, 4'd3, 8'd62});
    apb_write(BAND, {15'd0, 1'b1, 3'd0, 5'(home), 8'd0});
    apb_write(STATUS, 32'h2);
    for (phase = 0; phase < 16; phase = phase + 1) begin
      loop.bank_delay = phase * 500.0;
      apb_write(BAND, {15'd0, 1'b1, 3'd0, 5'(home + (phase % 2 == 0 ? 1 : 0)), 8'd0});
      #(4.5e6);
    end
    apb_read(STATUS, data);
    check(!data[LOCK_LOST] && data[LOCKED], "band_steps_16_phases",
          $sformatf("status %03x after 16 steps, VCTRL %0.3f V", data, vctrl()));
    loop.bank_delay = 0.0;
    apb_write(BAND, {15'd0, 1'b0, 3'd0, 5'(home), 8'd0});
    #(3.0e6);
  endtask

  // a slow drift that tracking must follow, with the quadrature null moving down and back up
  task automatic tracking_and_quad_case;
    logic [31:0] data;
    real settle_wait, worst, deviation, null_now;
    integer start_band, step, steps_seen;
    wait_status(32'h1 << QUAD_SETTLED, 20.0, settle_wait);
    check(status_bit(QUAD_SETTLED) && quad.first_load_code == 16 && quad.code_i == 16 &&
          (quad.code_q == $rtoi($ceil(quad.null_code()))),
          "quad_start_from_wrong_codes",
          $sformatf("first load at code %0d, I unit %0d, Q unit %0d, null %0.2f, settled after %0.2f us",
                    quad.first_load_code, quad.code_i, quad.code_q, quad.null_code(), settle_wait));

    apb_write(QUAD_CONFIG, {16'd64, 8'd4, 4'd3, 4'd4});
    apb_write(STATUS, 32'h2);
    start_band = band;
    steps_seen = 0;
    worst = 0.0;
    quad.drift_to_now();
    quad.drift_ps_per_us = 0.1 * quad.step_ps;
    for (step = 0; step < 80; step = step + 1) begin
      if (step == 20) begin
        quad.drift_to_now();
        quad.drift_ps_per_us = -0.1 * quad.step_ps;
      end
      if (step == 60) begin
        quad.drift_to_now();
        quad.drift_ps_per_us = 0.0;
      end
      loop.offset_hz = -1.0e6 * step;
      #(1.0e6);
      quad.drift_to_now();
      null_now = quad.null_code();
      deviation = magnitude(quad.code_q - null_now);
      if (deviation > worst) worst = deviation;
    end
    apb_read(STATUS, data);
    check(worst <= 1.5, "quad_null_drift_both_ways",
          $sformatf("Q code at most %0.2f codes from the null, null now %0.2f, Q %0d", worst,
                    quad.null_code(), quad.code_q));
    check(!data[LOCK_LOST] && data[LOCKED] && band < start_band && vctrl() > loop.vlo && vctrl() < loop.vhi,
          "tracking_follows_drift",
          $sformatf("band %0d to %0d for a -80 MHz drift, VCTRL %0.3f V, status %03x", start_band,
                    band, vctrl(), data));
  endtask

  // twice the rate, four codes down in 20 us and eight up in 40 us
  task automatic quad_fast_drift_case;
    real worst, deviation;
    integer step;
    worst = 0.0;
    quad.drift_to_now();
    quad.drift_ps_per_us = 0.2 * quad.step_ps;
    for (step = 0; step < 64; step = step + 1) begin
      if (step == 20) begin
        quad.drift_to_now();
        quad.drift_ps_per_us = -0.2 * quad.step_ps;
      end
      if (step == 60) begin
        quad.drift_to_now();
        quad.drift_ps_per_us = 0.0;
      end
      #(1.0e6);
      quad.drift_to_now();
      deviation = magnitude(quad.code_q - quad.null_code());
      if (deviation > worst) worst = deviation;
    end
    check(worst <= 1.5, "quad_null_fast_drift_both_ways",
          $sformatf("Q code at most %0.2f codes from the null at 0.2 code/us, null now %0.2f, Q %0d",
                    worst, quad.null_code(), quad.code_q));
  endtask

  // A null inside the comparator's kick reads alternating signs at one code, so no run completes
  // there. The loop must settle on that code and stay on it through two trials of the code below.
  task automatic quad_held_code_case(input real null_at, input integer expected, input integer moves,
                                     input string name);
    real waited;
    integer loads_at_settle;
    logic settled_then;
    start_run(0, 11.0, 0.0, 1'b0);
    quad.code_i = 3;
    quad.code_q = 28;
    quad.step_ps = loop.pi_step_ps;
    quad.skew_ps = (16.0 - null_at) * loop.pi_step_ps;
    quad.drift_ps_per_us = 0.0;
    quad.noise_ps = 0.0;
    quad.kick_ps = 0.1 * loop.pi_step_ps;
    quad.loads = 0;
    quad.first_load_code = -1;
    wait_status(32'h1 << QUAD_SETTLED, 40.0, waited);
    settled_then = status_bit(QUAD_SETTLED);
    loads_at_settle = quad.loads;
    #(20.0e6);
    check(settled_then && dut.quad_settled && loads_at_settle == moves + 1 && quad.first_load_code == 16 &&
          quad.code_q == expected && dut.qcode == 5'(expected),
          name, $sformatf("%0s %0.2f us from reset after %0d loads, Q %0d 20 us later, null %0.2f, kick %0.3f ps",
                          settled_then ? "settled" : "not settled", waited, loads_at_settle, quad.code_q,
                          quad.null_code(), quad.kick_ps));
    quad.kick_ps = 0.0;
  endtask

  // a band the loop can't reach by 5 MHz at the top of VCTRL
  task automatic override_offset_case;
    real start, waited, window_us;
    integer pinned;
    pinned = band + 5;
    loop.offset_hz = 0.0;
    loop.offset_hz = 3.995e9 - loop.band_frequency(pinned, loop.vctrl_max);
    #(6.0e6);
    apb_write(STATUS, 32'h2);
    check(status_bit(LOCKED) && !status_bit(LOCK_LOST), "relock_before_override",
          $sformatf("band %0d, VCTRL %0.3f V", band, vctrl()));
    window_us = 133.0 * CYCLE * 1e-6;
    apb_write(BAND, {15'd0, 1'b1, 3'd0, 5'(pinned), 8'd0});
    wait_status(32'h1 << LOCK_LOST, 20.0, waited);
    check(status_bit(LOCK_LOST) && waited <= 3.0 * window_us, "override_5mhz_off_flags",
          $sformatf("flag %0.2f us after the override, limit %0.2f us (two windows after the one running)",
                    waited, 3.0 * window_us));
  endtask

  // RUN
  integer corner, index;
  initial begin
    lock_time_us = 0.0;
    search_fails_case(600.0e6);
    search_fails_case(-600.0e6);
    no_feedback_from_reset_case();
    no_feedback_mid_window_case(3.0);
    no_feedback_mid_window_case(6.5);
    for (corner = 0; corner < 3; corner = corner + 1)
      for (index = 0; index < 8; index = index + 1)
        search_case(corner, 32.0 * index / 8.0 + 0.37 * corner);
    lock_case();
    band_step_case();
    tracking_and_quad_case();
    quad_fast_drift_case();
    override_offset_case();
    quad_held_code_case(17.04, 17, 1, "quad_held_code_after_a_move");
    quad_held_code_case(16.04, 16, 0, "quad_held_first_code");
    $display("searches_on_best_band = %0d", exact_best);
    $display("lock_time_us = %0.3f", lock_time_us);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
