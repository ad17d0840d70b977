`timescale 1ns/1ps

// Testbench that ends without a summary

module silent_testbench;
  reg clk = 1'b0;
  wire [7:0] x;
  wire parity;

  padl_showcase dut (.clk(clk), .a(8'h5a), .b(8'h0f), .x(x), .parity(parity));

  initial begin
    repeat (4) #10 clk = !clk;
    $display("x=%b parity=%b", x, parity);
    $finish;
  end
endmodule
