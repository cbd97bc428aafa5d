// gaiter-bitline behavioural model

`timescale 1ns / 1ps

module gaiter_bitline_model (
  input  logic        clk,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  input  logic        we,
  input  logic [2:0]  code,
  input  logic        pre_n,
  input  logic        wl_en,
  input  logic        sa_en,
  input  logic        nbl_en,
  output logic [15:0] dout
);

  localparam int WORDS = 16;
  localparam int BITS = 16;
  localparam int NEVER = 8;

  logic [BITS-1:0] memory [WORDS];
  int              pass_one [WORDS][BITS];
  int              pass_zero [WORDS][BITS];

  logic [3:0]      addr_q;
  logic [15:0]     din_q;
  logic            we_q;
  logic [2:0]      code_q;

  logic            pulse_open;
  logic            pulse_boosted;
  logic            pulse_precharged;

  // Set the boost code that a cell needs to take value (0 or 1). A code of 8 or above
  // means that the cell can never be written to that value.
  task automatic set_pass_code(input int word, input int bit_index, input bit value, input int needed);
    if (value)
      pass_one[word][bit_index] = needed;
    else
      pass_zero[word][bit_index] = needed;
  endtask

  // set one code for every cell and value
  task automatic set_every_pass_code(input int needed);
    for (int word = 0; word < WORDS; word++)
      for (int bit_index = 0; bit_index < BITS; bit_index++) begin
        pass_one[word][bit_index] = needed;
        pass_zero[word][bit_index] = needed;
      end
  endtask

  // store a word without a write cycle
  task automatic preload(input int word, input logic [15:0] data);
    memory[word] = data;
  endtask

  // read a word without a read cycle
  function automatic logic [15:0] peek(input int word);
    return memory[word];
  endfunction

  initial begin
    set_every_pass_code(0);
    for (int word = 0; word < WORDS; word++)
      memory[word] = 'x;
    dout = 'x;
    pulse_open = 1'b0;
  end

  // register the inputs
  always @(posedge clk) begin
    if (wl_en === 1'b1) begin
      $display("%t gaiter_bitline_model: wl_en high at the clock edge, word %0d lost", $time, addr_q);
      if (we_q !== 1'b0)
        corrupt_word(addr_q);
    end
    addr_q <= addr;
    din_q <= din;
    we_q <= we;
    code_q <= code;
  end

  // track the wordline pulse
  always @(posedge wl_en) begin
    pulse_open = 1'b1;
    pulse_boosted = nbl_en === 1'b1;
    pulse_precharged = pre_n !== 1'b1;
  end

  always @(posedge nbl_en)
    if (pulse_open)
      pulse_boosted = 1'b1;

  always @(negedge pre_n)
    if (pulse_open)
      pulse_precharged = 1'b1;

  // Apply a write when the wordline closes. Precharge on during the pulse leaves the
  // word unknown, because the write driver and the precharge fight on the bitlines.
  always @(negedge wl_en) begin
    if (pulse_open) begin
      if (we_q === 1'b1 && pulse_precharged)
        corrupt_word(addr_q);
      else if (we_q === 1'b1)
        write_word(addr_q, din_q, pulse_boosted ? code_q : 3'd0);
      else if (we_q !== 1'b0)
        corrupt_word(addr_q);
    end
    pulse_open = 1'b0;
  end

  // Sense at the rising sa_en of a read. A sense outside an open wordline with precharge
  // off has no bitline differential, so dout becomes unknown.
  always @(posedge sa_en)
    if (we_q === 1'b0) begin
      if (wl_en !== 1'b1 || pre_n !== 1'b1 || $isunknown(addr_q))
        dout <= 'x;
      else
        dout <= memory[addr_q];
    end else if (we_q !== 1'b1) begin
      dout <= 'x;
    end

  task automatic write_word(input logic [3:0] word, input logic [15:0] data, input logic [2:0] boost);
    if ($isunknown(word)) begin
      for (int index = 0; index < WORDS; index++)
        memory[index] = 'x;
    end else begin
      for (int bit_index = 0; bit_index < BITS; bit_index++) begin
        int needed;
        needed = data[bit_index] ? pass_one[word][bit_index] : pass_zero[word][bit_index];
        if ($isunknown(data[bit_index]))
          memory[word][bit_index] = 1'bx;
        else if ($isunknown(boost) && needed > 0)
          memory[word][bit_index] = 1'bx;
        else if (!$isunknown(boost) && int'(boost) >= needed)
          memory[word][bit_index] = data[bit_index];
      end
    end
  endtask

  task automatic corrupt_word(input logic [3:0] word);
    if ($isunknown(word)) begin
      for (int index = 0; index < WORDS; index++)
        memory[index] = 'x;
    end else begin
      memory[word] = 'x;
    end
  endtask

endmodule
