// ================================================================================================
// model_tb.sv  settled widths of the real-number model
// ================================================================================================

`timescale 1ns / 1ps

module model_tb;

  logic       ck   = 1;
  logic       test = 0;
  logic [4:0] ot   = 16;
  logic [3:0] gt   = 8;
  logic       out;

  capwidth_model dut (.CK(ck), .TEST(test), .OT(ot), .GT(gt), .OUT(out));

  localparam real PERIOD_NS = 50000.0;

  always #(PERIOD_NS / 2.0) ck = ~ck;

  // ---- widths, one a CK period ----
  // A period runs from one CK rise to the next; a period without a whole pulse gives width 0.
  real rise_at = -1.0;
  real width   = 0.0;
  int  pulses  = 0;
  int  equalised = 0;
  bit  verbose = 0;

  always @(posedge out) rise_at = $realtime;
  always @(negedge out) if (rise_at >= 0.0) begin
    width  = $realtime - rise_at;
    pulses = pulses + 1;
    if (verbose) $display("pulse at %0.4f us: %0.4f us, vd at the end %0.3f mV",
                          rise_at * 1e-3, width * 1e-3, dut.vd * 1e3);
  end
  always @(posedge dut.eq) begin
    equalised = equalised + 1;
    if (verbose) $display("EQ at %0.4f us", $realtime * 1e-3);
  end

  // The settled rule of the whole-circuit benches: the mean of the last two widths within
  // steady_ns (10 ns unless +steady_ns says) of the mean of the two before. An EQ pulse in those
  // four periods means the loop is clipping, and such a point never counts as settled.
  real last_widths    [0:3];
  int  last_equalised [0:3];
  real settled   = 0.0;
  real steady_ns = 10.0;
  int  recent_eq = 0;
  real change    = 0.0;
  int  periods   = 0;

  task settle(input int least, input int most);
    int k;
    change = 1.0e9;
    for (k = 0; k < most; k++) begin
      pulses    = 0;
      width     = 0.0;
      equalised = 0;
      @(posedge ck);
      last_widths[0] = last_widths[1];
      last_widths[1] = last_widths[2];
      last_widths[2] = last_widths[3];
      last_widths[3] = pulses == 1 ? width : 0.0;
      last_equalised[0] = last_equalised[1];
      last_equalised[1] = last_equalised[2];
      last_equalised[2] = last_equalised[3];
      last_equalised[3] = equalised;
      recent_eq = last_equalised[0] + last_equalised[1] + last_equalised[2] + last_equalised[3];
      periods = k + 1;
      if (periods >= least && periods >= 4) begin
        settled = (last_widths[2] + last_widths[3]) / 2.0;
        change  = settled - (last_widths[0] + last_widths[1]) / 2.0;
        if (change < 0.0) change = -change;
        if (change <= steady_ns && recent_eq == 0) return;
      end
    end
  endtask

  // ---- points ----
  // +points=FILE holds 'dc_pf ot gt' lines; each point runs until it has settled.
  initial begin
    string file, line;
    int    fd, number, fields, code_ot, code_gt, least, most, bad;
    real   dc;

    verbose = $test$plusargs("verbose");
    if (!$value$plusargs("least=%d", least)) least = 6;
    if (!$value$plusargs("most=%d", most)) most = 60;
    if (!$value$plusargs("steady_ns=%f", steady_ns)) steady_ns = 10.0;
    if (!$value$plusargs("points=%s", file)) $fatal(1, "model_tb: no +points=FILE");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "model_tb: cannot open %s", file);

    dut.dc_pf = 0.0;
    number = 0;
    bad = 0;
    @(negedge ck);
    while ($fgets(line, fd)) begin
      number++;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      fields = $sscanf(line, "%f %d %d", dc, code_ot, code_gt);
      if (fields != 3 || code_ot < 0 || code_ot > 31 || code_gt < 0 || code_gt > 15)
        $fatal(1, "model_tb: %s line %0d is not 'dc_pf ot gt': %s", file, number, line);
      dut.dc_pf = dc;
      ot = code_ot;
      gt = code_gt;
      settle(least, most);
      if (change > steady_ns || recent_eq > 0) bad++;
      $display("point dc_pf %0.5f ot %0d gt %0d width_us %0.6f settle_ns %0.3f periods %0d eq %0d",
               dc, code_ot, code_gt, settled * 1e-3, change, periods, recent_eq);
    end
    $fclose(fd);
    $display("unsettled = %0d", bad);
    $finish;
  end

endmodule
