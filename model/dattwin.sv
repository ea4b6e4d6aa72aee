// Timed, real-number model of the Dattwin 16 x 16 SRAM macro for SoC simulations.
// It stores 16 rows and the 8 pair flags as the array does, and each rising CLK edge reads or
// writes in the mode set by CTRL and HSM. A read holds Q until t_hold, drives X until t_access
// and then the word, with stage delays and bit-error rates taken from the corner's parameters.
// Timing-rule breaks drive Q to X, count in violations and spoil the rows of a write.
`timescale 1ns/1ps

module dattwin #(parameter int SEED = 1) (
  input logic CLK,
  input logic [3:0] A,
  input logic [15:0] D,
  input logic WE,
  input logic CTRL,
  input logic HSM,
  output logic [15:0] Q,
  input real vdd
);

`ifndef DATTWIN_PARAMS
`define DATTWIN_PARAMS "model/params/tt.svh"
`endif
`include `DATTWIN_PARAMS

  localparam int NORMAL = 0;
  localparam int HIGH_SPEED = 1;
  localparam int DEPENDABLE = 2;
  localparam int UNKNOWN = 3;

  localparam real PERIOD_MIN_NS = 10.0;
  localparam real PULSE_MIN_NS = 2.0;
  localparam real IDLE_MIN_NS = 10.0;
  // Half the 1 ps time step, so that a rule met exactly still passes after rounding
  localparam real SLACK_NS = 0.0005;

  // storage
  logic [15:0] rows [16];
  logic [7:0] tied = '0;
  integer violations = 0;

  // alpha-power stage delays
  function automatic real alpha(input real k, input real vt, input real a, input real v);
    return k * v / (v - vt) ** a;
  endfunction

  function automatic real t_hold_ns(input real v);
    return alpha(CLK_SAE_EARLY_K, CLK_SAE_EARLY_VT, CLK_SAE_EARLY_A, v);
  endfunction

  function automatic real t_access_ns(input int mode, input real v);
    case (mode)
      NORMAL: return alpha(CLK_SAE_LATE_K, CLK_SAE_LATE_VT, CLK_SAE_LATE_A, v)
                     + alpha(SAE_Q_NORMAL_K, SAE_Q_NORMAL_VT, SAE_Q_NORMAL_A, v);
      HIGH_SPEED: return alpha(CLK_SAE_EARLY_K, CLK_SAE_EARLY_VT, CLK_SAE_EARLY_A, v)
                         + alpha(SAE_Q_HS_K, SAE_Q_HS_VT, SAE_Q_HS_A, v);
      DEPENDABLE: return alpha(CLK_SAE_LATE_K, CLK_SAE_LATE_VT, CLK_SAE_LATE_A, v)
                         + alpha(SAE_Q_DEP_K, SAE_Q_DEP_VT, SAE_Q_DEP_A, v);
      default: begin
        $error("dattwin: no mode %0d", mode);
        return 0.0 / 0.0;
      end
    endcase
  endfunction

  function automatic real larger(input real a, input real b);
    return a > b ? a : b;
  endfunction

  // Highest stage threshold of a read, the early tap included because it sets t_hold
  function automatic real vt_read(input int mode);
    case (mode)
      HIGH_SPEED: return larger(CLK_SAE_EARLY_VT, SAE_Q_HS_VT);
      DEPENDABLE: return larger(CLK_SAE_EARLY_VT, larger(CLK_SAE_LATE_VT, SAE_Q_DEP_VT));
      default: return larger(CLK_SAE_EARLY_VT, larger(CLK_SAE_LATE_VT, SAE_Q_NORMAL_VT));
    endcase
  endfunction

  // Numerical Recipes erfcc, fractional error under 1.2e-7
  function automatic real erfc(input real x);
    real z, t, r;
    z = x < 0.0 ? -x : x;
    t = 1.0 / (1.0 + 0.5 * z);
    r = t * $exp(-z * z - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418
        + t * (-0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587
        + t * (-0.82215223 + t * 0.17087277)))))))));
    return x >= 0.0 ? r : 2.0 - r;
  endfunction

  // bit-error rate
  function automatic real ber(input real v, input real mu, input real s);
    return v > mu ? 0.5 * erfc((v - mu) / (s * $sqrt(2.0))) : 0.5;
  endfunction

  function automatic real read_ber(input int mode, input real v);
    case (mode)
      HIGH_SPEED: return ber(v, READ_HS_MU, READ_HS_S);
      DEPENDABLE: return ber(v, READ_DEP_MU, READ_DEP_S);
      default: return ber(v, READ_NORMAL_MU, READ_NORMAL_S);
    endcase
  endfunction

  function automatic real write_ber(input int mode, input real v);
    case (mode)
      HIGH_SPEED: return ber(v, WRITE_HS_MU, WRITE_HS_S);
      DEPENDABLE: return ber(v, WRITE_DEP_MU, WRITE_DEP_S);
      default: return ber(v, WRITE_NORMAL_MU, WRITE_NORMAL_S);
    endcase
  endfunction

  // xorshift32, which stalls at zero
  bit [31:0] random_state = SEED == 0 ? 32'd1 : 32'(SEED);

  function real draw();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state / 4294967296.0;
  endfunction

  function logic [15:0] flip(input logic [15:0] word, input real p);
    for (int i = 0; i < 16; i++)
      if (draw() < p)
        word[i] = ~word[i];
    return word;
  endfunction

  // array access
  function automatic int decode(input logic ctrl, input logic hsm);
    if (ctrl === 1'b0)
      return NORMAL;
    if (ctrl === 1'b1 && hsm === 1'b1)
      return HIGH_SPEED;
    if (ctrl === 1'b1 && hsm === 1'b0)
      return DEPENDABLE;
    return UNKNOWN;
  endfunction

  // A tied pair reads X in every bit where its two rows disagree
  function automatic logic [15:0] agree(input logic [15:0] even, input logic [15:0] odd);
    for (int i = 0; i < 16; i++)
      if (even[i] !== odd[i])
        even[i] = 1'bx;
    return even;
  endfunction

  function logic [15:0] stored(input int mode, input logic [3:0] address);
    case (mode)
      NORMAL: return rows[address];
      DEPENDABLE: return rows[{address[3:1], 1'b1}];
      HIGH_SPEED: return tied[address[3:1]] === 1'b1
                         ? agree(rows[{address[3:1], 1'b0}], rows[{address[3:1], 1'b1}]) : 'x;
      default: return 'x;
    endcase
  endfunction

  function logic [15:0] read_word(input int mode, input logic [3:0] address, input real v);
    return flip(stored(mode, address), read_ber(mode, v));
  endfunction

  task store(input int mode, input logic [3:0] address, input logic [15:0] word);
    if (mode == NORMAL) begin
      rows[address] = word;
    end else begin
      rows[{address[3:1], 1'b0}] = word;
      rows[{address[3:1], 1'b1}] = word;
      tied[address[3:1]] = mode == UNKNOWN ? 1'bx : 1'b1;
    end
  endtask

  // cycle state
  int mode;
  logic [3:0] address;
  logic write;
  real cycle_vdd;
  bit write_open = 0;

  real last_rise, last_fall, last_change;
  bit risen = 0;
  bit changed = 0;
  bit change_counted = 0;
  bit warned = 0;

  // Q updates are tagged with the access that scheduled them and dropped once ticket moves on
  int ticket = 0;
  int delivered = 0;
  logic [31:0] hold_due;
  logic [47:0] word_due;

  task violation(input string reason);
    violations++;
    $display("dattwin: violation: %s at %0.3f ns", reason, $realtime);
    ticket++;
    Q = 'x;
  endtask

  // Spoil the rows of this cycle's write, every row if the address is unknown
  task spoil();
    write_open = 0;
    if (write === 1'b0)
      return;
    if ((^address) === 1'bx) begin
      for (int row = 0; row < 16; row++)
        rows[row] = 'x;
      if (mode != NORMAL)
        tied = 'x;
    end else begin
      store(mode, address, 'x);
    end
  endtask

  task read(input real v);
    if (!warned && (v < FIT_VDD_LOW || v > FIT_VDD_HIGH)) begin
      $display("dattwin: warning: access time at %0.3f V is extrapolated outside the fitted range",
               v, " %0.3f to %0.3f V", FIT_VDD_LOW, FIT_VDD_HIGH);
      warned = 1;
    end

    // stages never switch below vt
    if (v <= vt_read(mode)) begin
      Q = 'x;
      return;
    end

    hold_due <= #(t_hold_ns(v)) ticket;
    word_due <= #(larger(t_access_ns(mode, v), t_hold_ns(v)))
                {32'(ticket), read_word(mode, address, v)};
  endtask

  task rise();
    bit bad;
    bad = 0;
    ticket++;

    // timing rules
    if (risen && $realtime - last_rise < PERIOD_MIN_NS - SLACK_NS) begin
      violation("cycle shorter than 10 ns");
      bad = 1;
    end
    if (risen && $realtime - last_fall < PULSE_MIN_NS - SLACK_NS) begin
      violation("CLK low shorter than 2 ns");
      bad = 1;
    end
    if (changed && $realtime - last_change < IDLE_MIN_NS - SLACK_NS) begin
      if (!change_counted)
        violation("no idle cycle after a change of CTRL or HSM");
      bad = 1;
    end
    changed = 0;
    // Reduction XOR, because $isunknown of a concatenation misfires in Icarus 13
    if ((^{WE, A, CTRL, HSM}) === 1'bx) begin
      violation("WE, A, CTRL or HSM unknown at the edge");
      bad = 1;
    end

    // sample
    mode = decode(CTRL, HSM);
    address = A;
    write = WE;
    cycle_vdd = vdd;
    last_rise = $realtime;
    risen = 1;

    // access
    if (bad) begin
      Q = 'x;
      spoil();
    end else if (write) begin
      store(mode, address, flip(D, write_ber(mode, cycle_vdd)));
      write_open = 1;
    end else begin
      read(cycle_vdd);
    end
  endtask

  task fall();
    if (risen && $realtime - last_rise < PULSE_MIN_NS - SLACK_NS) begin
      violation("CLK high shorter than 2 ns");
      spoil();
    end
    write_open = 0;
    last_fall = $realtime;
  endtask

  // clock
  always @(CLK) begin
    if (CLK === 1'b1)
      rise();
    else if (CLK === 1'b0)
      fall();
    else begin
      violation("CLK unknown");
      spoil();
    end
  end

  // Write-data latches are open while CLK is high
  always @(D)
    if (write_open && CLK === 1'b1)
      store(mode, address, flip(D, write_ber(mode, cycle_vdd)));

  // Changes before the first edge are power-up and are not checked. CTRL and HSM changing
  // together count once.
  always @(CTRL or HSM) begin
    if (CTRL === 1'b0)
      tied = '0;
    if (risen && !(changed && last_change == $realtime)) begin
      change_counted = $realtime - last_rise < IDLE_MIN_NS - SLACK_NS;
      if (change_counted) begin
        violation("no idle cycle before a change of CTRL or HSM");
        spoil();
      end
      changed = 1;
      last_change = $realtime;
    end
  end

  // Q
  always @(hold_due)
    if (hold_due == ticket && delivered != ticket)
      Q = 'x;

  always @(word_due)
    if (word_due[47:16] == ticket) begin
      Q = word_due[15:0];
      delivered = ticket;
    end

endmodule
