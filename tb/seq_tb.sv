// ---------------------------------------------------------------------------------------------
// seq_tb.sv  sequencer against an ideal PWM, self-checking
// ---------------------------------------------------------------------------------------------

// CK edges fall on TCK rising edges, and each ideal pulse starts 1 ns after a CK fall. SDO is
// read on TCK rising edges.
`timescale 1ns / 1ps
module seq_tb;
  logic TCK = 1'b0, RST_N = 1'b0, START = 1'b0, CK = 1'b0, PWM = 1'b0;
  logic TEST, SDO, DONE;
  integer passed = 0, failed = 0;

  capwidth_seq dut (.TCK, .RST_N, .START, .CK, .PWM, .TEST, .SDO, .DONE);

  always #125 TCK = ~TCK;

  // stimulus controls
  real    pwm_ns   = 0.0;   // pulse width; < 0: stuck high
  logic   ck_run   = 1'b1;
  integer stop_at  = -1;    // CK periods after START at which CK stops (-1: never)
  integer nper     = 0;

  // CK: toggles every 100 TCK rising edges while ck_run
  initial begin
    forever begin
      repeat (100) @(posedge TCK);
      if (ck_run) CK <= ~CK;
    end
  end
  // PWM: an ideal pulse after each CK fall
  always @(negedge CK) begin
    if (pwm_ns > 0.0) begin
      #1 PWM = 1'b1;
      #(pwm_ns) PWM = 1'b0;
    end
  end
  always @* if (pwm_ns < 0.0) PWM = 1'b1; else if (pwm_ns == 0.0) PWM = 1'b0;

  // TEST must rise within 4 TCK after a CK rise
  time last_ck_rise = 0;
  integer test_bad = 0;
  always @(posedge CK) last_ck_rise = $time;
  always @(posedge TEST) if ($time - last_ck_rise > 4 * 250) test_bad = test_bad + 1;

  task automatic check(input string what, input integer got, input integer want);
    if (got === want) begin
      passed = passed + 1;
      $display("PASS %s: %0d", what, got);
    end else begin
      failed = failed + 1;
      $display("FAIL %s: got %0d, want %0d", what, got, want);
    end
  endtask

  // expected count: TCK falling edges inside each pulse (edges 125 ns + k 250 ns after the CK
  // fall, pulse from 1 ns to 1 ns + w), over 8 periods
  function automatic integer ticks(input real w);
    integer k, n;
    n = 0;
    for (k = 0; k < 200; k = k + 1)
      if (125.0 + 250.0 * k >= 1.0 && 125.0 + 250.0 * k < 1.0 + w) n = n + 1;
    return 8 * n;
  endfunction

  // one test: START, then read SDO; returns the code (-1: no start bit, -2: no DONE)
  task automatic run(output integer code, output integer test_rose);
    integer i, guard;
    code = -1;
    test_rose = 0;
    @(posedge TCK);
    START <= 1'b1;
    repeat (4) @(posedge TCK);
    START <= 1'b0;
    guard = 0;
    while (SDO !== 1'b1 && guard < 40 * 200) begin
      @(posedge TCK);
      if (TEST === 1'b1) test_rose = 1;
      if (ck_run && stop_at >= 0 && TEST === 1'b1) begin
        // count CK periods after TEST and stop CK when asked
        if (CK === 1'b1 && $time - last_ck_rise <= 250) begin
          nper = nper + 1;
          if (nper == stop_at) ck_run = 1'b0;
        end
      end
      guard = guard + 1;
    end
    if (SDO === 1'b1) begin
      code = 0;
      for (i = 0; i < 12; i = i + 1) begin
        @(posedge TCK);
        code = (code << 1) | (SDO === 1'b1);
      end
      guard = 0;
      while (DONE !== 1'b1 && guard < 10) begin
        @(posedge TCK);
        guard = guard + 1;
      end
      if (DONE !== 1'b1) code = -2;
    end
  endtask

  integer code, rose;
  initial begin
    repeat (3) @(posedge TCK);
    RST_N = 1'b1;
    // idle after reset: outputs known and still
    repeat (400) @(posedge TCK);
    check("idle TEST/SDO/DONE", {TEST, SDO, DONE}, 0);

    pwm_ns = 11034.0;
    run(code, rose);
    check("count at 11.034 us", code, ticks(11034.0));
    check("TEST rose", rose, 1);
    check("TEST low after", TEST, 0);
    check("DONE", DONE, 1);

    pwm_ns = 22500.0;
    run(code, rose);
    check("count at 22.5 us", code, ticks(22500.0));

    pwm_ns = 0.0;
    run(code, rose);
    check("count, PWM stuck low", code, 0);

    pwm_ns = -1.0;
    run(code, rose);
    check("count, PWM stuck high", code, 1600);
    pwm_ns = 0.0;

    // CK stopped inside the window: 512 TCK without an edge -> 0xFFF
    pwm_ns = 11034.0;
    nper = 0;
    stop_at = 11;
    run(code, rose);
    check("CK stopped in the window -> 0xFFF", code, 12'hFFF);
    check("TEST dropped after timeout", TEST, 0);

    // CK stopped before START -> 0xFFF, DONE still rises
    stop_at = -1;
    ck_run = 1'b0;
    run(code, rose);
    check("CK stopped before START -> 0xFFF", code, 12'hFFF);
    check("DONE after timeout", DONE, 1);
    check("TEST never rose without CK", rose, 0);
    ck_run = 1'b1;

    check("TEST rose only near a CK rise", test_bad, 0);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
