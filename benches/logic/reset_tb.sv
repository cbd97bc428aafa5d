// Sequencer reset test

`timescale 1ns / 1ps

module reset_tb;

  localparam int LOW_CYCLES = 40;
  localparam int HIGH_CYCLES = 700;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        test = 1'b0;
  logic [3:0]  addr_in = 4'd5;
  logic [15:0] din_in = 16'h3C3C;
  logic        we_in = 1'b0;
  logic [2:0]  code_in = 3'd6;
  logic        pre_n = 1'b0;
  logic        wl_en = 1'b0;
  logic        sa_en = 1'b0;
  logic        nbl_en = 1'b0;

  logic [3:0]  addr;
  logic [15:0] din;
  logic        we;
  logic [2:0]  code;
  logic [15:0] dout;
  logic        screen_done;
  logic        screen_fail;
  logic [2:0]  screen_code;

  int samples = 0;
  int unknowns = 0;
  bit running = 1'b0;

  screen_sequencer sequencer (
    .clk, .rst_n, .test, .addr_in, .din_in, .we_in, .code_in,
    .addr, .din, .we, .code, .dout, .screen_done, .screen_fail, .screen_code
  );

  gaiter_bitline_model macro (
    .clk, .addr, .din, .we, .code, .pre_n, .wl_en, .sa_en, .nbl_en, .dout
  );

  // drive the clock and phases at 100 MHz
  always #5 if (running) clk = ~clk;

  always @(posedge clk)
    fork
      begin #1.0 pre_n = 1'b1; #3.8 pre_n = 1'b0; end
      begin #1.2 wl_en = 1'b1; #3.0 wl_en = 1'b0; end
      begin #1.8 nbl_en = 1'b1; #2.9 nbl_en = 1'b0; end
      begin #2.6 sa_en = 1'b1; #2.2 sa_en = 1'b0; end
    join_none

  // count unknown output bits
  task automatic sample(input string when);
    logic [28:0] outputs;
    int found;

    outputs = {addr, din, we, code, screen_done, screen_fail, screen_code};
    found = 0;
    for (int index = 0; index < $bits(outputs); index++)
      if ($isunknown(outputs[index]))
        found++;
    samples++;
    unknowns += found;
    if (found > 0)
      $display("unknown  %s: %0d output bits, %b", when, found, outputs);
  endtask

  task automatic sample_cycles(input string phase, input int count);
    for (int cycle = 0; cycle < count; cycle++) begin
      @(posedge clk);
      #1 sample($sformatf("%s, cycle %0d after the edge", phase, cycle));
      @(negedge clk);
      sample($sformatf("%s, cycle %0d mid-cycle", phase, cycle));
    end
  endtask

  initial begin
    macro.set_every_pass_code(0);
    for (int word = 0; word < 16; word++)
      macro.preload(word, 16'h0000);

    // reset with no clock running
    #2 rst_n = 1'b0;
    #1 sample("in reset before the first clock");
    running = 1'b1;
    repeat (3) @(posedge clk);
    #1 sample("in reset with the clock running");
    #2 rst_n = 1'b1;

    // test low
    $display("test low after reset");
    sample_cycles("test low", LOW_CYCLES);

    // reset again with test high
    $display("test high through reset");
    #2 rst_n = 1'b0;
    test = 1'b1;
    repeat (3) @(posedge clk);
    #1 sample("in reset with test high");
    #2 rst_n = 1'b1;
    sample_cycles("test high", HIGH_CYCLES);

    $display("screen_done %b screen_fail %b screen_code %0d at the end", screen_done, screen_fail, screen_code);
    $display("%0d samples of %0d output bits", samples, 29);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
