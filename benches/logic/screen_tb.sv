// Margin-screen testbench

`timescale 1ns / 1ps

module screen_pair #(
  parameter int FIRST_WORD = 0,
  parameter int LAST_WORD = 15
) (
  input logic clk,
  input logic rst_n,
  input logic pre_n,
  input logic wl_en,
  input logic sa_en,
  input logic nbl_en
);

  localparam int WORDS = LAST_WORD - FIRST_WORD + 1;
  localparam int CYCLE_LIMIT = 2000;

  logic        test = 1'b0;
  logic [3:0]  addr_in = 4'd0;
  logic [15:0] din_in = 16'd0;
  logic        we_in = 1'b0;
  logic [2:0]  code_in = 3'd0;

  logic [3:0]  addr;
  logic [15:0] din;
  logic        we;
  logic [2:0]  code;
  logic [15:0] dout;
  logic        screen_done;
  logic        screen_fail;
  logic [2:0]  screen_code;

  screen_sequencer #(.FIRST_WORD(FIRST_WORD), .LAST_WORD(LAST_WORD)) sequencer (
    .clk, .rst_n, .test, .addr_in, .din_in, .we_in, .code_in,
    .addr, .din, .we, .code, .dout, .screen_done, .screen_fail, .screen_code
  );

  gaiter_bitline_model macro (
    .clk, .addr, .din, .we, .code, .pre_n, .wl_en, .sa_en, .nbl_en, .dout
  );

  // record what the macro registers in test mode
  logic        screening;
  int          writes [8];
  int          commands;
  int          last_write_code;
  int          strays;
  bit          taken_over;
  logic [3:0]  first_addr;
  logic [15:0] first_din;
  logic        first_we;
  logic [2:0]  first_code;

  assign screening = sequencer.state != 3'd0;

  always @(posedge clk)
    if (screening) begin
      if (!taken_over) begin
        taken_over = 1'b1;
        first_addr = addr;
        first_din = din;
        first_we = we;
        first_code = code;
      end
      commands++;
      if (we === 1'b1) begin
        writes[code]++;
        last_write_code = code;
      end
      if (addr < FIRST_WORD || addr > LAST_WORD)
        strays++;
    end

  task automatic clear_record();
    for (int index = 0; index < 8; index++)
      writes[index] = 0;
    commands = 0;
    last_write_code = -1;
    strays = 0;
    taken_over = 1'b0;
  endtask

  function automatic logic [15:0] checkerboard(input int word);
    return word % 2 == 0 ? 16'h5555 : 16'hAAAA;
  endfunction

  // prepare the array
  task automatic fill(input logic [15:0] data);
    macro.set_every_pass_code(0);
    for (int word = 0; word < 16; word++)
      macro.preload(word, data);
  endtask

  task automatic fill_checkerboard();
    macro.set_every_pass_code(0);
    for (int word = 0; word < 16; word++)
      macro.preload(word, checkerboard(word));
  endtask

  task automatic start_screen();
    clear_record();
    @(posedge clk);
    #3 test = 1'b1;
  endtask

  // Wait for the result, check it and the codes driven, then release test.
  task automatic finish_screen(input string name, input bit want_fail, input int want_code);
    int cycles;
    int stop_code;
    int expected;
    bit counts_ok;
    string counts;

    cycles = 0;
    while (screen_done !== 1'b1 && cycles < CYCLE_LIMIT) begin
      @(posedge clk);
      cycles++;
    end
    #1;
    screen_tb.check({name, " ends"}, screen_done === 1'b1,
                    $sformatf("screen_done %b after %0d cycles", screen_done, cycles));
    screen_tb.check({name, " result"}, screen_fail === want_fail && screen_code === want_code,
                    $sformatf("screen_fail %b screen_code %0d, expected %b and %0d",
                              screen_fail, screen_code, want_fail, want_code));

    // count the writes at each code
    stop_code = want_fail ? 7 : want_code == 0 ? 0 : want_code - 1;
    counts_ok = last_write_code == stop_code && strays == 0;
    counts = "";
    for (int step = 7; step >= 0; step--) begin
      expected = WORDS * (step == 7 ? 3 : 2);
      if (step > stop_code || (step == 0 && !want_fail && want_code == 0))
        counts_ok &= writes[step] == expected;
      else if (step == stop_code)
        counts_ok &= writes[step] >= expected - WORDS && writes[step] <= expected;
      else
        counts_ok &= writes[step] == 0;
      counts = {counts, $sformatf(" %0d", writes[step])};
    end
    screen_tb.check({name, " stops"}, counts_ok,
                    $sformatf("last write at code %0d, expected %0d, writes at codes 7 to 0:%s, %0d outside the range",
                              last_write_code, stop_code, counts, strays));

    // hold the result while test stays high
    repeat (20) @(posedge clk);
    #1;
    screen_tb.check({name, " holds"}, screen_done === 1'b1 && screen_fail === want_fail && screen_code === want_code,
                    $sformatf("after 20 more cycles screen_done %b screen_fail %b screen_code %0d",
                              screen_done, screen_fail, screen_code));
    release_test(name);
  endtask

  task automatic release_test(input string name);
    @(posedge clk);
    #3 test = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    screen_tb.check({name, " releases"},
                    screen_done === 1'b0 && screen_fail === 1'b0 && screen_code === 3'd0 && !screening
                    && addr === addr_in && din === din_in && we === we_in && code === code_in,
                    $sformatf("three edges after test falls: screen_done %b screen_fail %b screen_code %0d, normal mode %b",
                              screen_done, screen_fail, screen_code, !screening));
  endtask

  task automatic run_screen(input string name, input bit want_fail, input int want_code);
    start_screen();
    finish_screen(name, want_fail, want_code);
  endtask

  // Run user writes and reads, raise test in the middle of them and keep writing to
  // side_word. A side_word outside the range must keep the last write that the macro
  // registered before the takeover.
  task automatic traffic_screen(input string name, input bit want_fail, input int want_code,
                                input int side_word, inout int seed);
    logic [15:0] sent [6];

    clear_record();
    repeat (12) begin
      @(posedge clk);
      #2;
      addr_in = $random(seed);
      din_in = $random(seed);
      we_in = $random(seed);
      code_in = $random(seed);
    end

    for (int step = 0; step < 6; step++) begin
      @(posedge clk);
      #2;
      sent[step] = 16'h7100 + step;
      addr_in = side_word;
      din_in = sent[step];
      we_in = 1'b1;
      code_in = 3'd7;
      if (step == 0)
        #1 test = 1'b1;
    end
    #3;
    we_in = 1'b0;

    screen_tb.check({name, " takeover"},
                    taken_over && first_we === 1'b1 && first_addr === FIRST_WORD
                    && first_din === ~checkerboard(FIRST_WORD) && first_code === 3'd7,
                    $sformatf("first test-mode command we %b addr %0d din %h code %0d",
                              first_we, first_addr, first_din, first_code));
    if (side_word < FIRST_WORD || side_word > LAST_WORD)
      screen_tb.check({name, " last user write"}, macro.peek(side_word) === sent[2],
                      $sformatf("word %0d holds %h, expected %h", side_word, macro.peek(side_word), sent[2]));
    finish_screen(name, want_fail, want_code);
  endtask

  // Drop test after some cycles of a screen, then screen again to the end.
  task automatic abort_screen(input string name, input int cycles, input bit want_fail, input int want_code);
    int registered;

    start_screen();
    repeat (cycles) @(posedge clk);
    #1;
    screen_tb.check({name, " running"}, screening && screen_done === 1'b0,
                    $sformatf("test mode %b screen_done %b after %0d cycles", screening, screen_done, cycles));
    release_test({name, " abort"});
    registered = commands;
    repeat (10) @(posedge clk);
    #1;
    screen_tb.check({name, " quiet"}, commands == registered && screen_done === 1'b0,
                    $sformatf("%0d test-mode commands in the 10 cycles after the release", commands - registered));
    run_screen({name, " again"}, want_fail, want_code);
  endtask

  // Compare the macro inputs with the user inputs in normal mode.
  task automatic pass_through(input string name, inout int seed);
    int wrong;

    wrong = 0;
    repeat (40) begin
      @(posedge clk);
      #2;
      addr_in = $random(seed);
      din_in = $random(seed);
      we_in = $random(seed);
      code_in = $random(seed);
      #1;
      if (addr !== addr_in || din !== din_in || we !== we_in || code !== code_in)
        wrong++;
    end
    @(posedge clk);
    #2 we_in = 1'b0;
    screen_tb.check({name, " pass-through"}, wrong == 0, $sformatf("%0d of 40 cycles differ", wrong));
  endtask

  // run user cycles in normal mode
  task automatic user_write(input int word, input logic [15:0] data, input int boost);
    @(posedge clk);
    #2;
    addr_in = word;
    din_in = data;
    we_in = 1'b1;
    code_in = boost;
    @(posedge clk);
    #2 we_in = 1'b0;
  endtask

  task automatic user_read(input int word, output logic [15:0] data);
    @(posedge clk);
    #2;
    addr_in = word;
    we_in = 1'b0;
    repeat (2) @(posedge clk);
    data = dout;
  endtask

endmodule


module screen_tb;

  localparam int CYCLE_LIMIT = 40000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pre_n = 1'b0;
  logic wl_en = 1'b0;
  logic sa_en = 1'b0;
  logic nbl_en = 1'b0;
  bit   sense_early = 1'b0;

  int checks = 0;
  int failures = 0;
  int cycles = 0;
  int seed = 11;

  screen_pair full (.clk, .rst_n, .pre_n, .wl_en, .sa_en, .nbl_en);
  screen_pair #(.FIRST_WORD(9), .LAST_WORD(9)) single (.clk, .rst_n, .pre_n, .wl_en, .sa_en, .nbl_en);

  // drive the clock and phases at 100 MHz
  always #5 clk = ~clk;

  always @(posedge clk) begin
    fork
      begin #1.0 pre_n = 1'b1; #3.8 pre_n = 1'b0; end
      begin #1.2 wl_en = 1'b1; #3.0 wl_en = 1'b0; end
      begin #1.8 nbl_en = 1'b1; #2.9 nbl_en = 1'b0; end
      begin
        if (sense_early) begin
          #0.5 sa_en = 1'b1; #4.3 sa_en = 1'b0;
        end else begin
          #2.6 sa_en = 1'b1; #2.2 sa_en = 1'b0;
        end
      end
    join_none
  end

  // stop a hung run by cycle count
  always @(posedge clk) begin
    cycles++;
    if (cycles == CYCLE_LIMIT) begin
      check("cycle limit", 1'b0, $sformatf("bench still running after %0d cycles", cycles));
      finish_run();
    end
  end

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok)
      failures++;
    $display("%s  %s: %s", ok ? "pass" : "FAIL", name, detail);
  endtask

  task automatic finish_run();
    $display("checks run: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  endtask

  function automatic bit checkerboard_bit(input int word, input int bit_index);
    logic [15:0] data;
    data = word % 2 == 0 ? 16'h5555 : 16'hAAAA;
    return data[bit_index];
  endfunction

  initial begin
    logic [15:0] data;

    repeat (3) @(posedge clk);
    #2 rst_n = 1'b1;

    // normal mode
    full.pass_through("normal mode", seed);
    full.fill(16'h0000);
    full.user_write(3, 16'h1234, 0);
    full.user_read(3, data);
    check("normal write and read", data === 16'h1234, $sformatf("word 3 reads %h, expected 1234", data));
    full.macro.set_pass_code(3, 4, 1'b0, 5);
    full.user_write(3, 16'h0000, 4);
    full.user_read(3, data);
    check("model write below the passing code", data === 16'h0010,
          $sformatf("word 3 reads %h after a write of 0000 at code 4, expected 0010", data));
    full.user_write(3, 16'h0000, 5);
    full.user_read(3, data);
    check("model write at the passing code", data === 16'h0000,
          $sformatf("word 3 reads %h after a write of 0000 at code 5, expected 0000", data));
    @(posedge clk);
    sense_early = 1'b1;
    full.user_read(3, data);
    @(posedge clk);
    sense_early = 1'b0;
    check("model sense during precharge", $isunknown(data) === 1'b1,
          $sformatf("word 3 reads %h with sa_en before pre_n, expected unknown", data));

    // every code passes
    full.fill('x);
    full.run_screen("every cell passes", 1'b0, 0);

    // one cell passes at codes 5 to 7 only
    full.fill(16'h0000);
    full.macro.set_pass_code(6, 11, 1'b0, 5);
    full.macro.set_pass_code(6, 11, 1'b1, 5);
    full.run_screen("cell passing from code 5", 1'b0, 5);

    // code 7 fails
    full.fill(16'h0000);
    full.macro.set_pass_code(12, 0, 1'b0, 8);
    full.macro.set_pass_code(12, 0, 1'b1, 8);
    full.run_screen("stuck cell", 1'b1, 7);

    // checkerboard stored, one cell never written towards it
    full.fill_checkerboard();
    full.macro.set_pass_code(10, 3, checkerboard_bit(10, 3), 8);
    full.run_screen("checkerboard stored, cell stuck against it", 1'b1, 7);

    // checkerboard stored, one cell never written towards the inverse
    full.fill_checkerboard();
    full.macro.set_pass_code(5, 14, !checkerboard_bit(5, 14), 8);
    full.run_screen("checkerboard stored, cell stuck against the inverse", 1'b1, 7);

    // passing code differs with direction
    full.fill(16'hFFFF);
    full.macro.set_pass_code(2, 7, checkerboard_bit(2, 7), 6);
    full.macro.set_pass_code(2, 7, !checkerboard_bit(2, 7), 3);
    full.run_screen("checkerboard direction needs more", 1'b0, 6);
    full.fill(16'hFFFF);
    full.macro.set_pass_code(13, 8, checkerboard_bit(13, 8), 2);
    full.macro.set_pass_code(13, 8, !checkerboard_bit(13, 8), 4);
    full.run_screen("inverse direction needs more", 1'b0, 4);

    // one-word range
    single.fill(16'h0000);
    single.macro.set_pass_code(4, 0, 1'b0, 8);
    single.macro.set_pass_code(4, 0, 1'b1, 8);
    single.run_screen("one-word range, stuck cell outside", 1'b0, 0);
    single.fill(16'h0000);
    single.macro.set_pass_code(9, 5, 1'b0, 4);
    single.macro.set_pass_code(9, 5, 1'b1, 4);
    single.run_screen("one-word range, weak cell inside", 1'b0, 4);

    // test rises during normal traffic
    full.fill(16'h0000);
    full.macro.set_pass_code(7, 9, 1'b1, 2);
    full.traffic_screen("test during traffic", 1'b0, 2, 0, seed);
    single.fill(16'h0000);
    single.macro.set_pass_code(9, 1, 1'b0, 3);
    single.traffic_screen("test during traffic, one-word range", 1'b0, 3, 2, seed);

    // test falls during a screen
    full.fill(16'h0000);
    full.macro.set_pass_code(1, 15, 1'b1, 6);
    full.abort_screen("test falls during a screen", 150, 1'b0, 6);

    finish_run();
  end

endmodule
