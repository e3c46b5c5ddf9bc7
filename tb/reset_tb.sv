// ---------------------------------------------------------------------------------------------
// reset_tb.sv: sequencer outputs known after reset from power-up
// ---------------------------------------------------------------------------------------------
`timescale 1ns / 1ps
module reset_tb;

  // Every net starts unknown, as Icarus starts a reg, so the flops inside the sequencer come up
  // at x too; RST_N is then asserted from x.
  logic TCK, RST_N, START, CK, PWM;
  logic TEST, SDO, DONE;

  capwidth_seq dut (.TCK, .RST_N, .START, .CK, .PWM, .TEST, .SDO, .DONE);

  localparam int CYCLES = 4000;  // TCK cycles checked after reset: one whole test and its word

  initial begin
    #100 TCK = 1'b0;
    forever #125 TCK = ~TCK;
  end

  // ---- inputs ----
  // CK at 20 kHz and an 11 us PWM pulse after each CK fall, from the first TCK
  int ticks = 0;
  initial begin
    @(posedge TCK);
    CK  <= 1'b0;
    PWM <= 1'b0;
    forever begin
      @(posedge TCK);
      ticks = ticks + 1;
      if (ticks % 100 == 0) CK <= ~CK;
      PWM <= (CK == 1'b0) && (ticks % 200 >= 100) && (ticks % 200 < 144);
    end
  end

  int x_outputs = 0, cycles = 0;

  function automatic int unknown_bits(input logic [2:0] outputs);
    int n = 0;
    for (int i = 0; i < 3; i++) if ($isunknown(outputs[i])) n++;
    return n;
  endfunction

  initial begin
    #10 START = 1'b0;

    // asserted before TCK starts, released between TCK edges
    #40 RST_N = 1'b0;
    #1 x_outputs = unknown_bits({TEST, SDO, DONE});
    repeat (4) @(posedge TCK);
    x_outputs = x_outputs + unknown_bits({TEST, SDO, DONE});
    if ({TEST, SDO, DONE} !== 3'b000) $display("outputs %b while RST_N is low", {TEST, SDO, DONE});
    #30 RST_N = 1'b1;

    // idle cycles, then a START with the inputs driven
    repeat (CYCLES) begin
      @(posedge TCK);
      cycles = cycles + 1;
      if (cycles == 200) START <= 1'b1;
      if (cycles == 204) START <= 1'b0;
      if ($isunknown({TEST, SDO, DONE})) begin
        x_outputs = x_outputs + unknown_bits({TEST, SDO, DONE});
        $display("x on the outputs at cycle %0d: TEST %b, SDO %b, DONE %b", cycles, TEST, SDO, DONE);
      end
    end

    $display("outputs at the end: TEST %b, SDO %b, DONE %b", TEST, SDO, DONE);
    $display("x_outputs = %0d", x_outputs);
    $display("cycles = %0d", cycles);
    $finish;
  end
endmodule
