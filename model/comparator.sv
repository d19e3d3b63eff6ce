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
  real cmp_offset_v;
  real cmp_noise_v;         // rms, estimated from .noise (no periodic noise analysis)
  real cmp_kick_common_v;
  real cmp_kick_diff_v;

  int  seed;
  int  decisions = 0;
  real last_difference;     // input seen at the last decision, offset and noise included

  initial begin
    seed = 2 * plusarg_seed() + 1;
    a_above_b = 1'b0;
    kick_a = 0.0;
    kick_b = 0.0;
  end

  function automatic real noise();
    return cmp_noise_v * $dist_normal(seed, 0, 1000000) * 1.0e-6;
  endfunction

  // DECISION
  // The latch settles 2 ns after the edge. The kick follows the decision, so it
  // moves the holds only for the decisions after it.
  always @(posedge compare) begin
    last_difference = hold_a - hold_b + cmp_offset_v + noise();
    a_above_b <= #2 last_difference > 0.0;
    decisions++;
    kick_a = kick_a + cmp_kick_common_v + 0.5 * cmp_kick_diff_v;
    kick_b = kick_b + cmp_kick_common_v - 0.5 * cmp_kick_diff_v;
  end

  task load(input string path);
    lookup(path, "cmp_offset_v", cmp_offset_v);
    lookup(path, "cmp_noise_v", cmp_noise_v);
    lookup(path, "cmp_kick_common_v", cmp_kick_common_v);
    lookup(path, "cmp_kick_diff_v", cmp_kick_diff_v);
  endtask

endmodule
