// March C- self-test of the Dattwin macro, for a production tester.
// While TEST is high we drive the macro's A, D and WE in place of the functional inputs and run
// {w0; up (r0, w1); up (r1, w0); down (r0, w1); down (r1, w0); r0} over the 16 words, or over the
// 8 pairs (A0 high) when CTRL is high. Operations change on the falling CLK edge, so each is set
// up half a cycle ahead of the macro's rising edge and D holds until CLK falls, as the macro's
// write-data latches need. Q of a read is compared at the rising edge after its own.
module march_bist (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        TEST,
  input  logic        CTRL,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  input  logic        WE,
  input  logic [15:0] MEM_Q,
  output logic [3:0]  MEM_A,
  output logic [15:0] MEM_D,
  output logic        MEM_WE,
  output logic        DONE,
  output logic        PASS,
  output logic [7:0]  FAIL_COUNT
);

  localparam logic [2:0] LAST_ELEMENT = 3'd5;

  // sequencer, on the falling edge
  logic       running;
  logic       finished;
  logic       pairs;
  logic [2:0] element;
  logic [3:0] word;
  logic       second;

  logic [3:0] last_word;
  logic       two_ops;
  logic       down;
  logic       is_read;
  logic       data;
  logic       word_end;
  logic       last_op;

  assign last_word = pairs ? 4'd7 : 4'd15;
  assign two_ops   = element >= 3'd1 && element <= 3'd4;
  assign down      = element == 3'd3 || element == 3'd4;
  assign is_read   = element != 3'd0 && !second;
  // r1 in elements 2 and 4, w1 in elements 1 and 3, 0 otherwise
  assign data      = is_read ? (element == 3'd2 || element == 3'd4)
                             : (element == 3'd1 || element == 3'd3);
  assign word_end  = down ? word == 4'd0 : word == last_word;
  assign last_op   = element == LAST_ELEMENT && word_end && (second || !two_ops);

  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      running  <= 1'b0;
      finished <= 1'b0;
      pairs    <= 1'b0;
      element  <= 3'd0;
      word     <= 4'd0;
      second   <= 1'b0;
    end else if (!TEST) begin
      running  <= 1'b0;
      finished <= 1'b0;
      element  <= 3'd0;
      word     <= 4'd0;
      second   <= 1'b0;
    end else if (!running && !finished) begin
      running <= 1'b1;
      pairs   <= CTRL;
    end else if (running) begin
      if (two_ops && !second) begin
        second <= 1'b1;
      end else begin
        second <= 1'b0;
        if (last_op) begin
          running  <= 1'b0;
          finished <= 1'b1;
        end else if (word_end) begin
          element <= element + 3'd1;
          // elements 3 and 4 count down from the last word
          word    <= element == 3'd2 || element == 3'd3 ? last_word : 4'd0;
        end else begin
          word <= down ? word - 4'd1 : word + 4'd1;
        end
      end
    end
  end

  // test multiplexer
  logic [3:0] test_address;

  assign test_address = pairs ? {word[2:0], 1'b1} : word;
  assign MEM_A  = TEST ? test_address : A;
  assign MEM_D  = TEST ? {16{data}} : D;
  assign MEM_WE = TEST ? running && !is_read : WE;

  // compare, on the rising edge
  logic pending_read;
  logic pending_data;
  logic pending_last;
  logic miss;
  logic [7:0] count_next;

  // !== so that an X on Q counts as a miss in simulation; it synthesises as !=
  assign miss = pending_read && (MEM_Q !== {16{pending_data}});
  assign count_next = miss && FAIL_COUNT != 8'hff ? FAIL_COUNT + 8'd1 : FAIL_COUNT;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      pending_read <= 1'b0;
      pending_data <= 1'b0;
      pending_last <= 1'b0;
      DONE         <= 1'b0;
      PASS         <= 1'b0;
      FAIL_COUNT   <= 8'd0;
    end else if (!TEST) begin
      pending_read <= 1'b0;
      pending_data <= 1'b0;
      pending_last <= 1'b0;
      DONE         <= 1'b0;
      PASS         <= 1'b0;
      FAIL_COUNT   <= 8'd0;
    end else begin
      pending_read <= running && is_read;
      pending_data <= data;
      pending_last <= running && last_op;
      FAIL_COUNT   <= count_next;
      if (pending_last) begin
        DONE <= 1'b1;
        PASS <= count_next == 8'd0;
      end
    end
  end

endmodule
