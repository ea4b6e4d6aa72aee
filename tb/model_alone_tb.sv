// Self-checking bench of the Dattwin model alone at 1.2 V.
`timescale 1ns/1ps

module model_alone_tb;
  logic CLK = 0;
  logic [3:0] A = 0;
  logic [15:0] D = 0;
  logic WE = 0;
  logic CTRL = 0;
  logic HSM = 0;
  wire [15:0] Q;
  real vdd = 1.2;

  dattwin #(.SEED(1)) dut (.CLK(CLK), .A(A), .D(D), .WE(WE), .CTRL(CTRL), .HSM(HSM), .Q(Q), .vdd(vdd));

  localparam int NORMAL = 0;
  localparam int EXPECTED_VIOLATIONS = 7;

  integer failures = 0;
  integer q_changes = 0;
  integer count, flipped, bits;
  real hold, access, edge_time, fraction, rate;
  logic [15:0] previous;

  always @(Q)
    q_changes++;

  task check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s (Q %h at %0.3f ns)", what, Q, $realtime);
    end
  endtask

  // CLK rises setup_ns after the inputs, stays high for high_ns and low for low_ns
  task clock(input real setup_ns, input real high_ns, input real low_ns);
    #(setup_ns) CLK = 1;
    #(high_ns) CLK = 0;
    #(low_ns);
  endtask

  task write(input logic [3:0] address, input logic [15:0] word);
    A = address;
    D = word;
    WE = 1;
    clock(2.5, 5.0, 2.5);
  endtask

  task read(input logic [3:0] address);
    A = address;
    WE = 0;
    clock(2.5, 5.0, 2.5);
  endtask

  task read_expect(input logic [3:0] address, input logic [15:0] word, input string what);
    read(address);
    check(Q === word, what);
  endtask

  // One idle cycle before and after the change
  task set_mode(input logic ctrl, input logic hsm);
    #10;
    CTRL = ctrl;
    HSM = hsm;
    #10;
  endtask

  task wait_until(input real t);
    #(t - $realtime);
  endtask

  // Bits that differ, an X counted as different
  function automatic int differ(input logic [15:0] word, input logic [15:0] expected);
    int n;
    n = 0;
    for (int i = 0; i < 16; i++)
      n += word[i] !== expected[i];
    return n;
  endfunction

  initial begin
    // (1) read timing
    write(3, 16'h1234);
    write(5, 16'hEDCB);
    read_expect(3, 16'h1234, "(1) first read of row 3");
    hold = dut.t_hold_ns(vdd);
    access = dut.t_access_ns(NORMAL, vdd);
    check(hold > 0.02 && access > hold + 0.04, "(1) t_hold and t_access are apart");
    A = 5;
    WE = 0;
    #2.5 CLK = 1;
    edge_time = $realtime;
    fork
      begin
        #5 CLK = 0;
        #2.5;
      end
      begin
        wait_until(edge_time + hold - 0.01);
        check(Q === 16'h1234, "(1) previous word just before t_hold");
        wait_until(edge_time + (hold + access) / 2);
        check(Q === 16'hxxxx, "(1) X between t_hold and t_access");
        wait_until(edge_time + access + 0.01);
        check(Q === 16'hEDCB, "(1) new word just after t_access");
      end
    join

    // (2) write leaves Q alone
    previous = Q;
    count = q_changes;
    write(7, 16'h0F0F);
    check(Q === previous && q_changes == count, "(2) Q unchanged through a write cycle");
    read_expect(7, 16'h0F0F, "(2) the write stored its word");
    A = 9;
    D = 16'h1111;
    WE = 1;
    #2.5 CLK = 1;
    #2 D = 16'h9999;
    #3 CLK = 0;
    #1 D = 16'h7777;
    #1.5;
    read_expect(9, 16'h9999, "(2) the write stores D as it is when CLK falls");

    // (3) short cycle
    read_expect(3, 16'h1234, "(3) read before the short cycle");
    count = dut.violations;
    A = 5;
    clock(2.0, 5.0, 2.5);
    check(Q === 16'hxxxx && dut.violations == count + 1, "(3) 9.5 ns cycle gives X and one violation");
    read_expect(5, 16'hEDCB, "(3) a good read clears the X");

    // (4) mode change without idle cycle, first too soon after an edge, then too soon before one
    count = dut.violations;
    #0.5 HSM = 1;
    #10;
    check(Q === 16'hxxxx && dut.violations == count + 1, "(4) HSM change 8 ns after an edge");
    set_mode(0, 0);
    read_expect(3, 16'h1234, "(4) good read after the HSM change");
    #10;
    count = dut.violations;
    CTRL = 1;
    read(3);
    check(Q === 16'hxxxx && dut.violations == count + 1, "(4) CTRL change 2.5 ns before an edge");
    set_mode(0, 0);
    read_expect(3, 16'h1234, "(4) good read after the CTRL change");

    // (4) a change between t_hold and t_access drops the pending word
    #10;
    count = dut.violations;
    A = 5;
    #2.5 CLK = 1;
    edge_time = $realtime;
    fork
      begin
        #5 CLK = 0;
        #2.5;
      end
      begin
        wait_until(edge_time + (hold + access) / 2);
        HSM = 1;
        wait_until(edge_time + access + 0.5);
        check(Q === 16'hxxxx && dut.violations == count + 1, "(4) HSM change during a read drops its word");
      end
    join
    set_mode(0, 0);
    read_expect(3, 16'h1234, "(4) good read after the HSM change during a read");

    // (5) short CLK high
    count = dut.violations;
    A = 5;
    clock(2.5, 1.5, 6.0);
    check(Q === 16'hxxxx && dut.violations == count + 1, "(5) CLK high of 1.5 ns");
    read_expect(5, 16'hEDCB, "(5) good read after the short CLK high");
    A = 3;
    clock(2.5, 8.5, 0.0);
    count = dut.violations;
    A = 5;
    clock(1.5, 5.0, 2.5);
    check(Q === 16'hxxxx && dut.violations == count + 1, "(5) CLK low of 1.5 ns");
    read_expect(5, 16'hEDCB, "(5) good read after the short CLK low");

    // (6) 14T modes
    write(4, 16'h1111);
    write(5, 16'h2222);
    read_expect(5, 16'h2222, "(6) normal read of row 5");
    set_mode(1, 1);
    read(4);
    check(Q === 16'hxxxx, "(6) high-speed read of a never-flagged pair is X");
    set_mode(1, 0);
    read_expect(4, 16'h2222, "(6) dependable read of a never-flagged pair returns row 2p+1");
    write(6, 16'h3C3C);
    set_mode(1, 1);
    write(13, 16'h5A5A);
    read_expect(12, 16'h5A5A, "(6) high-speed read of a pair written in high-speed mode");
    read_expect(7, 16'h3C3C, "(6) high-speed read of a pair written in dependable mode");
    set_mode(0, 0);
    read_expect(6, 16'h3C3C, "(6) normal read of row 6 after a dependable write");
    read_expect(7, 16'h3C3C, "(6) normal read of row 7 after a dependable write");
    read_expect(12, 16'h5A5A, "(6) normal read of row 12 after a high-speed write");
    read_expect(13, 16'h5A5A, "(6) normal read of row 13 after a high-speed write");
    set_mode(1, 1);
    read(12);
    check(Q === 16'hxxxx, "(6) flags clear while CTRL is low");
    set_mode(0, 0);

    // (7) bit-error rate
    check(dut.ber(0.45, 0.45, 0.035) == 0.5, "(7) ber at mu is 0.5");
    check(dut.ber(0.40, 0.45, 0.035) == 0.5, "(7) ber below mu is 0.5");
    rate = dut.ber(0.45 + 3 * 0.035, 0.45, 0.035);
    check(rate > 1.3499e-3 * 0.99 && rate < 1.3499e-3 * 1.01, "(7) ber at mu + 3 s is 1.3499e-3");
    rate = dut.ber(0.45 + 0.035, 0.45, 0.035);
    check(rate > 0.158655 * 0.99 && rate < 0.158655 * 1.01, "(7) ber at mu + s is 0.158655");

    // (8) bit flips at 1.2 V
    flipped = 0;
    for (int i = 0; i < 200; i++) begin
      read(i % 2 ? 3 : 5);
      flipped += differ(Q, i % 2 ? 16'h1234 : 16'h2222);
    end
    check(flipped == 0, "(8) no read bit flips at 1.2 V");

    // The access stages stop below their thresholds, so at 0.1 V Q is X and the read flips are
    // counted on the read path's own word function.
    vdd = 0.1;
    read(3);
    check(Q === 16'hxxxx, "(8) read at 0.1 V gives X");
    flipped = 0;
    bits = 0;
    for (int i = 0; i < 400; i++) begin
      flipped += differ(dut.read_word(NORMAL, 3, vdd), 16'h1234);
      bits += 16;
    end
    fraction = 1.0 * flipped / bits;
    check(fraction > 0.4 && fraction < 0.6, $sformatf("(8) read flips at 0.1 V, fraction %0.3f", fraction));

    flipped = 0;
    bits = 0;
    for (int i = 0; i < 200; i++) begin
      vdd = 0.1;
      write(8, 16'h0000);
      vdd = 1.2;
      read(8);
      flipped += differ(Q, 16'h0000);
      bits += 16;
    end
    fraction = 1.0 * flipped / bits;
    check(fraction > 0.4 && fraction < 0.6, $sformatf("(8) write flips at 0.1 V, fraction %0.3f", fraction));

    // unknown address on a write
    write(0, 16'h0001);
    write(15, 16'h8000);
    read_expect(0, 16'h0001, "row 0 before the write with unknown A");
    read_expect(15, 16'h8000, "row 15 before the write with unknown A");
    count = dut.violations;
    A = 'x;
    D = 16'hFFFF;
    WE = 1;
    clock(2.5, 5.0, 2.5);
    check(Q === 16'hxxxx && dut.violations == count + 1, "write with unknown A gives X and one violation");
    read(0);
    check(Q === 16'hxxxx, "write with unknown A spoils row 0");
    read(15);
    check(Q === 16'hxxxx, "write with unknown A spoils row 15");

    check(dut.violations == EXPECTED_VIOLATIONS, "violations only where the bench breaks a rule");
    $display("violations = %0d", dut.violations);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
