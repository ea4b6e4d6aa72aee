// Reset test of the March C- sequencer: every output known after reset, with Q unknown.
`timescale 1ns/1ps

module march_bist_reset_tb;
  logic CLK = 0;
  logic RST_N = 1;
  logic TEST = 0;
  logic CTRL = 0;
  logic [3:0] A = 4'd9;
  logic [15:0] D = 16'h1234;
  logic WE = 0;
  logic [15:0] MEM_Q = 'x;
  wire [3:0] MEM_A;
  wire [15:0] MEM_D;
  wire MEM_WE;
  wire DONE, PASS;
  wire [7:0] FAIL_COUNT;

  march_bist bist (.CLK(CLK), .RST_N(RST_N), .TEST(TEST), .CTRL(CTRL), .A(A), .D(D), .WE(WE),
                   .MEM_Q(MEM_Q), .MEM_A(MEM_A), .MEM_D(MEM_D), .MEM_WE(MEM_WE), .DONE(DONE),
                   .PASS(PASS), .FAIL_COUNT(FAIL_COUNT));

  integer unknown_outputs = 0;

  // Each output port with an X or Z bit counts once per look
  task look(input string when);
    int start;
    start = unknown_outputs;
    // one port at a time, because $isunknown of a concatenation misfires in Icarus 13
    if ($isunknown(MEM_A)) unknown_outputs++;
    if ($isunknown(MEM_D)) unknown_outputs++;
    if ($isunknown(MEM_WE)) unknown_outputs++;
    if ($isunknown(DONE)) unknown_outputs++;
    if ($isunknown(PASS)) unknown_outputs++;
    if ($isunknown(FAIL_COUNT)) unknown_outputs++;
    $display("%s: MEM_A %h MEM_D %h MEM_WE %b DONE %b PASS %b FAIL_COUNT %h, %0d unknown", when,
             MEM_A, MEM_D, MEM_WE, DONE, PASS, FAIL_COUNT, unknown_outputs - start);
  endtask

  task cycle();
    #5 CLK = 1;
    #5 CLK = 0;
  endtask

  initial begin
    // reset with no clock edge
    #1 RST_N = 0;
    #1 look("reset, TEST low");
    TEST = 1;
    #1 look("reset, TEST high");
    CTRL = 1;
    #1 look("reset, TEST and CTRL high");

    // released, clocked with TEST low and Q unknown
    TEST = 0;
    CTRL = 0;
    #1 RST_N = 1;
    repeat (3) cycle();
    look("three cycles after reset, TEST low");

    // reset in the middle of a run
    TEST = 1;
    repeat (20) cycle();
    #2 RST_N = 0;
    #1 look("reset during a run, TEST high");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end
endmodule
