// -----------------------------------------------------------------------------------------------
// seq_cosim_top.sv  d_cosim wrapper of the self-test sequencer
// -----------------------------------------------------------------------------------------------

`timescale 1ns / 1ps
module seq_cosim_top (
    input  logic [4:0] din,
    output logic [2:0] dout
);
  // d_cosim maps the a-device's first node to the MSB, so din[4] is TCK and dout[2] is TEST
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
