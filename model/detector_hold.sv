// Peak detector with its two hold capacitors, as held level against tank amplitude.
`timescale 1ns / 1ps

module detector_hold (
  input  real  amplitude,   // tank peak, V
  input  logic det_reset,
  input  logic sample_a,    // high: cap A tracks
  input  logic sample_b,
  input  real  kick_a,      // comparator kickback applied to each hold so far, V
  input  real  kick_b,
  output real  hold_a,
  output real  hold_b
);

  import model_params::*;

  // PARAMETERS
  real det_c0_v;
  real det_gain;
  real det_knee_v;
  real det_a_to_b_v;
  real det_droop_v_per_s;
  real det_repeat_v;
  real det_reset_v;
  real det_acquire_min_s;
  // A hold in the acquisition that follows a reset of more than two cycles reads this
  // much high. Only the FSM bench sets it; the block fit leaves it at zero.
  real det_first_v = 0.0;

  // STATE OF EACH CAP (0 is A, 1 is B)
  real     held [2];
  realtime held_at [2];
  real     kick_at_hold [2];
  realtime reset_fell = -1.0;   // ns; negative until det_reset first falls
  realtime reset_rose = 0.0;
  bit      after_long_reset = 1'b0;
  int      seed;
  int      errors = 0;

  initial begin
    seed = 2 * plusarg_seed();
    held[0] = 0.0;
    held[1] = 0.0;
    held_at[0] = 0.0;
    held_at[1] = 0.0;
    kick_at_hold[0] = 0.0;
    kick_at_hold[1] = 0.0;
  end

  // EQUATIONS
  // Level held on A at the hold instant, its settling included: linear peak
  // detection above the knee, square law below it.
  function automatic real level(real peak);
    return det_c0_v + det_gain * $sqrt(peak * peak + det_knee_v * det_knee_v);
  endfunction

  function automatic real tracked();
    return det_reset ? det_reset_v : level(amplitude);
  endfunction

  function automatic real repeat_error();
    return det_repeat_v * $dist_uniform(seed, -500000, 500000) * 1.0e-6;
  endfunction

  function automatic real kick_on(int cap);
    return cap ? kick_b : kick_a;
  endfunction

  function automatic real holding_value(int cap);
    return held[cap] - det_droop_v_per_s * ($realtime - held_at[cap]) * 1.0e-9
         + kick_on(cap) - kick_at_hold[cap];
  endfunction

  task refresh();
    hold_a = (sample_a === 1'b0) ? holding_value(0) : tracked();
    hold_b = (sample_b === 1'b0) ? holding_value(1) : tracked();
  endtask

  // A hold with the detector in reset takes the reset level, as in the FSM's status step.
  task hold(int cap);
    realtime acquired;
    acquired = $realtime - reset_fell;
    if (det_reset !== 1'b1
        && (det_reset !== 1'b0 || reset_fell < 0.0 || acquired * 1.0e-9 < det_acquire_min_s)) begin
      errors++;
      $display("model: error: hold %s at %.1f ns comes %.1f ns after det_reset fell, under det_acquire_min_s",
               cap ? "B" : "A", $realtime, acquired);
    end
    held[cap] = tracked() + (cap ? det_a_to_b_v : 0.0) + repeat_error()
              + ((det_reset === 1'b0 && after_long_reset) ? det_first_v : 0.0);
    held_at[cap] = $realtime;
    kick_at_hold[cap] = kick_on(cap);
    refresh();
  endtask

  // EVENTS
  always @(posedge det_reset) reset_rose = $realtime;
  always @(negedge det_reset) begin
    reset_fell = $realtime;
    after_long_reset = ($realtime - reset_rose > 100.0);
  end
  always @(negedge sample_a) hold(0);
  always @(negedge sample_b) hold(1);
  always @(amplitude, det_reset, sample_a, sample_b, kick_a, kick_b) refresh();

  // Droop is applied in 1 ns steps, and not at all when its rate is zero.
  always begin
    wait (det_droop_v_per_s != 0.0);
    #1 refresh();
  end

  task load(input string path);
    lookup(path, "det_c0_v", det_c0_v);
    lookup(path, "det_gain", det_gain);
    lookup(path, "det_knee_v", det_knee_v);
    lookup(path, "det_a_to_b_v", det_a_to_b_v);
    lookup(path, "det_droop_v_per_s", det_droop_v_per_s);
    lookup(path, "det_repeat_v", det_repeat_v);
    lookup(path, "det_reset_v", det_reset_v);
    lookup(path, "det_acquire_min_s", det_acquire_min_s);
    refresh();
  endtask

endmodule
