// Self-checking testbench of tune_fsm on the real-number model of tank, detector and comparator.
`timescale 1ns / 1ps

module fsm_tb;

  localparam real PI            = 3.14159265358979;
  localparam real CARRIER_HZ    = 866.0e6;
  localparam real LD_H          = 11.7e-9;
  localparam real UNIT_F        = 80.0e-15;   // bank LSB
  localparam real SLOPE_V_PER_DB = 0.008;     // least detector slope at the best code, worst corner
  localparam real CARRIER_EMF_V = 0.03557;    // -25 dBm from 50 ohm
  localparam real WEAK_EMF_V    = 0.01125;    // -35 dBm
  localparam real NO_CARRIER_V  = 0.6;        // held level with no carrier
  localparam real THRESHOLD_V   = 4.0e-3;     // reset level over NO_CARRIER_V, above the 2 mV offsets
  localparam real LOSS_LIMIT_DB = 0.5;
  localparam real FIRST_HOLD_V  = 1.5e-3;     // first hold after the long reset, read high
  localparam int  CYCLE_LIMIT   = 75;         // 3.75 us from reset release
  localparam int  WAIT_LIMIT    = 200;
  localparam real HOLD_LEAD_NS  = 20.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] start_code = 4'd0;
  logic       a_above_b;
  logic [3:0] code;
  logic       sample_a, sample_b, det_reset, compare, done, tuned;

  real s21_db, tank_db, amplitude;
  real carrier_emf_v = CARRIER_EMF_V;
  real hold_a, hold_b, kick_a, kick_b;
  real carrier_hz = CARRIER_HZ;

  // DUT AND PLANT
  tune_fsm dut (.*);

  lna_gain gain (.code, .frequency(carrier_hz), .s21_db, .tank_db);

  always @(tank_db, carrier_emf_v) amplitude = carrier_emf_v * 10.0 ** (tank_db / 20.0);

  detector_hold detector (.amplitude, .det_reset, .sample_a, .sample_b, .kick_a, .kick_b,
                          .hold_a, .hold_b);

  comparator decision (.hold_a, .hold_b, .compare, .a_above_b, .kick_a, .kick_b);

  always #25 clk = !clk;

  // PLANT SETTINGS
  // The fixed capacitance puts the carrier's resonance a fraction `between` of the
  // way from code best to the next, whatever the bank's own steps are.
  task automatic set_plant(input real q, input int best, input real bit3_scale,
                           input real between = 0.0);
    gain.tank_l_h = LD_H;
    gain.tank_c_bit0_f = UNIT_F;
    gain.tank_c_bit1_f = 2.0 * UNIT_F;
    gain.tank_c_bit2_f = 4.0 * UNIT_F;
    gain.tank_c_bit3_f = 8.0 * UNIT_F * bit3_scale;
    gain.tank_c_fixed_f = 0.0;
    gain.tank_c_fixed_f = 1.0 / ((2.0 * PI * CARRIER_HZ) ** 2 * LD_H) - gain.capacitance(best)
                        - between * (gain.capacitance(best + 1) - gain.capacitance(best));
    gain.tank_q0 = q;
    gain.tank_q_per_code = 0.0;
    gain.s21_peak_db0 = 11.2;
    gain.s21_peak_db_per_code = 0.0;
    gain.input_f_hz = CARRIER_HZ;
    gain.input_q = 0.0;
    gain.tank_over_s21_db = 6.0;
    gain.evaluate();
  endtask

  // A linear detector whose slope is SLOPE_V_PER_DB at the best code's amplitude at
  // -25 dBm, and falls with the amplitude away from it (d level / dB = gain A ln 10 / 20).
  // Its reset level sits THRESHOLD_V above its no-carrier level.
  task automatic set_errors(input real offset_v, input real emf_v = CARRIER_EMF_V);
    real best_amplitude;
    best_amplitude = CARRIER_EMF_V * 10.0 ** ((gain.s21_peak_db0 + gain.tank_over_s21_db) / 20.0);
    carrier_emf_v = emf_v;
    detector.det_c0_v = NO_CARRIER_V;
    detector.det_gain = SLOPE_V_PER_DB / (best_amplitude * $ln(10.0) / 20.0);
    detector.det_knee_v = 0.0;
    detector.det_a_to_b_v = 0.0;
    detector.det_droop_v_per_s = 0.0;
    detector.det_repeat_v = 0.0;
    detector.det_reset_v = NO_CARRIER_V + THRESHOLD_V;
    detector.det_acquire_min_s = 50.0e-9;
    detector.det_first_v = 0.0;
    decision.cmp_cm_low_v = 0.6;
    decision.cmp_cm_high_v = 1.2;
    decision.cmp_offset_low_v = offset_v;
    decision.cmp_offset_high_v = offset_v;
    decision.cmp_noise_v = 0.0;
    decision.cmp_kick_common_v = 0.0;
    decision.cmp_kick_diff_a_v = 0.0;
    decision.cmp_kick_diff_b_v = 0.0;
  endtask

  // HOLD AHEAD OF COMPARE
  realtime fell_a = -1.0e9;
  realtime fell_b = -1.0e9;
  int      timing_errors = 0;

  always @(negedge sample_a) fell_a = $realtime;
  always @(negedge sample_b) fell_b = $realtime;

  always @(posedge compare)
    if (sample_a !== 1'b0 || sample_b !== 1'b0
        || $realtime - fell_a < HOLD_LEAD_NS || $realtime - fell_b < HOLD_LEAD_NS) begin
      timing_errors++;
      $display("# compare at %.1f ns: A holds since %.1f ns, B since %.1f ns", $realtime,
               sample_a ? $realtime : fell_a, sample_b ? $realtime : fell_b);
    end

  // JUDGING
  int  cases = 0;
  int  failures = 0;
  real worst_loss = 0.0;
  int  worst_cycles = 0;

  function automatic int best_code();
    int best;
    best = 0;
    for (int k = 1; k < 16; k++)
      if (gain.s21_at(k, CARRIER_HZ) > gain.s21_at(best, CARRIER_HZ)) best = k;
    return best;
  endfunction

  // Waits for done from a release 25 ns ahead of a rising edge, then judges the search.
  // The loss is judged at the -25 dBm carrier alone, and tuned against the expected value.
  task automatic finish_case(input string label, input int start, input string fault_in_reset,
                             input bit judge_loss = 1, input bit expect_tuned = 1);
    realtime released;
    int      cycles;
    int      errors_before;
    int      timing_before;
    int      best;
    real     loss;
    string   reasons;

    errors_before = detector.errors;
    timing_before = timing_errors;
    rst_n = 1'b1;
    released = $realtime;
    cycles = 0;
    while (!done && cycles < WAIT_LIMIT) begin
      @(posedge clk or posedge done);
      if (!done) cycles++;
    end
    cycles = $rtoi(($realtime - released + 49.0) / 50.0);

    best = best_code();
    loss = gain.s21_at(best, CARRIER_HZ) - gain.s21_at(code, CARRIER_HZ);
    reasons = fault_in_reset;
    if (!done) reasons = {reasons, ", no done"};
    if (cycles > CYCLE_LIMIT) reasons = {reasons, $sformatf(", %0d cycles", cycles)};
    if (judge_loss && loss >= LOSS_LIMIT_DB) reasons = {reasons, ", loss"};
    if (done && tuned !== expect_tuned) reasons = {reasons, $sformatf(", tuned %b", tuned)};
    if (detector.errors != errors_before) reasons = {reasons, ", short acquisition"};
    if (timing_errors != timing_before) reasons = {reasons, ", hold too close to compare"};

    cases++;
    if (done && judge_loss && loss > worst_loss) worst_loss = loss;
    if (done && cycles > worst_cycles) worst_cycles = cycles;
    if (reasons.len() != 0) begin
      failures++;
      $display("# fail: %s, start %0d: code %0d against best %0d, loss %.3f dB, %0d cycles%s",
               label, start, code, best, loss, cycles, reasons);
    end
  endtask

  task automatic run_case(input string label, input int start, input bit judge_loss = 1,
                          input bit expect_tuned = 1);
    rst_n = 1'b0;
    start_code = start[3:0];
    repeat (3) @(posedge clk);
    #25 finish_case(label, start, "", judge_loss, expect_tuned);
  endtask

  // rst_n falls a given time into a search from one start, and a search from a
  // second start follows.
  task automatic reset_case(input string label, input int first, input int second,
                            input real reset_after_ns);
    string in_reset;
    rst_n = 1'b0;
    start_code = first[3:0];
    repeat (3) @(posedge clk);
    #25 rst_n = 1'b1;
    #(reset_after_ns) rst_n = 1'b0;
    start_code = second[3:0];
    #1;
    in_reset = "";
    if (code !== start_code || det_reset !== 1'b1 || sample_a !== 1'b1 || sample_b !== 1'b1
        || compare !== 1'b0 || done !== 1'b0 || tuned !== 1'b0)
      in_reset = $sformatf(", outputs in reset code %b det_reset %b sample %b%b compare %b done %b tuned %b",
                           code, det_reset, sample_a, sample_b, compare, done, tuned);
    repeat (3) @(posedge clk);
    #25 finish_case(label, second, in_reset);
  endtask

  // CASES
  real offsets [3] = '{0.0, 2.0e-3, -2.0e-3};
  real q_values [2] = '{3.0, 3.5};
  int  far_starts [2] = '{0, 15};

  initial begin : cases_run
    string label;

    // Listed miss, run on its own: at a Q of 1.5 the flanks are so shallow that two
    // steps far from the best gain less than a 2 mV error, and the climb stops.
    if ($test$plusargs("low_q")) begin
      foreach (offsets[o])
        for (int best = 2; best <= 13; best++)
          for (int start = 0; start < 16; start++) begin
            set_plant(1.5, best, 1.0);
            set_errors(offsets[o]);
            label = $sformatf("Q 1.5, best %0d, offset %.0f mV", best, offsets[o] * 1e3);
            run_case(label, start);
          end
      report();
    end

    foreach (offsets[o])
      foreach (q_values[i])
        for (int best = 2; best <= 13; best++)
          for (int start = 0; start < 16; start++) begin
            set_plant(q_values[i], best, 1.0);
            set_errors(offsets[o]);
            label = $sformatf("Q %.1f, best %0d, offset %.0f mV", q_values[i], best, offsets[o] * 1e3);
            run_case(label, start);
          end

    // Flat top: the carrier midway between two codes leaves four codes within
    // 0.1 dB of the best.
    foreach (offsets[o])
      for (int best = 2; best <= 12; best++)
        for (int start = 0; start < 16; start++) begin
          set_plant(3.0, best, 1.0, 0.5);
          set_errors(offsets[o]);
          label = $sformatf("flat top Q 3.0, midway %0d to %0d, offset %.0f mV", best, best + 1,
                            offsets[o] * 1e3);
          run_case(label, start);
        end

    // Bit 3 at 85% of its weight makes the step from code 7 to 8 lower the capacitance.
    foreach (offsets[o])
      foreach (q_values[i])
        for (int best = 6; best <= 9; best++)
          for (int start = 0; start < 16; start++) begin
            set_plant(q_values[i], best, 0.85);
            set_errors(offsets[o]);
            label = $sformatf("bit 3 at 85%%, Q %.1f, best %0d, offset %.0f mV", q_values[i], best,
                              offsets[o] * 1e3);
            run_case(label, start);
          end

    // The first hold after the long reset reads high, which must not keep a far start.
    foreach (offsets[o])
      foreach (q_values[i])
        for (int best = 2; best <= 13; best++)
          foreach (far_starts[s]) begin
            set_plant(q_values[i], best, 1.0);
            set_errors(offsets[o]);
            detector.det_first_v = FIRST_HOLD_V;
            label = $sformatf("first hold high, Q %.1f, best %0d, offset %.0f mV", q_values[i], best,
                              offsets[o] * 1e3);
            run_case(label, far_starts[s]);
          end

    // No carrier: every code holds the no-carrier level, and tuned must stay low
    // whichever way the offset leans.
    foreach (offsets[o])
      for (int start = 0; start < 16; start++) begin
        set_plant(3.0, 7, 1.0);
        set_errors(offsets[o], 0.0);
        label = $sformatf("no carrier, offset %.0f mV", offsets[o] * 1e3);
        run_case(label, start, 0, 0);
      end

    // A -35 dBm carrier from the best code and its neighbours: the rise per code is near
    // the offset, so the loss is not judged, but tuned must read high.
    foreach (offsets[o])
      foreach (q_values[i])
        for (int best = 2; best <= 13; best++)
          for (int start = best - 1; start <= best + 1; start++) begin
            set_plant(q_values[i], best, 1.0);
            set_errors(offsets[o], WEAK_EMF_V);
            label = $sformatf("-35 dBm, Q %.1f, best %0d, offset %.0f mV", q_values[i], best,
                              offsets[o] * 1e3);
            run_case(label, start, 0, 1);
          end

    // Reset in the middle of a climb, at every phase of several steps.
    for (int step = 0; step < 24; step++) begin
      set_plant(3.0, 10, 1.0);
      set_errors(0.0);
      label = $sformatf("reset %0d ns into a search from 0, best 10", 310 + 35 * step);
      reset_case(label, 0, 15, 310.0 + 35.0 * step);
      label = $sformatf("reset %0d ns into a search from 15, best 4", 310 + 35 * step);
      set_plant(3.0, 4, 1.0);
      reset_case(label, 15, 0, 310.0 + 35.0 * step);
    end

    report();
  end

  task report();
    $display("cases = %0d", cases);
    $display("worst_loss_db = %.4f", worst_loss);
    $display("worst_cycles = %0d", worst_cycles);
    $display("failures = %0d", failures);
    $finish;
  endtask

endmodule
