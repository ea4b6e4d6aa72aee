// Access time of the Dattwin model in each mode at the supply given by +vdd.
`timescale 1ns/1ps

module model_access_tb;
  logic CLK = 0;
  logic [3:0] A = 0;
  logic [15:0] D = 0;
  logic WE = 0;
  logic CTRL = 0;
  logic HSM = 0;
  wire [15:0] Q;
  real vdd = 0.0;

  dattwin dut (.CLK(CLK), .A(A), .D(D), .WE(WE), .CTRL(CTRL), .HSM(HSM), .Q(Q), .vdd(vdd));

  localparam int NORMAL = 0;
  localparam int HIGH_SPEED = 1;
  localparam int DEPENDABLE = 2;

  integer failures = 0;
  real worst [3];

  // last change of each Q bit
  real bit_time [16];
  logic [15:0] last_q;

  always @(Q) begin
    for (int i = 0; i < 16; i++)
      if (Q[i] !== last_q[i])
        bit_time[i] = $realtime;
    last_q = Q;
  end

  // read waiting for its result
  bit pending = 0;
  bit pending_timed;
  int pending_mode;
  logic [15:0] pending_word;
  real pending_edge;

  // Judge the last read just before the next edge, so that it has the whole cycle
  task settle();
    real last;
    if (!pending)
      return;
    pending = 0;
    if (Q !== pending_word) begin
      failures++;
      $display("FAIL mode %0d read %h, expected %h", pending_mode, Q, pending_word);
      return;
    end
    if (!pending_timed)
      return;
    last = 0.0;
    for (int i = 0; i < 16; i++)
      if (bit_time[i] - pending_edge > last)
        last = bit_time[i] - pending_edge;
    if (last > worst[pending_mode])
      worst[pending_mode] = last;
  endtask

  task clock();
    #2.5;
    settle();
    CLK = 1;
    #5 CLK = 0;
    #2.5;
  endtask

  task write(input logic [3:0] address, input logic [15:0] word);
    A = address;
    D = word;
    WE = 1;
    clock();
  endtask

  // A read is timed when every Q bit goes from one known value to the other
  task read(input int mode, input logic [3:0] address, input logic [15:0] word);
    A = address;
    WE = 0;
    #2.5;
    settle();
    pending = 1;
    pending_mode = mode;
    pending_word = word;
    pending_timed = (Q ^ word) === 16'hFFFF;
    CLK = 1;
    pending_edge = $realtime;
    #5 CLK = 0;
    #2.5;
  endtask

  // One idle cycle before and after the change
  task set_mode(input logic ctrl, input logic hsm);
    #10;
    settle();
    CTRL = ctrl;
    HSM = hsm;
    #10;
  endtask

  initial begin
    if (!$value$plusargs("vdd=%f", vdd))
      $fatal(1, "model_access_tb: no +vdd=VOLTS");
    if (!(vdd > 0.0 && vdd < 5.0))
      $fatal(1, "model_access_tb: +vdd=%f is not a supply", vdd);
    for (int mode = 0; mode < 3; mode++)
      worst[mode] = -1.0;

    // normal
    write(0, 16'hAAAA);
    write(1, 16'h5555);
    read(NORMAL, 0, 16'hAAAA);
    read(NORMAL, 1, 16'h5555);
    read(NORMAL, 0, 16'hAAAA);

    // high-speed
    set_mode(1, 1);
    write(2, 16'h5555);
    write(4, 16'hAAAA);
    read(HIGH_SPEED, 3, 16'h5555);
    read(HIGH_SPEED, 4, 16'hAAAA);
    read(HIGH_SPEED, 2, 16'h5555);

    // dependable
    set_mode(1, 0);
    write(6, 16'hAAAA);
    write(8, 16'h5555);
    read(DEPENDABLE, 7, 16'hAAAA);
    read(DEPENDABLE, 8, 16'h5555);
    read(DEPENDABLE, 6, 16'hAAAA);
    #10;
    settle();

    // A mode without a timed read prints no figure, so the run fails
    if (worst[NORMAL] >= 0.0)
      $display("model_t_access_normal_ns = %0.4f", worst[NORMAL]);
    if (worst[HIGH_SPEED] >= 0.0)
      $display("model_t_access_hs_ns = %0.4f", worst[HIGH_SPEED]);
    if (worst[DEPENDABLE] >= 0.0)
      $display("model_t_access_dep_ns = %0.4f", worst[DEPENDABLE]);
    $display("violations = %0d", dut.violations);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
