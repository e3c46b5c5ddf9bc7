// ================================================================================================
// capwidth_model.sv  real-number model of the capwidth readout
// ================================================================================================

`timescale 1ns / 1ps

module capwidth_model (
  input  logic       CK,
  input  logic       TEST,
  input  logic [4:0] OT,
  input  logic [3:0] GT,
  output logic       OUT
);

  real dc_pf;

  // ---- parameters, typical corner ----
  // Written over by +model_params=FILE at time 0. Currents on CI carry the current amplifier's
  // gain of 1/2; the ca_q* charges are its residue a period, taken at dC = 0, FS/2 and FS.
  real swing_v      = 0.605402;   // ramp swing between the CK edges, servo settled
  real servo_gain   = 0.4;        // share of the swing error the servo takes out a period
  real im_na        = 10.0682;    // IM at GT = 8
  real di_a_na      = 25.3776;    // dI while CK = 1
  real di_b_na      = 25.3507;    // dI while CK = 0
  real iped_over_im = 0.378331;   // Iped / IM at OT = 16
  real ped_fixed    = 2.00981;    // pdac units that no OT code switches off
  real gain_step    = 0.0149036;  // span change a GT code
  real ca_q0_fc     = -0.413524;
  real ca_qmid_fc   = -1.19419;
  real ca_qfs_fc    = -2.99661;
  real ci_pf        = 1.22246;
  real vh_mv        = 1.2447;
  real vl_mv        = -1.24706;
  real td_rise_ns   = 122.4;
  real td_fall_ns   = 122.1;
  real eq_us        = 8.50528;
  real test_dc_pf   = 0.101172;

  localparam real FS_PF    = 0.29;
  localparam real HALF_NOM = 25.0e-6;

  // ---- parameter file ----
  bit ready = 0;

  initial begin : read_parameters
    string file, line, name;
    int    fd, number, fields;
    real   value;

    if ($value$plusargs("model_params=%s", file)) begin
      fd = $fopen(file, "r");
      if (fd == 0) $fatal(1, "capwidth_model: cannot open %s", file);
      number = 0;
      while ($fgets(line, fd)) begin
        number++;
        if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
        fields = $sscanf(line, "%s %f", name, value);
        if (fields != 2) $fatal(1, "capwidth_model: %s line %0d is not 'name value': %s", file, number, line);
        if (name == "swing_v")                swing_v      = value;
        else if (name == "servo_gain")        servo_gain   = value;
        else if (name == "im_na")             im_na        = value;
        else if (name == "di_a_na")           di_a_na      = value;
        else if (name == "di_b_na")           di_b_na      = value;
        else if (name == "iped_over_im")      iped_over_im = value;
        else if (name == "ped_fixed")         ped_fixed    = value;
        else if (name == "gain_step")         gain_step    = value;
        else if (name == "ca_q0_fc")          ca_q0_fc     = value;
        else if (name == "ca_qmid_fc")        ca_qmid_fc   = value;
        else if (name == "ca_qfs_fc")         ca_qfs_fc    = value;
        else if (name == "ci_pf")             ci_pf        = value;
        else if (name == "vh_mv")             vh_mv        = value;
        else if (name == "vl_mv")             vl_mv        = value;
        else if (name == "td_rise_ns")        td_rise_ns   = value;
        else if (name == "td_fall_ns")        td_fall_ns   = value;
        else if (name == "eq_us")             eq_us        = value;
        else if (name == "test_dc_pf")        test_dc_pf   = value;
        else $fatal(1, "capwidth_model: %s line %0d: unknown parameter %s", file, number, name);
      end
      $fclose(fd);
    end
    if (ci_pf <= 0.0 || im_na <= 0.0 || swing_v <= 0.0 || vh_mv <= vl_mv)
      $fatal(1, "capwidth_model: parameters out of range (ci_pf %g, im_na %g, swing_v %g, vh_mv %g, vl_mv %g)",
             ci_pf, im_na, swing_v, vh_mv, vl_mv);
    ready = 1;
  end

  // ---- glue: OUT = Q and /CK, SIM = CK or OUT ----
  logic q    = 0;
  logic eq   = 0;
  logic sim;

  assign OUT = q & ~CK;
  assign sim = CK | OUT;

  // ---- ramp and its servo ----
  // VS rises by the swing while CK = 1 and falls while CK = 0, so each sensor current is a
  // square wave that MODn turns into Isig = dC dVs / (T/2). The servo moves Iramp, and with it
  // IM, dI and Iped, once a period towards the swing it holds. TEST is taken at a CK rise.
  real  iramp_ratio = 1.0;
  real  swing       = 0.0;
  real  half        = HALF_NOM;
  real  last_edge   = -1.0;
  logic test_taken  = 0;

  task automatic clock_edge();
    if (last_edge >= 0.0) half = ($realtime - last_edge) * 1e-9;
    last_edge = $realtime;
    if (CK) begin
      test_taken  = TEST;
      swing       = swing_v * iramp_ratio * half / HALF_NOM;
      iramp_ratio = iramp_ratio * (1.0 + servo_gain * (swing_v / swing - 1.0));
    end
  endtask

  // ---- steered currents (A) ----
  function automatic real sensor_dc();
    return (test_taken ? test_dc_pf : dc_pf) * 1e-12;
  endfunction

  function automatic real im_now();
    return im_na * 1e-9 * iramp_ratio / (1.0 - gain_step * (real'(GT) - 8.0));
  endfunction

  function automatic real iped_now();
    return im_now() * iped_over_im * (real'(OT) + ped_fixed) / (16.0 + ped_fixed);
  endfunction

  // Residue of the current amplifier a period, through dC = 0, FS/2 and FS.
  function automatic real ca_charge(input real dc);
    real x;
    x = dc * 1e12 / FS_PF;
    return 1e-15 * (ca_q0_fc + x * (4.0 * ca_qmid_fc - 3.0 * ca_q0_fc - ca_qfs_fc)
                    + x * x * (2.0 * ca_q0_fc - 4.0 * ca_qmid_fc + 2.0 * ca_qfs_fc));
  endfunction

  // Current on CI, phase by phase
  //   A: 1/2 (Isig + dI - IM + Iped)   B: 1/2 (Isig - dI - IM)   C: 1/2 (Isig - dI + IM)
  // plus the current amplifier's residue spread over the period.
  function automatic real ci_current();
    real isig, idi, iim, iped;
    isig = sensor_dc() * swing / half;
    idi  = (CK ? di_a_na : -di_b_na) * 1e-9 * iramp_ratio;
    iim  = sim ? -im_now() : im_now();
    iped = CK ? iped_now() : 0.0;
    return 0.5 * (isig + idi + iim + iped) + ca_charge(sensor_dc()) / (2.0 * half);
  endfunction

  // ---- vd on CI and the comparator ----
  real  vd      = 0.0;
  real  slope   = 0.0;                // V/ns
  real  t_last  = 0.0;
  logic decided = 0;                  // the comparator's state before its delay
  logic ck_seen = 0;
  int   changes = 0;
  int   seen    = 0;

  always @(CK, q, eq, sim, TEST, OT, GT, dc_pf) changes++;

  function automatic real time_to_trip();
    real target;
    target = (decided ? vl_mv : vh_mv) * 1e-3;
    if (eq) return 1.0e9;
    if (!decided && slope > 0.0) return (target - vd) / slope;
    if (decided && slope < 0.0) return (target - vd) / slope;
    return 1.0e9;
  endfunction

  initial begin : integrate
    real wait_ns;

    wait (ready);
    swing   = swing_v;
    ck_seen = CK;
    t_last  = $realtime;
    forever begin
      slope   = eq ? 0.0 : ci_current() / (ci_pf * 1e-12) * 1e-9;
      wait_ns = time_to_trip();
      if (wait_ns < 0.0) wait_ns = 0.0;
      fork
        #(wait_ns);
        wait (changes != seen);
      join_any
      disable fork;
      seen = changes;

      // A trip within the time resolution is taken now, at the threshold, so that rounding
      // of the wait cannot leave the loop spinning just short of it.
      vd     = eq ? 0.0 : vd + slope * ($realtime - t_last);
      t_last = $realtime;
      if (!eq && time_to_trip() <= 1e-3) begin
        vd      = (decided ? vl_mv : vh_mv) * 1e-3;
        decided = !decided;
        if (decided) q <= #(td_rise_ns) 1'b1;
        else         q <= #(td_fall_ns) 1'b0;
      end
      if (CK !== ck_seen) begin
        ck_seen = CK;
        clock_edge();
      end
    end
  end

  // ---- clip detector ----
  // At each CK rise, Q still high flags a pulse clipped at T/2 and a phase B without a pulse
  // flags the other end. Either shorts CI for the one-shot after that rise. The pulse flag is
  // cleared when the one-shot ends, so it tells only of the phase B that follows.
  logic pulse_seen = 1;

  always @(posedge OUT) pulse_seen = 1;

  always @(posedge CK) begin : one_shot
    logic fault;
    fault = q | ~pulse_seen;
    if (fault) eq = 1;
    #(eq_us * 1e3);
    eq = 0;
    pulse_seen = 0;
  end

endmodule
