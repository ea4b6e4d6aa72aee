// Self-checking bench of the March C- sequencer around the Dattwin model at 1.2 V.
`timescale 1ns/1ps

module march_bist_tb;
  logic CLK = 0;
  logic RST_N = 0;
  logic TEST = 0;
  logic CTRL = 0;
  logic HSM = 0;
  logic [3:0] A = 0;
  logic [15:0] D = 0;
  logic WE = 0;
  wire [3:0] MEM_A;
  wire [15:0] MEM_D;
  wire MEM_WE;
  wire [15:0] Q;
  wire DONE, PASS;
  wire [7:0] FAIL_COUNT;
  real vdd = 1.2;

  march_bist bist (.CLK(CLK), .RST_N(RST_N), .TEST(TEST), .CTRL(CTRL), .A(A), .D(D), .WE(WE),
                   .MEM_Q(Q), .MEM_A(MEM_A), .MEM_D(MEM_D), .MEM_WE(MEM_WE), .DONE(DONE),
                   .PASS(PASS), .FAIL_COUNT(FAIL_COUNT));

  dattwin #(.SEED(1)) memory (.CLK(CLK), .A(MEM_A), .D(MEM_D), .WE(MEM_WE), .CTRL(CTRL),
                              .HSM(HSM), .Q(Q), .vdd(vdd));

  localparam int NORMAL = 0;
  localparam int HIGH_SPEED = 1;
  localparam int DEPENDABLE = 2;
  // Longest run is 160 operations; a sequencer that never ends stops here
  localparam int MAX_CYCLES = 400;

  typedef enum {
    NONE, STUCK_AT_0, STUCK_AT_1, TRANSITION_UP, TRANSITION_DOWN, COUPLING_INVERSION,
    COUPLING_IDEMPOTENT
  } fault_kind;

  integer failures = 0;
  integer cases = 0;

  task check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  function automatic string mode_name(input int mode);
    case (mode)
      NORMAL: return "normal";
      HIGH_SPEED: return "high-speed";
      default: return "dependable";
    endcase
  endfunction

  // Faults, injected into the model's rows after each rising edge
  fault_kind fault = NONE;
  int victim_row, aggressor_row, fault_bit;
  logic [15:0] earlier [16];

  always @(negedge CLK)
    for (int row = 0; row < 16; row++)
      earlier[row] = memory.rows[row];

  function automatic bit rose(input int row);
    return earlier[row][fault_bit] === 1'b0 && memory.rows[row][fault_bit] === 1'b1;
  endfunction

  function automatic bit fell(input int row);
    return earlier[row][fault_bit] === 1'b1 && memory.rows[row][fault_bit] === 1'b0;
  endfunction

  always @(posedge CLK) begin
    #0.1;
    case (fault)
      STUCK_AT_0: memory.rows[victim_row][fault_bit] = 1'b0;
      STUCK_AT_1: memory.rows[victim_row][fault_bit] = 1'b1;
      TRANSITION_UP: if (rose(victim_row)) memory.rows[victim_row][fault_bit] = 1'b0;
      TRANSITION_DOWN: if (fell(victim_row)) memory.rows[victim_row][fault_bit] = 1'b1;
      COUPLING_INVERSION:
        if (rose(aggressor_row))
          memory.rows[victim_row][fault_bit] = ~memory.rows[victim_row][fault_bit];
      COUPLING_IDEMPOTENT: if (rose(aggressor_row)) memory.rows[victim_row][fault_bit] = 1'b0;
      default: ;
    endcase
  end

  // What the macro is asked at each rising edge while TEST is high
  // {write, address, data}, data zero on reads; a queue of packed vectors, because Icarus 13
  // has no queue of structures
  logic [20:0] seen [$];
  logic [20:0] expected [$];
  bit recording = 0;

  always @(posedge CLK)
    if (recording)
      seen.push_back({MEM_WE, MEM_A, MEM_WE ? MEM_D : 16'h0000});

  // Reference March C- sequence. The first edge after TEST rises is a read of address 0, since
  // the sequencer starts at the falling edge, and the edge that raises DONE is a read of the
  // last address.
  task reference(input bit pairs);
    int words;
    logic [3:0] address;
    words = pairs ? 8 : 16;
    expected.delete();
    expected.push_back({1'b0, 4'd0, 16'h0000});
    for (int word = 0; word < words; word++)
      expected.push_back({1'b1, at(pairs, word), 16'h0000});
    for (int element = 1; element <= 4; element++)
      for (int step = 0; step < words; step++) begin
        address = at(pairs, element >= 3 ? words - 1 - step : step);
        expected.push_back({1'b0, address, 16'h0000});
        expected.push_back({1'b1, address, element % 2 ? 16'hFFFF : 16'h0000});
      end
    for (int word = 0; word < words; word++)
      expected.push_back({1'b0, at(pairs, word), 16'h0000});
    expected.push_back({1'b0, at(pairs, words - 1), 16'h0000});
  endtask

  function automatic logic [3:0] at(input bit pairs, input int word);
    return pairs ? 4'(2 * word + 1) : 4'(word);
  endfunction

  // A mode change with an idle cycle on each side, the clock stopped
  task set_mode(input int mode);
    #20;
    CTRL = mode != NORMAL;
    HSM = mode == HIGH_SPEED;
    #20;
  endtask

  task cycle(input real period);
    #(period / 2) CLK = 1;
    #(period / 2) CLK = 0;
  endtask

  // One March C- run; returns with DONE high or after MAX_CYCLES
  task march(input int mode, input real period, output int cycles);
    set_mode(mode);
    RST_N = 0;
    #1 RST_N = 1;
    #1 TEST = 1;
    seen.delete();
    recording = 1;
    cycles = 0;
    while (DONE !== 1'b1 && cycles < MAX_CYCLES) begin
      cycle(period);
      cycles++;
    end
    recording = 0;
    reference(mode != NORMAL);
  endtask

  function automatic bit sequence_matches();
    if (seen.size() != expected.size())
      return 0;
    foreach (seen[i])
      if (seen[i] !== expected[i])
        return 0;
    return 1;
  endfunction

  task finish_run();
    #5 TEST = 0;
    cycle(10.0);
    check(DONE === 1'b0 && PASS === 1'b0 && FAIL_COUNT === 8'd0, "results clear when TEST falls");
  endtask

  // Fault-free: PASS high, no miss, exactly the March C- operations
  task clean_run(input int mode);
    int cycles, violations;
    string name;
    name = $sformatf("fault-free, %s mode", mode_name(mode));
    violations = memory.violations;
    march(mode, 10.0, cycles);
    cases++;
    $display("case %s: DONE %b PASS %b FAIL_COUNT %0d after %0d cycles", name, DONE, PASS,
             FAIL_COUNT, cycles);
    check(DONE === 1'b1 && PASS === 1'b1 && FAIL_COUNT === 8'd0, {name, ": PASS high, count 0"});
    check(sequence_matches(), {name, ": the operations are March C-"});
    check(memory.violations == violations, {name, ": no timing violation in the model"});
    finish_run();
  endtask

  // A fault or a short cycle: PASS low and a non-zero count
  task faulty_run(input int mode, input fault_kind kind, input int victim, input int aggressor,
                  input int bit_index, input real period, input string what);
    int cycles;
    string name;
    name = $sformatf("%s, %s mode", what, mode_name(mode));
    fault = kind;
    victim_row = victim;
    aggressor_row = aggressor;
    fault_bit = bit_index;
    march(mode, period, cycles);
    fault = NONE;
    cases++;
    $display("case %s: DONE %b PASS %b FAIL_COUNT %0d after %0d cycles", name, DONE, PASS,
             FAIL_COUNT, cycles);
    check(DONE === 1'b1 && PASS === 1'b0 && FAIL_COUNT !== 8'd0 && !$isunknown(FAIL_COUNT),
          {name, ": PASS low, count above 0"});
    check(sequence_matches(), {name, ": the operations are March C-"});
    finish_run();
  endtask

  // Faults sit in odd rows, which every mode reads; within one column, across pairs
  task fault_runs(input int mode);
    faulty_run(mode, STUCK_AT_0, 7, 0, 3, 10.0, "stuck-at 0");
    faulty_run(mode, STUCK_AT_1, 7, 0, 3, 10.0, "stuck-at 1");
    faulty_run(mode, TRANSITION_UP, 9, 0, 12, 10.0, "transition up");
    faulty_run(mode, TRANSITION_DOWN, 9, 0, 12, 10.0, "transition down");
    faulty_run(mode, COUPLING_INVERSION, 11, 3, 5, 10.0, "inversion coupling, aggressor below");
    faulty_run(mode, COUPLING_IDEMPOTENT, 5, 13, 5, 10.0, "idempotent coupling, aggressor above");
  endtask

  task saturation_run();
    int cycles;
    set_mode(NORMAL);
    RST_N = 0;
    #1 RST_N = 1;
    #1 TEST = 1;
    cycles = 0;
    while (DONE !== 1'b1 && cycles < MAX_CYCLES) begin
      // a deposit, so that a short run reaches the top of the count
      if (cycles == 40)
        bist.FAIL_COUNT = 8'd250;
      cycle(9.5);
      cycles++;
    end
    cases++;
    $display("case fail count saturates: DONE %b PASS %b FAIL_COUNT %0d", DONE, PASS, FAIL_COUNT);
    check(DONE === 1'b1 && PASS === 1'b0 && FAIL_COUNT === 8'd255, "fail count saturates at 255");
    finish_run();
  endtask

  // The multiplexer passes the functional inputs while TEST is low
  task functional_run();
    set_mode(NORMAL);
    A = 4'd6;
    D = 16'hA5C3;
    WE = 1;
    #1 check(MEM_A === 4'd6 && MEM_D === 16'hA5C3 && MEM_WE === 1'b1, "functional inputs pass");
    cycle(10.0);
    WE = 0;
    D = 16'h0000;
    cycle(10.0);
    cycle(10.0);
    cases++;
    check(Q === 16'hA5C3, "functional write and read through the multiplexer");
    $display("case functional access with TEST low: Q %h", Q);
  endtask

  initial begin
    #5 RST_N = 1;
    functional_run();

    clean_run(NORMAL);
    clean_run(HIGH_SPEED);
    clean_run(DEPENDABLE);

    fault_runs(NORMAL);
    fault_runs(HIGH_SPEED);
    fault_runs(DEPENDABLE);

    // the model drives X on Q at a 9.5 ns cycle
    faulty_run(NORMAL, NONE, 0, 0, 0, 9.5, "9.5 ns cycle");
    faulty_run(DEPENDABLE, NONE, 0, 0, 0, 9.5, "9.5 ns cycle");
    saturation_run();

    clean_run(NORMAL);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
