// PADL showcase block

module padl_showcase (clk, a, b, x, parity, ci, sum, co);
  localparam WIDTH = 8;

  input clk;
  input [WIDTH-1:0] a;
  input [WIDTH-1:0] b;
  output reg [WIDTH-1:0] x;
  output reg parity;
  input ci;
  output reg [WIDTH-1:0] sum;
  output reg co;

  // input registers
  reg [WIDTH-1:0] a_q;
  reg [WIDTH-1:0] b_q;
  reg ci_q;

  always @(posedge clk) begin
    a_q <= a;
    b_q <= b;
    ci_q <= ci;
  end

  // Rail splitters. The A pairs of the row select and the B pairs are passed,
  // so each B pair has a splitter of the drive that a data pair needs.
  wire [WIDTH-1:0] a_t, a_c, b_t, b_c;

  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : split
      padl_bufinv_1 u_a (.A(a_q[i]), .X(a_t[i]), .X_N(a_c[i]));
      padl_bufinv_4 u_b (.A(b_q[i]), .X(b_t[i]), .X_N(b_c[i]));
    end
  endgenerate

  // XOR row, X = A ^ B
  wire [WIDTH-1:0] x_t, x_c;

  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : row
      padl_xor2_1 u_xor (.A(a_t[i]), .A_N(a_c[i]), .B(b_t[i]), .B_N(b_c[i]),
                         .X(x_t[i]), .X_N(x_c[i]));
    end
  endgenerate

  // Parity tree over the row. Node k of the heap holds the XOR of its two
  // children 2k and 2k+1, and the leaves WIDTH to 2*WIDTH-1 are the row.
  wire [2*WIDTH-1:1] node_t, node_c;

  assign node_t[2*WIDTH-1:WIDTH] = x_t;
  assign node_c[2*WIDTH-1:WIDTH] = x_c;

  generate
    for (i = 1; i < WIDTH; i = i + 1) begin : tree
      padl_xor2_1 u_xor (.A(node_t[2*i]), .A_N(node_c[2*i]),
                         .B(node_t[2*i+1]), .B_N(node_c[2*i+1]),
                         .X(node_t[i]), .X_N(node_c[i]));
    end
  endgenerate

  // Adder splitters on the row's operand registers. Every pair of a full
  // adder is passed, and a splitter may drive one data pair, so the adder
  // cannot share the row's splitters. A kit buffer takes each operand to the
  // adder's splitter: a register on two splitters misses their max_transition,
  // and the flow cannot buffer a net whose loads are PADL pins (dont_touch).
  wire [WIDTH-1:0] addend_a, addend_b;
  wire [WIDTH-1:0] addend_a_t, addend_a_c, addend_b_t, addend_b_c;
  wire [WIDTH:0] carry_t, carry_c;

  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : operand
      sg13g2_buf_2 u_da (.A(a_q[i]), .X(addend_a[i]));
      sg13g2_buf_2 u_db (.A(b_q[i]), .X(addend_b[i]));
      padl_bufinv_4 u_a (.A(addend_a[i]), .X(addend_a_t[i]), .X_N(addend_a_c[i]));
      padl_bufinv_4 u_b (.A(addend_b[i]), .X(addend_b_t[i]), .X_N(addend_b_c[i]));
    end
  endgenerate

  padl_bufinv_4 u_ci (.A(ci_q), .X(carry_t[0]), .X_N(carry_c[0]));

  // Ripple adder. Carry k enters bit k, and both rails of each CO pair go
  // straight to the next CI pair.
  wire [WIDTH-1:0] sum_t, sum_c;

  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : ripple
      padl_fa_1 u_fa (.A(addend_a_t[i]), .A_N(addend_a_c[i]),
                      .B(addend_b_t[i]), .B_N(addend_b_c[i]),
                      .CI(carry_t[i]), .CI_N(carry_c[i]),
                      .S(sum_t[i]), .S_N(sum_c[i]),
                      .CO(carry_t[i+1]), .CO_N(carry_c[i+1]));
    end
  endgenerate

  // output registers
  always @(posedge clk) begin
    x <= x_t;
    parity <= node_t[1];
    sum <= sum_t;
    co <= carry_t[WIDTH];
  end
endmodule
