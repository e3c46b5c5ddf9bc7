// ---------------------------------------------------------------------------------------------
// logic_tb.sv: sequencer around the real-number model, self-checking
// ---------------------------------------------------------------------------------------------
`timescale 1ns / 1ps
module logic_tb;

  // ---- nets ----
  logic       TCK = 1'b0, RST_N = 1'b0, START = 1'b0, CK = 1'b0;
  logic [4:0] OT = 5'd16;
  logic [3:0] GT = 4'd8;
  logic       OUT, PWM, TEST, SDO, DONE;

  typedef enum {FROM_MODEL, IDEAL, STUCK_LOW, STUCK_HIGH} pwm_source_t;
  pwm_source_t pwm_source = FROM_MODEL;
  logic        ideal_pulse = 1'b0;
  assign PWM = (pwm_source == FROM_MODEL) ? OUT :
               (pwm_source == IDEAL)      ? ideal_pulse : (pwm_source == STUCK_HIGH);

  capwidth_model model (.CK, .TEST, .OT, .GT, .OUT);
  capwidth_seq   dut   (.TCK, .RST_N, .START, .CK, .PWM, .TEST, .SDO, .DONE);

  // ---- clocks ----
  localparam real TCK_NS            = 250.0;
  localparam real NOMINAL           = 353.1;  // 8 x 11.034 us at 4 MHz
  // pedestal within 2 % FS (350 ns) and span within 2 % (121 ns of the pair's 6.034 us), as the
  // pedestal_typical and span_typical rows allow, plus half a tick, in each of 8 periods
  localparam real NOMINAL_TOLERANCE = 8 * (0.5 + (350.0 + 120.7) / TCK_NS);
  localparam int  WINDOW_LOW        = 339;    // typical count -4 %
  localparam int  WINDOW_HIGH       = 367;    // typical count +4 %

  always #(TCK_NS / 2) TCK = ~TCK;

  int   ck_half  = 100;
  bit   ck_run   = 1'b1;
  int   ck_ticks = 0;
  always @(posedge TCK) begin
    ck_ticks = ck_ticks + 1;
    if (ck_ticks >= ck_half) begin
      ck_ticks = 0;
      if (ck_run) CK <= ~CK;
    end
  end

  // an ideal pulse from each CK fall, which falls on a TCK rise
  real ideal_ns = 11200.0;
  always @(negedge CK) begin
    ideal_pulse = 1'b1;
    #(ideal_ns) ideal_pulse = 1'b0;
  end

  // ---- reference tally ----
  // Counts the PWM samples that the sequencer must count: those after the first TCK fall past
  // the 8th CK rise from TEST's rise, up to and including the first one past the 16th. The
  // sequencer sees the same samples two TCK later through its synchronisers.
  int   rises_since_test = 99;
  int   reference        = 0;
  bit   ck_sampled       = 1'b0;
  real  high_ns          = 0.0;
  real  pwm_rise_at      = 0.0;
  bit   in_window        = 1'b0;

  always @(posedge TEST) begin
    rises_since_test = 0;
    reference        = 0;
    high_ns          = 0.0;
  end

  always @(negedge TCK) begin
    bit rise;
    rise       = CK && !ck_sampled;
    ck_sampled = CK;
    if (rise) rises_since_test = rises_since_test + 1;
    in_window = (rises_since_test == 8 && !rise) || (rises_since_test > 8 && rises_since_test < 16)
                || (rises_since_test == 16 && rise);
    if (in_window && PWM === 1'b1) reference = reference + 1;
  end

  // pulse time inside the window, for the mean width
  always @(posedge OUT) pwm_rise_at = $realtime;
  always @(negedge OUT) if (rises_since_test >= 8 && rises_since_test < 16)
    high_ns = high_ns + ($realtime - pwm_rise_at);

  int test_rises = 0;
  always @(posedge TEST) test_rises = test_rises + 1;

  // ---- checks ----
  int checks = 0, failures = 0;

  task automatic check(input string what, input bit ok, input string detail);
    checks = checks + 1;
    if (ok) $display("ok    %s: %s", what, detail);
    else begin
      failures = failures + 1;
      $display("MISS  %s: %s", what, detail);
    end
  endtask

  // ---- one test ----
  // Pulses START, reads the start bit and 12 bits from SDO on TCK rises, then waits for DONE.
  // Returns the code, -1 with no start bit within 40 CK periods, -2 with no DONE after the word.
  int stop_after   = -1;  // CK rises after TEST at which CK stops
  int restart_at   = -1;  // TCK cycles after START at which START is pulsed again

  task automatic run_test(output int code);
    int guard;
    code = -1;
    @(posedge TCK);
    START <= 1'b1;
    repeat (4) @(posedge TCK);
    START <= 1'b0;

    fork
      begin : stopper
        if (stop_after >= 0) begin
          @(posedge TEST);
          repeat (stop_after) @(posedge CK);
          ck_run = 1'b0;
        end
      end
      begin : restarter
        if (restart_at >= 0) begin
          repeat (restart_at) @(posedge TCK);
          START <= 1'b1;
          repeat (4) @(posedge TCK);
          START <= 1'b0;
        end
      end
    join_none

    guard = 0;
    while (SDO !== 1'b1 && guard < 80 * ck_half) begin
      @(posedge TCK);
      guard = guard + 1;
    end
    if (SDO === 1'b1) begin
      code = 0;
      repeat (12) begin
        @(posedge TCK);
        code = (code << 1) | (SDO === 1'b1);
      end
      guard = 0;
      while (DONE !== 1'b1 && guard < 4) begin
        @(posedge TCK);
        guard = guard + 1;
      end
      if (DONE !== 1'b1) code = -2;
    end

    // the tally of a sequencer that ends early is still open
    guard = 0;
    while (ck_run && rises_since_test < 16 && guard < 20 * 2 * ck_half) begin
      @(posedge TCK);
      guard = guard + 1;
    end
    disable fork;
    stop_after = -1;
    restart_at = -1;
  endtask

  task automatic settle_periods(input int n);
    repeat (n * 2 * ck_half) @(posedge TCK);
  endtask

  function automatic string counts(input int code, input int want);
    return $sformatf("code %0d, reference %0d", code, want);
  endfunction

  // ---- cases ----
  string corner = "tt";
  int    code, rises_before;
  real   mean_us;
  time   test_up;

  initial begin
    void'($value$plusargs("corner=%s", corner));
    model.dc_pf = 0.2;
    repeat (3) @(posedge TCK);
    RST_N = 1'b1;
    settle_periods(20);

    // nominal self-test, sensor at 0.2 pF, the MIM pair swapped in by TEST
    rises_before = test_rises;
    run_test(code);
    mean_us = high_ns / 8.0 / 1000.0;
    $display("note  %s: mean width in the window %.4f us", corner, mean_us);
    check({"count equals the window's PWM ticks at ", corner}, code == reference,
          counts(code, reference));
    check({"count inside the 4 % window at ", corner},
          code >= WINDOW_LOW && code <= WINDOW_HIGH,
          $sformatf("code %0d, window %0d to %0d", code, WINDOW_LOW, WINDOW_HIGH));
    if (!$test$plusargs("window_only")) begin
      check("nominal count at typical", code >= 0 && $abs(code - NOMINAL) <= NOMINAL_TOLERANCE,
            $sformatf("code %0d, nominal %.1f +- %.1f", code, NOMINAL, NOMINAL_TOLERANCE));
      check("one TEST pulse, low after the test", test_rises - rises_before == 1 && TEST === 1'b0,
            $sformatf("TEST rose %0d times, now %b", test_rises - rises_before, TEST));
      check("DONE after the word", DONE === 1'b1, $sformatf("DONE %b", DONE));

      // an ideal 11.2 us pulse: 45 TCK falls inside each, 44 TCK rises
      pwm_source = IDEAL;
      run_test(code);
      check("count on TCK falls, ideal 11.2 us pulse", code == 360 && reference == 360,
            counts(code, reference));

      // no PWM
      pwm_source = STUCK_LOW;
      run_test(code);
      check("no PWM", code == 0 && reference == 0, counts(code, reference));

      // PWM stuck high: every sample of the 8 periods
      pwm_source = STUCK_HIGH;
      run_test(code);
      check("PWM stuck high", code == 1600 && reference == 1600, counts(code, reference));
      pwm_source = FROM_MODEL;
      settle_periods(4);

      // START again inside the counting window: ignored
      rises_before = test_rises;
      restart_at = 12 * 2 * ck_half;
      run_test(code);
      check("START during a test", code == reference && code >= WINDOW_LOW && code <= WINDOW_HIGH,
            counts(code, reference));
      settle_periods(3);
      check("no second test after START during a test",
            test_rises - rises_before == 1 && TEST === 1'b0 && DONE === 1'b1 && SDO === 1'b0,
            $sformatf("TEST rose %0d times; TEST %b, DONE %b, SDO %b",
                      test_rises - rises_before, TEST, DONE, SDO));

      // reset inside the counting window, off the TCK edges
      @(posedge TCK);
      START <= 1'b1;
      repeat (4) @(posedge TCK);
      START <= 1'b0;
      settle_periods(12);
      #37 RST_N = 1'b0;
      #1;
      check("reset during a test clears the outputs at once",
            TEST === 1'b0 && SDO === 1'b0 && DONE === 1'b0,
            $sformatf("TEST %b, SDO %b, DONE %b", TEST, SDO, DONE));
      repeat (2) @(posedge TCK);
      #20 RST_N = 1'b1;
      rises_before = test_rises;
      settle_periods(3);
      check("idle after reset during a test",
            TEST === 1'b0 && SDO === 1'b0 && DONE === 1'b0 && test_rises == rises_before,
            $sformatf("TEST %b, SDO %b, DONE %b", TEST, SDO, DONE));
      run_test(code);
      check("test after reset during a test",
            code == reference && code >= WINDOW_LOW && code <= WINDOW_HIGH, counts(code, reference));

      // CK stopped inside the counting window: flag code after 512 TCK
      stop_after = 11;
      run_test(code);
      check("CK stopped inside the window", code == 12'hFFF && TEST === 1'b0 && DONE === 1'b1,
            $sformatf("code %0d, TEST %b, DONE %b", code, TEST, DONE));
      ck_run = 1'b1;
      settle_periods(10);

      // CK stopped before START
      ck_run = 1'b0;
      rises_before = test_rises;
      run_test(code);
      check("CK stopped before START",
            code == 12'hFFF && DONE === 1'b1 && test_rises == rises_before,
            $sformatf("code %0d, DONE %b, TEST rose %0d times", code, DONE,
                      test_rises - rises_before));
      ck_run = 1'b1;

      // saturation: CK slowed to 4 kHz, under the 512-TCK watchdog, with PWM high gives 8000
      // samples in the window
      ck_half = 500;
      settle_periods(2);
      pwm_source = STUCK_HIGH;
      fork
        begin
          @(posedge TEST);
          test_up = $time;
        end
      join_none
      run_test(code);
      check("saturation at 0xFFF", code == 12'hFFF && reference > 4095,
            counts(code, reference));
      check("saturated test ends at the window, not by timeout",
            $time - test_up >= 16 * 2 * ck_half * TCK_NS,
            $sformatf("TEST to DONE %.1f us", ($time - test_up) / 1000.0));
      pwm_source = FROM_MODEL;
      ck_half = 100;
    end

    $display("corner %s: %0d checks, %0d failures", corner, checks, failures);
    $display("CHECKS %0d", checks);
    $display("FAILURES %0d", failures);
    $finish;
  end

  // ---- watchdog ----
  initial begin
    #2e8;
    $display("MISS  bench watchdog: still running at 200 ms");
    $display("CHECKS %0d", checks);
    $display("FAILURES %0d", failures + 1);
    $finish;
  end
endmodule
