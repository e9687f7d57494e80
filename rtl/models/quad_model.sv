// Real-number model of both interpolator units, the XOR detector and its clocked comparator.
`timescale 1ps/1fs
module quad_model (
  input  logic       strobe_q,
  input  logic [4:0] qcode,
  input  logic       qload,
  output logic       q_sign
);
  localparam real CAPTURE = 1500.0;   // ps, two TSPC flip-flops and the capture at 2 GHz
  localparam real DECISION = 500.0;   // ps from the strobe edge

  real    step_ps;                    // interpolator step
  real    skew_ps;                    // Q path delay less a quarter period at equal codes
  real    drift_ps_per_us;            // moves skew_ps while the bench runs
  real    noise_ps;                   // comparator noise, peak of a uniform draw
  real    kick_ps;                    // the last decision moves the next reading against itself
  real    drift_time;
  integer code_i, code_q;             // captured codes, any value from power-up
  integer seed;
  integer loads;
  integer first_load_code;

  function automatic real phase_error_ps;
    return (code_q - code_i) * step_ps + skew_ps;
  endfunction

  // null position in codes of the Q unit, with the I unit at 16
  function automatic real null_code;
    return 16.0 - skew_ps / step_ps;
  endfunction

  task automatic drift_to_now;
    skew_ps = skew_ps + drift_ps_per_us * ($realtime - drift_time) * 1e-6;
    drift_time = $realtime;
  endtask

  initial begin
    step_ps = 1.15;
    skew_ps = 0.0;
    drift_ps_per_us = 0.0;
    noise_ps = 0.0;
    kick_ps = 0.0;
    drift_time = 0.0;
    seed = 1;
    loads = 0;
    first_load_code = -1;
  end

  always @(qload) begin
    if (loads == 0) first_load_code = qcode;
    loads = loads + 1;
    #(CAPTURE);
    code_q = qcode;
    code_i = 16;
  end

  always @(posedge strobe_q) begin
    real noise;
    drift_to_now();
    noise = noise_ps * (2.0 * ($unsigned($random(seed)) % 1000001) / 1000000.0 - 1.0);
    q_sign <= #(DECISION) (phase_error_ps() + noise + (q_sign === 1'b1 ? -kick_ps : kick_ps) > 0.0);
  end
endmodule
