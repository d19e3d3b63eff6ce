// StrongARM comparator deciding hold_a against hold_b, with its kickback on the holds.
`timescale 1ns / 1ps

module comparator (
  input  real  hold_a,
  input  real  hold_b,
  input  logic compare,
  output logic a_above_b,
  output real  kick_a,      // kickback applied to each hold so far, V
  output real  kick_b
);

  import model_params::*;

  // PARAMETERS
  real cmp_cm_low_v;
  real cmp_cm_high_v;
  real cmp_offset_low_v;    // added to hold_a - hold_b, at each end of the held range
  real cmp_offset_high_v;
  real cmp_noise_v;         // rms, estimated from .noise (no periodic noise analysis)
  real cmp_kick_common_v;   // left on both holds after a decision
  real cmp_kick_diff_a_v;   // left on hold_a - hold_b after a_above_b = 1
  real cmp_kick_diff_b_v;   // and after a_above_b = 0

  int  seed;
  int  decisions = 0;
  real last_difference;     // input seen at the last decision, offset and noise included

  initial begin
    seed = 2 * plusarg_seed() + 1;
    a_above_b = 1'b0;
    kick_a = 0.0;
    kick_b = 0.0;
  end

  // Offset follows the common mode linearly between the two characterised levels.
  function automatic real offset(real common_mode);
    real position;
    if (cmp_cm_high_v - cmp_cm_low_v < 1.0e-6) return 0.5 * (cmp_offset_low_v + cmp_offset_high_v);
    position = (common_mode - cmp_cm_low_v) / (cmp_cm_high_v - cmp_cm_low_v);
    if (position < 0.0) position = 0.0;
    if (position > 1.0) position = 1.0;
    return cmp_offset_low_v + position * (cmp_offset_high_v - cmp_offset_low_v);
  endfunction

  function automatic real noise();
    return cmp_noise_v * $dist_normal(seed, 0, 1000000) * 1.0e-6;
  endfunction

  // DECISION
  // The latch settles 2 ns after the edge. The kick follows the decision, so it
  // moves the holds only for the decisions after it.
  always @(posedge compare) begin
    real kick_diff;
    last_difference = hold_a - hold_b + offset(0.5 * (hold_a + hold_b)) + noise();
    a_above_b <= #2 last_difference > 0.0;
    decisions++;
    kick_diff = (last_difference > 0.0) ? cmp_kick_diff_a_v : cmp_kick_diff_b_v;
    kick_a = kick_a + cmp_kick_common_v + 0.5 * kick_diff;
    kick_b = kick_b + cmp_kick_common_v - 0.5 * kick_diff;
  end

  task load(input string path);
    lookup(path, "cmp_cm_low_v", cmp_cm_low_v);
    lookup(path, "cmp_cm_high_v", cmp_cm_high_v);
    lookup(path, "cmp_offset_low_v", cmp_offset_low_v);
    lookup(path, "cmp_offset_high_v", cmp_offset_high_v);
    lookup(path, "cmp_noise_v", cmp_noise_v);
    lookup(path, "cmp_kick_common_v", cmp_kick_common_v);
    lookup(path, "cmp_kick_diff_a_v", cmp_kick_diff_a_v);
    lookup(path, "cmp_kick_diff_b_v", cmp_kick_diff_b_v);
  endtask

endmodule
