// Margin-screen sequencer

`timescale 1ns / 1ps

module screen_sequencer #(
  parameter int FIRST_WORD = 0,
  parameter int LAST_WORD = 15
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        test,
  input  logic [3:0]  addr_in,
  input  logic [15:0] din_in,
  input  logic        we_in,
  input  logic [2:0]  code_in,
  output logic [3:0]  addr,
  output logic [15:0] din,
  output logic        we,
  output logic [2:0]  code,
  input  logic [15:0] dout,
  output logic        screen_done,
  output logic        screen_fail,
  output logic [2:0]  screen_code
);

  localparam logic [3:0] FIRST = FIRST_WORD[3:0];
  localparam logic [3:0] LAST = LAST_WORD[3:0];
  localparam logic [15:0] EVEN_PATTERN = 16'h5555;
  localparam logic [15:0] ODD_PATTERN = 16'hAAAA;

  if (FIRST_WORD < 0 || LAST_WORD > 15 || FIRST_WORD > LAST_WORD) begin : range_check
    $error("screen_sequencer: FIRST_WORD to LAST_WORD must be an ascending range within 0 to 15");
  end

  typedef enum logic [2:0] {
    NORMAL,
    PRESET,
    WRITE,
    READ,
    DRAIN,
    DONE
  } state_t;

  state_t      state, next_state;
  logic        test_meta, test_sync;
  logic [3:0]  word, next_word;
  logic        inverse, next_inverse;
  logic [2:0]  step_code, next_step_code;
  logic        next_done, next_fail;
  logic [2:0]  next_result;

  logic [3:0]  drive_addr;
  logic [15:0] drive_din;
  logic        drive_we;
  logic [2:0]  drive_code;

  logic [1:0]  check_valid;
  logic [15:0] check_data [2];
  logic        mismatch;

  function automatic logic [15:0] pattern(input logic [3:0] index, input logic flip);
    return (index[0] ^ flip) ? ODD_PATTERN : EVEN_PATTERN;
  endfunction

  // synchronise test
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      test_meta <= 1'b0;
      test_sync <= 1'b0;
    end else begin
      test_meta <= test;
      test_sync <= test_meta;
    end

  // A read launched at one edge is compared at the second edge after it. The case
  // equality makes an unknown dout in simulation count as a failure.
  assign mismatch = check_valid[1] && (dout !== check_data[1]);

  // choose the next step
  always_comb begin
    next_state = state;
    next_word = word;
    next_inverse = inverse;
    next_step_code = step_code;
    next_done = screen_done;
    next_fail = screen_fail;
    next_result = screen_code;

    if (!test_sync) begin
      next_state = NORMAL;
      next_done = 1'b0;
      next_fail = 1'b0;
      next_result = 3'd0;
    end else begin
      case (state)
        NORMAL: begin
          next_state = PRESET;
          next_word = FIRST;
          next_inverse = 1'b1;
          next_step_code = 3'd7;
        end

        PRESET:
          if (word == LAST) begin
            next_state = WRITE;
            next_word = FIRST;
            next_inverse = 1'b0;
          end else begin
            next_word = word + 4'd1;
          end

        WRITE:
          if (word == LAST) begin
            next_state = READ;
            next_word = FIRST;
          end else begin
            next_word = word + 4'd1;
          end

        READ:
          if (mismatch) begin
            next_state = DONE;
          end else if (word == LAST) begin
            next_state = DRAIN;
          end else begin
            next_word = word + 4'd1;
          end

        // wait for the last compare before the next write
        DRAIN:
          if (mismatch) begin
            next_state = DONE;
          end else if (!inverse) begin
            next_state = WRITE;
            next_word = FIRST;
            next_inverse = 1'b1;
          end else if (step_code == 3'd0) begin
            next_state = DONE;
          end else begin
            next_state = WRITE;
            next_word = FIRST;
            next_inverse = 1'b0;
            next_step_code = step_code - 3'd1;
          end

        default: ;
      endcase

      // report the result
      if (state != DONE && next_state == DONE) begin
        next_done = 1'b1;
        if (!mismatch) begin
          next_fail = 1'b0;
          next_result = 3'd0;
        end else if (step_code == 3'd7) begin
          next_fail = 1'b1;
          next_result = 3'd7;
        end else begin
          next_fail = 1'b0;
          next_result = step_code + 3'd1;
        end
      end
    end
  end

  // register the state and the macro drive
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= NORMAL;
      word <= 4'd0;
      inverse <= 1'b0;
      step_code <= 3'd0;
      screen_done <= 1'b0;
      screen_fail <= 1'b0;
      screen_code <= 3'd0;
      drive_addr <= 4'd0;
      drive_din <= 16'd0;
      drive_we <= 1'b0;
      drive_code <= 3'd0;
    end else begin
      state <= next_state;
      word <= next_word;
      inverse <= next_inverse;
      step_code <= next_step_code;
      screen_done <= next_done;
      screen_fail <= next_fail;
      screen_code <= next_result;
      drive_addr <= next_word;
      drive_din <= pattern(next_word, next_inverse);
      drive_we <= next_state == PRESET || next_state == WRITE;
      drive_code <= next_step_code;
    end

  // track reads in flight
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      check_valid <= 2'b00;
      check_data[0] <= 16'd0;
      check_data[1] <= 16'd0;
    end else begin
      check_valid <= {check_valid[0], next_state == READ};
      check_data[0] <= pattern(next_word, next_inverse);
      check_data[1] <= check_data[0];
    end

  // select the macro inputs
  assign addr = state == NORMAL ? addr_in : drive_addr;
  assign din = state == NORMAL ? din_in : drive_din;
  assign we = state == NORMAL ? we_in : drive_we;
  assign code = state == NORMAL ? code_in : drive_code;

endmodule
