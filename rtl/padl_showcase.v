// PADL showcase block

module padl_showcase (clk, a, b, x, parity, ci, sum, co, gco);
  localparam WIDTH = 8;
  localparam GROUP = 4;

  input clk;
  input [WIDTH-1:0] a;
  input [WIDTH-1:0] b;
  output reg [WIDTH-1:0] x;
  output reg parity;
  input ci;
  output reg [WIDTH-1:0] sum;
  output reg co;
  output reg gco;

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

  // Take the carry in to the adder's splitter through a kit buffer, as the
  // operands, because the register also drives the carry group's select.
  wire carry_in;

  sg13g2_buf_2 u_dci (.A(ci_q), .X(carry_in));
  padl_bufinv_4 u_ci (.A(carry_in), .X(carry_t[0]), .X_N(carry_c[0]));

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

  // Carry group of the low nibble. C_j(k) is the carry out of bit j for a
  // carry of k into bit 0, C_j(k) = P_j ? C_{j-1}(k) : G_j with P_j from the
  // row, so that each conditional carry runs through data pairs only.
  wire [GROUP-1:0] g;
  wire [GROUP-1:1] g0_t, g0_c, g1_t, g1_c;
  wire [GROUP-1:0] carry0_t, carry0_c, carry1_t, carry1_c;
  wire either;

  // Form C_0(0) = G_0 and C_0(1) = a_0 | b_0 without a multiplexer. The kit
  // gates take the adder's buffered operands, so the registers keep their load.
  sg13g2_and2_2 u_and0 (.A(addend_a[0]), .B(addend_b[0]), .X(g[0]));
  sg13g2_or2_2 u_or0 (.A(addend_a[0]), .B(addend_b[0]), .X(either));
  padl_bufinv_4 u_carry0 (.A(g[0]), .X(carry0_t[0]), .X_N(carry0_c[0]));
  padl_bufinv_4 u_carry1 (.A(either), .X(carry1_t[0]), .X_N(carry1_c[0]));

  // Take each G_j to a splitter in each chain. The kit gates have drive 2,
  // because a gate of drive 1 on two padl_bufinv_4 misses their max_transition.
  generate
    for (i = 1; i < GROUP; i = i + 1) begin : group
      sg13g2_and2_2 u_and (.A(addend_a[i]), .B(addend_b[i]), .X(g[i]));
      padl_bufinv_4 u_g0 (.A(g[i]), .X(g0_t[i]), .X_N(g0_c[i]));
      padl_bufinv_4 u_g1 (.A(g[i]), .X(g1_t[i]), .X_N(g1_c[i]));
      padl_ccs_1 u_c0 (.S(x_t[i]), .S_N(x_c[i]), .A0(g0_t[i]), .A0_N(g0_c[i]),
                       .A1(carry0_t[i-1]), .A1_N(carry0_c[i-1]),
                       .X(carry0_t[i]), .X_N(carry0_c[i]));
      padl_ccs_1 u_c1 (.S(x_t[i]), .S_N(x_c[i]), .A0(g1_t[i]), .A0_N(g1_c[i]),
                       .A1(carry1_t[i-1]), .A1_N(carry1_c[i-1]),
                       .X(carry1_t[i]), .X_N(carry1_c[i]));
    end
  endgenerate

  // group select
  wire select, select_t, select_c, group_t, group_c;

  sg13g2_buf_2 u_dselect (.A(ci_q), .X(select));
  padl_bufinv_1 u_select (.A(select), .X(select_t), .X_N(select_c));
  padl_ccs_1 u_gco (.S(select_t), .S_N(select_c),
                    .A0(carry0_t[GROUP-1]), .A0_N(carry0_c[GROUP-1]),
                    .A1(carry1_t[GROUP-1]), .A1_N(carry1_c[GROUP-1]),
                    .X(group_t), .X_N(group_c));

  // output registers
  always @(posedge clk) begin
    x <= x_t;
    parity <= node_t[1];
    sum <= sum_t;
    co <= carry_t[WIDTH];
    gco <= group_t;
  end
endmodule
