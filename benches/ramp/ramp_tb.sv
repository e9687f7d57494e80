// Ramp run: the logic from reset at -40 C, then -40 to 125 C in 1 ms and back, on the fitted models.
`timescale 1ps/1fs
module ramp_tb;
  localparam real REF_PERIOD = 8000.0;   // ps
  localparam real DIVIDER_DELAY = 300.0; // ps, REF to clk_sys
  localparam real STEP_WATCH = 3.0e6;    // ps after a band step
  localparam integer RAMP_STEPS = 1000;  // one temperature update a microsecond
  localparam real COLD = -40.0, HOT = 125.0;
  localparam logic [7:0] BAND = 8'h08;
  localparam real NULL_SHIFT = 3.0;     // codes the quadrature null moves from -40 to 125 C

  // CLOCKS
  logic ref_clk = 1'b0, clk_sys = 1'b0, rst_n = 1'b0;
  always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;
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
  loop_model #(.TIME_STEP(1000.0)) loop (.ref_clk, .band, .cp_en, .preset, .pd, .fb_clk, .vctrl_bits);
  window_model window (.strobe_w, .vctrl_bits, .v_hi, .v_lo);
  quad_model quad (.strobe_q, .qcode, .qload, .q_sign);

  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(posedge clk_sys); #1000;
    psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
    @(posedge clk_sys); #1000;
    penable = 1'b1;
    @(posedge clk_sys); #1000;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  // PHASE AT THE DETECTOR
  // FB against the latest REF edge, wrapped into half a period either side; a jump of more
  // than half a period between two FB edges is a cycle slip.
  logic   monitoring = 1'b0, have_error = 1'b0, watching = 1'b0;
  real    last_ref = 0.0, error_ps = 0.0, step_start = 0.0, step_before = 0.0, step_peak = 0.0;
  real    vctrl_low = 10.0, vctrl_high = -10.0;
  integer slips = 0, lol_flags = 0, band_steps = 0, tracking_steps = 0;
  real    quad_worst = 0.0;

  always @(posedge ref_clk) last_ref = $realtime;

  always @(posedge fb_clk) begin
    real error, deviation;
    error = $realtime - last_ref;
    if (error > REF_PERIOD / 2.0) error = error - REF_PERIOD;
    if (monitoring && have_error && (error - error_ps > REF_PERIOD / 2.0 || error_ps - error > REF_PERIOD / 2.0))
      slips = slips + 1;
    if (watching) begin
      deviation = error > step_before ? error - step_before : step_before - error;
      if (deviation > step_peak) step_peak = deviation;
      if ($realtime - step_start > STEP_WATCH) watching = 1'b0;
    end
    error_ps = error;
    have_error = 1'b1;
  end

  always @(band) if (monitoring) begin
    band_steps = band_steps + 1;
    watching = 1'b1;
    step_start = $realtime;
    step_before = error_ps;
  end

  always @(posedge clk_sys) if (monitoring) begin
    if (dut.control.lock_lost) lol_flags = lol_flags + 1;
    if (dut.track_up || dut.track_down) tracking_steps = tracking_steps + 1;
    if ($bitstoreal(vctrl_bits) < vctrl_low) vctrl_low = $bitstoreal(vctrl_bits);
    if ($bitstoreal(vctrl_bits) > vctrl_high) vctrl_high = $bitstoreal(vctrl_bits);
  end

  // the quadrature null follows temperature, down on the way up and back up on the way down
  task automatic set_temperature(input real value);
    real deviation;
    loop.set_temperature(value);
    quad.skew_ps = NULL_SHIFT * quad.step_ps * (value - COLD) / (HOT - COLD) + 0.4 * quad.step_ps;
    deviation = quad.code_q - quad.null_code();
    if (deviation < 0.0) deviation = -deviation;
    if (monitoring && deviation > quad_worst) quad_worst = deviation;
  endtask

  // one code each way, through the override, then back to the tracked band
  task automatic forced_steps;
    integer home;
    home = band;
    apb_write(BAND, {15'd0, 1'b1, 3'd0, 5'(home < 31 ? home + 1 : home - 1), 8'd0});
    #(5.0e6);
    apb_write(BAND, {15'd0, 1'b1, 3'd0, 5'(home), 8'd0});
    #(5.0e6);
    apb_write(BAND, {15'd0, 1'b0, 3'd0, 5'(home), 8'd0});
    #(1.0e6);
  endtask

  // RUN
  real start, lock_time;
  integer step;
  initial begin
    loop.load_parameters(0);
    loop.set_temperature(COLD);
    loop.restart(7.0);
    window.vlo = loop.vlo;
    window.vhi = loop.vhi;
    quad.code_i = 9;
    quad.code_q = 25;
    quad.step_ps = loop.pi_step_ps;
    quad.noise_ps = 0.2;
    set_temperature(COLD);
    repeat (4) @(posedge clk_sys);
    #3000 rst_n = 1'b1;

    start = $realtime;
    while (!dut.control.locked && $realtime - start < 60.0e6) @(posedge clk_sys);
    lock_time = ($realtime - start) * 1e-6;
    if (!dut.control.locked) begin
      $display("lock_time_us = %0.3f", lock_time);
      $display("ramp_done = 0");
      $finish;
    end
    #(5.0e6);
    monitoring = 1'b1;

    for (step = 1; step <= RAMP_STEPS; step = step + 1) begin
      set_temperature(COLD + (HOT - COLD) * step / RAMP_STEPS);
      #(1.0e6);
    end
    forced_steps();
    for (step = RAMP_STEPS - 1; step >= 0; step = step - 1) begin
      set_temperature(COLD + (HOT - COLD) * step / RAMP_STEPS);
      #(1.0e6);
    end
    forced_steps();
    #(STEP_WATCH);

    $display("lock_time_us = %0.3f", lock_time);
    $display("lol_flags = %0d", lol_flags);
    $display("cycle_slips = %0d", slips);
    $display("band_step_phase_rad = %0.4f", 2.0 * 3.14159265358979 * step_peak / REF_PERIOD);
    $display("band_steps = %0d", band_steps);
    $display("tracking_steps = %0d", tracking_steps);
    $display("vctrl_min_v = %0.4f", vctrl_low);
    $display("vctrl_max_v = %0.4f", vctrl_high);
    $display("quad_worst_codes = %0.3f", quad_worst);
    $display("quad_final_codes = %0d %0d", quad.code_i, quad.code_q);
    $display("ramp_done = 1");
    $finish;
  end
endmodule
