// Gain of the LNA and its output tank against bank code and frequency.
`timescale 1ns / 1ps

module lna_gain (
  input  logic [3:0] code,
  input  real        frequency,   // Hz
  output real        s21_db,
  output real        tank_db      // tank peak voltage over source peak EMF
);

  import model_params::*;

  localparam real PI = 3.14159265358979;

  // PARAMETERS
  real tank_l_h;
  real tank_c_fixed_f;
  real tank_c_bit0_f;
  real tank_c_bit1_f;
  real tank_c_bit2_f;
  real tank_c_bit3_f;
  real tank_q0;
  real tank_q_per_code;
  real s21_peak_db0;
  real s21_peak_db_per_code;
  real input_f_hz;
  real input_q;
  real tank_over_s21_db;

  // EQUATIONS
  function automatic real capacitance(logic [3:0] k);
    return tank_c_fixed_f + k[0] * tank_c_bit0_f + k[1] * tank_c_bit1_f
         + k[2] * tank_c_bit2_f + k[3] * tank_c_bit3_f;
  endfunction

  function automatic real resonance_hz(logic [3:0] k);
    return 1.0 / (2.0 * PI * $sqrt(tank_l_h * capacitance(k)));
  endfunction

  function automatic real loaded_q(logic [3:0] k);
    return tank_q0 + tank_q_per_code * k;
  endfunction

  function automatic real peak_db(logic [3:0] k);
    return s21_peak_db0 + s21_peak_db_per_code * k;
  endfunction

  // The input match (Lg, Ct and Ls in series) shapes S21 as a second, fixed resonance.
  function automatic real s21_at(logic [3:0] k, real f);
    real f0;
    real detuning;
    real match;
    f0 = resonance_hz(k);
    detuning = loaded_q(k) * (f / f0 - f0 / f);
    match = input_q * (f / input_f_hz - input_f_hz / f);
    return peak_db(k) - 10.0 * $log10(1.0 + detuning * detuning) - 10.0 * $log10(1.0 + match * match);
  endfunction

  task evaluate();
    s21_db  = s21_at(code, frequency);
    tank_db = s21_db + tank_over_s21_db;
  endtask

  always @(code, frequency) evaluate();

  task load(input string path);
    lookup(path, "tank_l_h", tank_l_h);
    lookup(path, "tank_c_fixed_f", tank_c_fixed_f);
    lookup(path, "tank_c_bit0_f", tank_c_bit0_f);
    lookup(path, "tank_c_bit1_f", tank_c_bit1_f);
    lookup(path, "tank_c_bit2_f", tank_c_bit2_f);
    lookup(path, "tank_c_bit3_f", tank_c_bit3_f);
    lookup(path, "tank_q0", tank_q0);
    lookup(path, "tank_q_per_code", tank_q_per_code);
    lookup(path, "s21_peak_db0", s21_peak_db0);
    lookup(path, "s21_peak_db_per_code", s21_peak_db_per_code);
    lookup(path, "input_f_hz", input_f_hz);
    lookup(path, "input_q", input_q);
    lookup(path, "tank_over_s21_db", tank_over_s21_db);
    evaluate();
  endtask

endmodule
