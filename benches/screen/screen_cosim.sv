// Screen sequencer for d_cosim

`timescale 1ns / 1ps

// Scalar ports keep the order of the bridge vectors in the deck unambiguous.
module screen_cosim (
  input  logic clk, rst_n, test,
  input  logic dout0, dout1, dout2, dout3, dout4, dout5, dout6, dout7, dout8, dout9, dout10, dout11, dout12, dout13, dout14, dout15,
  output logic addr0, addr1, addr2, addr3,
  output logic din0, din1, din2, din3, din4, din5, din6, din7, din8, din9, din10, din11, din12, din13, din14, din15,
  output logic we, code0, code1, code2,
  output logic screen_done, screen_fail, screen_code0, screen_code1, screen_code2
);

  // far word only, no user traffic
  screen_sequencer #(.FIRST_WORD(15), .LAST_WORD(15)) sequencer (
    .clk, .rst_n, .test,
    .addr_in(4'd0), .din_in(16'd0), .we_in(1'b0), .code_in(3'd0),
    .addr({addr3, addr2, addr1, addr0}),
    .din({din15, din14, din13, din12, din11, din10, din9, din8, din7, din6, din5, din4, din3, din2, din1, din0}),
    .we, .code({code2, code1, code0}),
    .dout({dout15, dout14, dout13, dout12, dout11, dout10, dout9, dout8, dout7, dout6, dout5, dout4, dout3, dout2, dout1, dout0}),
    .screen_done, .screen_fail, .screen_code({screen_code2, screen_code1, screen_code0})
  );

endmodule
