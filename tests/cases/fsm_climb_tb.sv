// Search of tune_fsm against a tank-gain curve, from every start code, with decision errors.
`timescale 1ns / 1ps

module fsm_climb_tb;

  localparam real SLOPE_MV_PER_DB = 8.0;   // least detector slope of the budget
  localparam real LOSS_LIMIT_DB   = 0.5;
  localparam int  CYCLE_LIMIT     = 75;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] start_code = 4'd0;
  logic       a_above_b = 1'b0;
  logic [3:0] code;
  logic       sample_a, sample_b, det_reset, compare, done, tuned;

  tune_fsm dut (.*);

  always #25 clk = !clk;

  // PLANT
  real q_loaded;
  real centre_offset;      // 866 MHz lies this many steps above the best code's frequency
  int  best_code;
  real error_mv;
  int  error_mode;         // 0: offset toward A, 1: toward the new sample, 2: toward the best
  real freq [16];
  real held_a, held_b;

  function automatic real step_of(int k);
    return 0.021 - 0.008 * k / 14.0;
  endfunction

  task automatic build_bank();
    real f_best;
    freq[0] = 1.0;
    for (int k = 1; k < 16; k++) freq[k] = freq[k - 1] * (1.0 - step_of(k - 1));
    f_best = freq[best_code] * (1.0 + centre_offset * step_of(best_code));
    for (int k = 0; k < 16; k++) freq[k] = freq[k] / f_best;
  endtask

  function automatic real gain_db(int k);
    real detune;
    detune = freq[k] - 1.0 / freq[k];
    return -10.0 * $log10(1.0 + (q_loaded * detune) ** 2);
  endfunction

  function automatic real detector_mv(int k);
    return 600.0 + SLOPE_MV_PER_DB * gain_db(k);
  endfunction

  always @(negedge sample_a) held_a = detector_mv(code);
  always @(negedge sample_b) held_b = detector_mv(code);

  // Decision error: mode 1 always helps the value just sampled, mode 2 always helps the best.
  always @(posedge compare) begin
    real difference;
    difference = held_a - held_b;
    case (error_mode)
      0: difference = difference + error_mv;
      1: difference = difference + (dut.best_is_a ? -error_mv : error_mv);
      default: difference = difference + (dut.best_is_a ? error_mv : -error_mv);
    endcase
    #2 a_above_b = difference > 0.0;
  end

  // CASES
  int failures [3][2];     // by error mode, and 1 mV or 2 mV
  int cases = 0;
  real worst_loss = 0.0;
  int worst_cycles = 0;

  task automatic run_case(int start);
    int cycles;
    real loss, best_gain, released_at;
    rst_n = 1'b0;
    start_code = start[3:0];
    repeat (3) @(posedge clk);
    #10 rst_n = 1'b1;
    released_at = $realtime;
    fork
      wait (done);
      #10000;
    join_any
    disable fork;
    cycles = $rtoi(($realtime - released_at + 49.0) / 50.0);
    best_gain = -100.0;
    for (int k = 0; k < 16; k++) if (gain_db(k) > best_gain) best_gain = gain_db(k);
    loss = best_gain - gain_db(code);
    cases++;
    if (loss > worst_loss) worst_loss = loss;
    if (cycles > worst_cycles) worst_cycles = cycles;
    if (!done || loss > LOSS_LIMIT_DB || cycles > CYCLE_LIMIT) begin
      failures[error_mode][(error_mv > 1.5 || error_mv < -1.5) ? 1 : 0]++;
      $display("miss: q %.1f best %0d offset %.2f error %.1f mV mode %0d start %0d -> code %0d, loss %.3f dB, %0d cycles",
               q_loaded, best_code, centre_offset, error_mv, error_mode, start, code, loss, cycles);
    end
  endtask

  initial begin
    foreach (freq[k]) freq[k] = 1.0;
    foreach (failures[m, e]) failures[m][e] = 0;
    for (int q_index = 0; q_index < 2; q_index++)
      for (int best = 2; best <= 13; best++)
        for (int offset_index = 0; offset_index < 2; offset_index++)
          for (int mode = 0; mode < 3; mode++)
            for (int size = -2; size <= 2; size++)
              for (int start = 0; start < 16; start++) begin
                if (size == 0 || (mode != 0 && size < 0)) continue;
                q_loaded = q_index ? 3.5 : 3.0;
                best_code = best;
                centre_offset = offset_index ? 0.45 : 0.0;
                error_mode = mode;
                error_mv = size;
                build_bank();
                run_case(start);
              end
    $display("cases = %0d", cases);
    $display("worst_loss_db = %.4f", worst_loss);
    $display("worst_cycles = %0d", worst_cycles);
    $display("offset_failures = %0d", failures[0][0] + failures[0][1]);
    $display("toward_best_failures = %0d", failures[2][0] + failures[2][1]);
    $display("toward_new_1mv_failures = %0d", failures[1][0]);
    $display("toward_new_2mv_failures = %0d", failures[1][1]);
    $finish;
  end

endmodule
