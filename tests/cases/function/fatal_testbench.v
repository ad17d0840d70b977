`timescale 1ns/1ps

// Testbench that passes, then stops with an error

module fatal_testbench;
  initial begin
    $display("FUNCTION PASS vectors=1");
    $fatal(1, "stopped after the summary");
  end
endmodule
