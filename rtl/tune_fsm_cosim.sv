// Wrapper of tune_fsm for ngspice's d_cosim, with one input and one output vector.
`timescale 1ns / 1ps

module tune_fsm_cosim (
  input  logic [6:0] din,    // {a_above_b, start_code[3:0], rst_n, clk}
  output logic [9:0] dout    // {tuned, done, compare, det_reset, sample_b, sample_a, code[3:0]}
);

  tune_fsm fsm (
    .clk        (din[0]),
    .rst_n      (din[1]),
    .start_code (din[5:2]),
    .a_above_b  (din[6]),
    .code       (dout[3:0]),
    .sample_a   (dout[4]),
    .sample_b   (dout[5]),
    .det_reset  (dout[6]),
    .compare    (dout[7]),
    .done       (dout[8]),
    .tuned      (dout[9])
  );

endmodule
