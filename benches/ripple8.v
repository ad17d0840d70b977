// Eight-bit ripple adder, one equation a bit

module ripple8 (a, b, c0, s, c8);
  input [7:0] a;
  input [7:0] b;
  input c0;
  output [7:0] s;
  output c8;

  wire [8:0] c;

  assign c[0] = c0;
  assign c8 = c[8];

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : bit
      assign s[i] = a[i] ^ b[i] ^ c[i];
      assign c[i + 1] = a[i] & b[i] | c[i] & (a[i] ^ b[i]);
    end
  endgenerate
endmodule
