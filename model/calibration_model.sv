// Calibration of the bank code by tune_fsm on the real-number model of the LNA.
`timescale 1ns / 1ps

module calibration_model;

  import model_params::*;

  localparam int  CYCLE_LIMIT = 200;
  localparam real RELEASE_NS  = 2000.0;   // rst_n release of the transistor bench

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] start_code = 4'd0;
  logic       a_above_b;
  logic [3:0] code;
  logic       sample_a, sample_b, det_reset, compare, done, tuned;

  real carrier_hz;
  real carrier_emf_v;   // source peak EMF
  real s21_db, tank_db;
  real amplitude;       // tank peak, V
  real hold_a, hold_b, kick_a, kick_b;

  // BLOCKS
  tune_fsm fsm (.*);

  lna_gain gain (.code, .frequency(carrier_hz), .s21_db, .tank_db);

  always @(tank_db, carrier_emf_v) amplitude = carrier_emf_v * 10.0 ** (tank_db / 20.0);

  detector_hold detector (.amplitude, .det_reset, .sample_a, .sample_b, .kick_a, .kick_b,
                          .hold_a, .hold_b);

  comparator decision (.hold_a, .hold_b, .compare, .a_above_b, .kick_a, .kick_b);

  always #25 clk = !clk;

  // START CODES
  int starts [$];

  task parse_starts(input string list);
    string token;
    int    first;
    int    value;
    first = 0;
    for (int i = 0; i <= list.len(); i++) begin
      if (i == list.len() || list.substr(i, i) == ",") begin
        token = list.substr(first, i - 1);
        if (token.len() == 0) $fatal(1, "model: empty start code in +starts=%s", list);
        for (int j = 0; j < token.len(); j++)
          if (token[j] < "0" || token[j] > "9")
            $fatal(1, "model: start code '%s' in +starts=%s is not a number", token, list);
        value = token.atoi();
        if (value > 15) $fatal(1, "model: start code %0d is outside 0 to 15", value);
        starts.push_back(value);
        first = i + 1;
      end
    end
  endtask

  // RUN
  int errors = 0;

  initial begin : run
    string   path;
    string   list;
    realtime released, finished;
    real     best_db;
    int      best_code;
    int      cycles;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=PATH given");
    lookup(path, "carrier_hz", carrier_hz);
    lookup(path, "carrier_emf_v", carrier_emf_v);
    gain.load(path);
    detector.load(path);
    decision.load(path);

    if ($value$plusargs("starts=%s", list)) parse_starts(list);
    else for (int k = 0; k < 16; k++) starts.push_back(k);

    best_db = gain.s21_at(0, carrier_hz);
    best_code = 0;
    for (int k = 1; k < 16; k++)
      if (gain.s21_at(k, carrier_hz) > best_db) begin
        best_db = gain.s21_at(k, carrier_hz);
        best_code = k;
      end

    foreach (starts[n]) begin
      // Every release falls 25 ns ahead of a rising edge, as at 2 us.
      start_code = starts[n];
      if (n == 0) #(RELEASE_NS);
      else begin
        @(posedge clk);
        #25 rst_n = 1'b0;
        #200;
      end
      rst_n = 1'b1;
      released = $realtime;

      cycles = 0;
      while (!done && cycles < CYCLE_LIMIT) begin
        @(posedge clk or posedge done);
        if (!done) cycles++;
      end
      finished = $realtime;
      if (!done) begin
        errors++;
        $display("model: error: start %0d gave no done within %0d cycles", starts[n], CYCLE_LIMIT);
        continue;
      end

      $display("# start %0d: final code %0d, best code %0d, search %.3f us, tuned %0d",
               starts[n], code, best_code, (finished - released) * 1.0e-3, tuned);
      $display("s21_db = %.4f", gain.s21_at(code, carrier_hz));
      $display("loss_db = %.4f", best_db - gain.s21_at(code, carrier_hz));
      $display("search_us = %.4f", (finished - released) * 1.0e-3);
    end

    errors += detector.errors;
    $display("model_cases = %0d", starts.size());
    if (errors != 0) $fatal(1, "model: %0d errors", errors);
    $finish;
  end

endmodule
