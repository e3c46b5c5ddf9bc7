// ---------------------------------------------------------------------------------------------
// capwidth_seq.sv  production self-test sequencer
// ---------------------------------------------------------------------------------------------

// Every flop runs on the TCK falling edge. CK, PWM and START pass two-flop synchronisers, so PWM
// is sampled half a TCK away from its own edges and each pulse rounds to +-0.5 tick.
// TEST rises 2.5 TCK after the CK rise that starts SETTLE, and the self-test multiplexer takes it
// at the next CK rise, so the on-chip pair drives the inputs for 7 whole periods before the
// counting window opens.
`timescale 1ns / 1ps
module capwidth_seq (
    input  logic TCK,
    input  logic RST_N,
    input  logic START,
    input  logic CK,
    input  logic PWM,
    output logic TEST,
    output logic SDO,
    output logic DONE
);
  typedef enum logic [2:0] {
    S_IDLE   = 3'd0,
    S_ARM    = 3'd1,  // wait for a CK rise
    S_SETTLE = 3'd2,  // 8 CK periods with TEST = 1
    S_COUNT  = 3'd3,  // 8 CK periods counted
    S_SHIFT  = 3'd4,  // start bit + 12 bits on SDO
    S_DONE   = 3'd5
  } state_t;

  state_t        state;
  logic   [2:0]  ck_s;      // CK synchroniser (2 flops) + edge detect
  logic   [1:0]  pwm_s;     // PWM synchroniser
  logic   [2:0]  start_s;   // START synchroniser + edge detect
  logic   [5:0]  periods;   // CK rises since TEST rose (timeout at 32)
  logic   [2:0]  win;       // CK rises inside SETTLE / COUNT (8 each)
  logic   [8:0]  quiet;     // TCK since the last CK edge (timeout at 512)
  logic   [11:0] count;
  logic   [12:0] sreg;      // start bit + count, MSB first
  logic   [3:0]  nbit;

  // RST_N asserts at once and is released on a TCK edge two flops later, so that no flop sees
  // the release inside its recovery window
  logic   [1:0]  rst_s;
  wire           rst_n = rst_s[1];

  always_ff @(negedge TCK or negedge RST_N) begin
    if (!RST_N) rst_s <= 2'b00;
    else        rst_s <= {rst_s[0], 1'b1};
  end

  wire ck_rise    = ck_s[1] & ~ck_s[2];
  wire ck_edge    = ck_s[1] ^ ck_s[2];
  wire start_rise = start_s[1] & ~start_s[2];
  wire active     = (state == S_ARM) || (state == S_SETTLE) || (state == S_COUNT);
  wire timeout    = active && ((&quiet && !ck_edge) || (ck_rise && periods == 6'd31));

  always_ff @(negedge TCK or negedge rst_n) begin
    if (!rst_n) begin
      ck_s    <= 3'b000;
      pwm_s   <= 2'b00;
      start_s <= 3'b000;
    end else begin
      ck_s    <= {ck_s[1:0], CK};
      pwm_s   <= {pwm_s[0], PWM};
      start_s <= {start_s[1:0], START};
    end
  end

  always_ff @(negedge TCK or negedge rst_n) begin
    if (!rst_n) begin
      state   <= S_IDLE;
      TEST    <= 1'b0;
      SDO     <= 1'b0;
      DONE    <= 1'b0;
      periods <= '0;
      win     <= '0;
      quiet   <= '0;
      count   <= '0;
      sreg    <= '0;
      nbit    <= '0;
    end else begin
      // CK watchdog and period count, only while a test runs
      if (active) begin
        quiet <= ck_edge ? '0 : quiet + 9'd1;
        if (ck_rise && state != S_ARM) periods <= periods + 6'd1;
      end
      if (timeout) begin
        TEST  <= 1'b0;
        sreg  <= {1'b1, 12'hFFF};
        nbit  <= '0;
        state <= S_SHIFT;
      end else begin
        case (state)
          S_IDLE, S_DONE: begin
            if (start_rise) begin
              DONE    <= 1'b0;
              periods <= '0;
              quiet   <= '0;
              win     <= '0;
              state   <= S_ARM;
            end
          end
          S_ARM: begin
            if (ck_rise) begin
              TEST  <= 1'b1;
              win   <= '0;
              state <= S_SETTLE;
            end
          end
          S_SETTLE: begin
            if (ck_rise) begin
              win <= win + 3'd1;
              if (win == 3'd7) begin
                count <= '0;
                state <= S_COUNT;
              end
            end
          end
          S_COUNT: begin
            if (pwm_s[1] && count != 12'hFFF) count <= count + 12'd1;
            if (ck_rise) begin
              win <= win + 3'd1;
              if (win == 3'd7) begin
                TEST  <= 1'b0;
                // the tick of this edge is counted too: PWM is low at a CK rise
                sreg  <= {1'b1, (pwm_s[1] && count != 12'hFFF) ? count + 12'd1 : count};
                nbit  <= '0;
                state <= S_SHIFT;
              end
            end
          end
          S_SHIFT: begin
            SDO  <= sreg[12];
            sreg <= {sreg[11:0], 1'b0};
            nbit <= nbit + 4'd1;
            if (nbit == 4'd13) begin
              SDO   <= 1'b0;
              DONE  <= 1'b1;
              state <= S_DONE;
            end
          end
          default: state <= S_IDLE;
        endcase
      end
    end
  end
endmodule
