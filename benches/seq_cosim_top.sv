// seq_cosim_top: the d_cosim wrapper of capwidth_seq for benches/selftest.sp and benches/own/seq_cosim.sp.
// One input vector and one output vector, so the port order is fixed:
//   din  = {TCK, RST_N, START, CK, PWM}   (din[4] = TCK: d_cosim maps the a-device's first input node to the MSB)
//   dout = {TEST, SDO, DONE}              (dout[2] = TEST, the first node of its output list)
// Build (from the project root), before the bench runs:
//   iverilog -g2012 -o build/seq/capwidth_seq_cosim.vvp rtl/capwidth_seq.sv benches/seq_cosim_top.sv
`timescale 1ns / 1ps
module seq_cosim_top (
    input  logic [4:0] din,
    output logic [2:0] dout
);
  capwidth_seq u_seq (
      .TCK  (din[4]),
      .RST_N(din[3]),
      .START(din[2]),
      .CK   (din[1]),
      .PWM  (din[0]),
      .TEST (dout[2]),
      .SDO  (dout[1]),
      .DONE (dout[0])
  );
endmodule
