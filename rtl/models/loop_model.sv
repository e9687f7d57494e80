// Real-number model of the PFD, charge pump, loop filter, oscillator and feedback divider.
`timescale 1ps/1fs
module loop_model #(
  parameter real TIME_STEP = 250.0      // ps; FB edges come exactly one step late
) (
  input  logic        ref_clk,
  input  logic [4:0]  band,
  input  logic        cp_en,
  input  logic        preset,
  input  logic        pd,
  output logic        fb_clk,
  output logic [63:0] vctrl_bits
);
  localparam integer BANDS = 32;
  localparam integer VPOINTS = 23;
  localparam real VCTRL_FIRST = 0.30;
  localparam real VCTRL_STEP = 0.05;
  localparam real RESET_DELAY = 150.0;   // ps, PFD

  // PARAMETERS OF THE CORNER
  // With one table the oscillator follows tempco about it; with three, one for each measured
  // temperature, everything is interpolated between the two nearest.
  integer corner, tables;
  real    supply, corner_temperature, vmid, vlo, vhi, vctrl_min, vctrl_max, tempco, pi_step_ps;
  real    table_temperature [0:2];
  real    icp_up_table [0:2], icp_down_table [0:2];
  real    r_filter_table [0:2], c1_filter_table [0:2], c2_filter_table [0:2];
  real    osc_hz [0:3*BANDS*VPOINTS-1];
  real    icp_up, icp_down, r_filter, c1_filter, c2_filter;

  // BENCH CONTROLS
  real    temperature;    // C
  real    offset_hz;      // added to every band
  real    bank_delay;     // ps from a band code change to the tank
  real    start_cycles;   // oscillator phase at the start, in VCO cycles
  logic   fb_stop;        // holds FB where it is

  // STATE
  real    v1, vc, state_time, current, phase, frequency, frequency_previous, next_toggle;
  logic   up, down, pfd_reset, fb_divided;
  logic [4:0] band_tank;
  integer fb_rising, ref_rising;
  real    row [0:VPOINTS-1];
  integer row_band;
  real    row_temperature;

  task automatic load_parameters(input integer new_corner);
    corner = new_corner;
    row_band = -1;
    `include "pll_params.svh"
    set_temperature(corner_temperature);
  endtask

  // lower table and weight of the upper one at the present temperature
  function automatic integer table_below;
    if (tables < 2 || temperature <= table_temperature[1]) return 0;
    return 1;
  endfunction

  function automatic real table_weight;
    integer below;
    real weight;
    if (tables < 2) return 0.0;
    below = table_below();
    weight = (temperature - table_temperature[below]) /
             (table_temperature[below + 1] - table_temperature[below]);
    return weight < 0.0 ? 0.0 : (weight > 1.0 ? 1.0 : weight);
  endfunction

  // one band's row at the present temperature, rebuilt when either changes
  function automatic real band_frequency(input integer code, input real v);
    integer below, i, index;
    real weight, position;
    if (code !== row_band || temperature != row_temperature) begin
      below = table_below();
      weight = table_weight();
      for (i = 0; i < VPOINTS; i = i + 1)
        if (tables < 2)
          row[i] = osc_hz[code * VPOINTS + i] * (1.0 + tempco * (temperature - table_temperature[0]));
        else
          row[i] = (1.0 - weight) * osc_hz[below * BANDS * VPOINTS + code * VPOINTS + i]
                   + weight * osc_hz[(below + 1) * BANDS * VPOINTS + code * VPOINTS + i];
      row_band = code;
      row_temperature = temperature;
    end
    position = (v - VCTRL_FIRST) / VCTRL_STEP;
    if (position < 0.0) position = 0.0;
    if (position > VPOINTS - 1.001) position = VPOINTS - 1.001;
    index = $rtoi(position);
    return row[index] + (row[index + 1] - row[index]) * (position - index) + offset_hz;
  endfunction

  function automatic real between(input real low, input real high);
    return low + (high - low) * table_weight();
  endfunction

  task automatic set_temperature(input real value);
    integer below;
    if (state_time > 0.0) advance();
    temperature = value;
    below = table_below();
    if (tables < 2) below = 0;
    icp_up = tables < 2 ? icp_up_table[0] : between(icp_up_table[below], icp_up_table[below + 1]);
    icp_down = tables < 2 ? icp_down_table[0] : between(icp_down_table[below], icp_down_table[below + 1]);
    r_filter = tables < 2 ? r_filter_table[0] : between(r_filter_table[below], r_filter_table[below + 1]);
    c1_filter = tables < 2 ? c1_filter_table[0] : between(c1_filter_table[below], c1_filter_table[below + 1]);
    c2_filter = tables < 2 ? c2_filter_table[0] : between(c2_filter_table[below], c2_filter_table[below + 1]);
    current = 0.0;
    if (cp_en && up) current = current + icp_up;
    if (cp_en && down) current = current - icp_down;
  endtask

  // FILTER, EXACT BETWEEN EVENTS
  task automatic advance;
    real dt, total, series, tau, difference, difference_final, charge, drive;
    dt = ($realtime - state_time) * 1e-12;
    state_time = $realtime;
    if (preset) begin
      v1 = vmid;
      vc = vmid;
    end else if (dt > 0.0) begin
      drive = current;
      if ((drive > 0.0 && vc >= vctrl_max) || (drive < 0.0 && vc <= vctrl_min)) drive = 0.0;
      total = c1_filter + c2_filter;
      series = c1_filter * c2_filter / total;
      tau = r_filter * series;
      difference = vc - v1;
      difference_final = drive * r_filter * c1_filter / total;
      difference = difference_final + (difference - difference_final) * $exp(-dt / tau);
      charge = c1_filter * v1 + c2_filter * vc + drive * dt;
      vc = (charge + c1_filter * difference) / total;
      v1 = (charge - c2_filter * difference) / total;
      if (vc > vctrl_max) vc = vctrl_max;
      if (vc < vctrl_min) vc = vctrl_min;
    end
    vctrl_bits = $realtobits(vc);
  endtask

  // PFD AND PUMP
  always @(posedge ref_clk or posedge pfd_reset)
    if (pfd_reset) up <= 1'b0; else up <= 1'b1;
  always @(posedge fb_clk or posedge pfd_reset)
    if (pfd_reset) down <= 1'b0; else down <= 1'b1;
  assign #(RESET_DELAY) pfd_reset = up & down;

  always @(up or down or cp_en or preset) begin
    advance();
    current = 0.0;
    if (cp_en && up) current = current + icp_up;
    if (cp_en && down) current = current - icp_down;
  end

  always @(band) band_tank <= #(bank_delay) band;

  always @(posedge ref_clk) ref_rising = ref_rising + 1;
  always @(posedge fb_clk) fb_rising = fb_rising + 1;

  // OSCILLATOR AND DIVIDE BY 32
  initial begin
    state_time = 0.0;
    load_parameters(0);
    offset_hz = 0.0;
    bank_delay = 0.0;
    start_cycles = 0.0;
    fb_stop = 1'b0;
    v1 = vmid;
    vc = vmid;
    state_time = 0.0;
    current = 0.0;
    up = 1'b0;
    down = 1'b0;
    fb_divided = 1'b0;
    fb_rising = 0;
    ref_rising = 0;
    band_tank = band;
    phase = start_cycles;
    next_toggle = 16.0;
    frequency_previous = band_frequency(band_tank, vc);
    forever begin
      #(TIME_STEP);
      advance();
      frequency = pd ? 0.0 : band_frequency(band_tank, vc);
      phase = phase + 0.5 * (frequency + frequency_previous) * TIME_STEP * 1e-12;
      if (phase >= next_toggle) begin
        fb_divided <= #(TIME_STEP * (1.0 - (phase - next_toggle) /
                        (0.5 * (frequency + frequency_previous) * TIME_STEP * 1e-12))) ~fb_divided;
        next_toggle = next_toggle + 16.0;
      end
      frequency_previous = frequency;
    end
  end

  // the divider keeps running while the bench holds FB
  always @(fb_divided) if (!fb_stop) fb_clk = fb_divided;

  // restart of a run: same corner, new phase and filter state
  task automatic restart(input real cycles);
    phase = cycles;
    next_toggle = 16.0 * ($floor(cycles / 16.0) + 1.0);
    v1 = vmid;
    vc = vmid;
    state_time = $realtime;
    vctrl_bits = $realtobits(vc);
  endtask
endmodule
