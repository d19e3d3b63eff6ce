// Hill-climb of the tank capacitor code on the detector's held carrier peak.
`timescale 1ns / 1ps

module tune_fsm (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] start_code,
  input  logic       a_above_b,   // hold_a > hold_b, valid one cycle after compare rises
  output logic [3:0] code,
  output logic       sample_a,    // high: hold cap A tracks the detector
  output logic       sample_b,
  output logic       det_reset,
  output logic       compare,
  output logic       done,
  output logic       tuned        // with done: a carrier was seen and the code sits on a peak
);

  typedef enum logic [2:0] {PRIME, MEASURE, CLIMB, STATUS, FINISHED} state_t;

  // RESET SYNCHRONISER
  logic [1:0] rst_sync;
  logic       run;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign run = rst_sync[1];

  // SEARCH STATE
  state_t     state;
  logic [1:0] phase;        // cycle within a step
  logic [3:0] code_q;
  logic [3:0] start_q;
  logic [3:0] best_code;
  logic       best_is_a;    // which hold cap keeps the best value
  logic       going_up;
  logic       reversed;     // the second side of the start is being searched
  logic [1:0] fails;        // successive codes that did not beat the best
  logic       track_a;
  logic       track_b;
  logic       hold_early;   // set on the falling edge in the middle of cycle 2
  logic       lower_below;  // the code under the best one held less
  logic       lower_above;  // the code over the best one held less

  // DECISION AT THE END OF A STEP
  logic       new_wins;
  logic [1:0] fails_next;
  logic       at_end;
  logic       other_side;
  logic       side_over;
  logic [3:0] best_next;

  assign new_wins   = best_is_a ? !a_above_b : a_above_b;
  assign fails_next = new_wins ? 2'd0 : fails + 2'd1;
  assign at_end     = going_up ? (code_q == 4'd15) : (code_q == 4'd0);
  assign other_side = going_up ? (start_q != 4'd0) : (start_q != 4'd15);
  assign side_over  = (fails_next == 2'd2) || at_end;
  assign best_next  = new_wins ? code_q : best_code;

  always_ff @(posedge clk) begin
    if (!run) begin
      code_q  <= start_code;
      start_q <= start_code;
    end else if (state == MEASURE && phase == 2'd3) begin
      best_code   <= code_q;
      lower_below <= 1'b0;
      lower_above <= 1'b0;
      going_up    <= (code_q != 4'd15);
      reversed  <= 1'b0;
      fails     <= 2'd0;
      code_q    <= (code_q != 4'd15) ? code_q + 4'd1 : code_q - 4'd1;
    end else if (state == CLIMB && phase == 2'd3) begin
      best_code <= best_next;

      // A new best came from the code before it, which held less. A code that
      // lost sits under the best when it is the best code's neighbour.
      if (new_wins) begin
        lower_below <= going_up;
        lower_above <= !going_up;
      end else begin
        if ({1'b0, code_q} == {1'b0, best_code} + 5'd1) lower_above <= 1'b1;
        if ({1'b0, code_q} + 5'd1 == {1'b0, best_code}) lower_below <= 1'b1;
      end

      if (!side_over) begin
        fails  <= fails_next;
        code_q <= going_up ? code_q + 4'd1 : code_q - 4'd1;
      end else if (!reversed && other_side) begin
        // A false win in the first direction must not end the search, so the
        // other side of the start is always tried against the held best.
        reversed <= 1'b1;
        going_up <= !going_up;
        fails    <= 2'd0;
        code_q   <= going_up ? start_q - 4'd1 : start_q + 4'd1;
      end else begin
        code_q <= best_next;
      end
    end
  end

  // STATUS
  // The free cap samples the detector's reset level in the status step, and the
  // reset level sits above the no-carrier level by more than the comparator's worst
  // offset, so the best value beats it only when a carrier was seen.
  logic best_above_reset;
  logic bracketed;

  assign best_above_reset = best_is_a ? a_above_b : !a_above_b;
  assign bracketed        = (lower_below || best_code == 4'd0) && (lower_above || best_code == 4'd15);

  // CONTROL SEQUENCE
  // run falls at once with rst_n and rises on a clock edge, so it serves as the
  // asynchronous reset of the control flops.
  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      state     <= PRIME;
      phase     <= 2'd0;
      best_is_a <= 1'b1;
      track_a   <= 1'b1;
      track_b   <= 1'b1;
      det_reset <= 1'b1;
      compare   <= 1'b0;
      done      <= 1'b0;
      tuned     <= 1'b0;
    end else begin
      case (state)
        // The prime step acquires the start code once and throws the value away. The
        // measure's hold then follows one cycle of reset after an acquisition, as every
        // later hold does, where a first hold after the long reset read up to 1.4 mV high.
        PRIME, MEASURE, CLIMB: begin
          phase     <= phase + 2'd1;
          det_reset <= 1'b0;
          compare   <= (phase == 2'd2) && (state == CLIMB);
          // A alone takes the start code's value in MEASURE, so that the detector drives
          // one cap in every step. Two caps held the start 1 mV under a later hold of
          // the same level. B keeps the prime step's value until it tracks the first
          // new code.
          case (phase)
            2'd2: begin
              track_a <= 1'b0;
              track_b <= 1'b0;
            end
            2'd3: begin
              if (state == PRIME) begin
                state <= MEASURE;
              end else if (state == MEASURE) begin
                best_is_a <= 1'b1;
                state     <= CLIMB;
              end else begin
                if (new_wins) best_is_a <= !best_is_a;
                if (side_over && (reversed || !other_side)) state <= STATUS;
              end
              det_reset <= 1'b1;
              track_a   <= (state == PRIME) || ((state == CLIMB) && (new_wins ? best_is_a : !best_is_a));
              track_b   <= (state == MEASURE) || ((state == CLIMB) && (new_wins ? !best_is_a : best_is_a));
            end
            default: ;
          endcase
        end

        // The best code is restored and the detector stays in reset for the whole
        // step, while the free cap takes the reset level.
        STATUS: begin
          phase   <= phase + 2'd1;
          compare <= (phase == 2'd2);
          case (phase)
            2'd2: begin
              track_a <= 1'b0;
              track_b <= 1'b0;
            end
            2'd3: begin
              state <= FINISHED;
              done  <= 1'b1;
              tuned <= best_above_reset && bracketed;
            end
            default: ;
          endcase
        end
        default: ;
      endcase
    end
  end

  // The free cap opens half a cycle into cycle 2, a quarter step before compare.
  always_ff @(negedge clk or negedge run)
    if (!run) hold_early <= 1'b0;
    else      hold_early <= (state != FINISHED) && (phase == 2'd2);

  assign code     = run ? code_q : start_code;
  assign sample_a = track_a && !hold_early;
  assign sample_b = track_b && !hold_early;

endmodule
