`timescale 1ns/1ps

// PADL showcase function testbench

module padl_showcase_testbench;
  localparam WIDTH = 8;
  localparam GROUP = 4;
  localparam PERIOD = 20;
  localparam RANDOM_COUNT = 200;
  localparam VECTOR_LIMIT = 512;
  localparam LATENCY = 2;
  localparam SHOWN = 5;

  // Override the bound with -D CYCLE_LIMIT=N to exercise the time-out.
`ifdef CYCLE_LIMIT
  localparam CYCLE_LIMIT = `CYCLE_LIMIT;
`else
  localparam CYCLE_LIMIT = VECTOR_LIMIT + 16;
`endif

  // Define WITHOUT_ADDER to check a netlist of the showcase from before its adder.
`ifdef WITHOUT_ADDER
  localparam ADDER = 0;
`else
  localparam ADDER = 1;
`endif

  reg clk = 1'b0;
  reg [WIDTH-1:0] a = {WIDTH{1'b0}};
  reg [WIDTH-1:0] b = {WIDTH{1'b0}};
  reg ci = 1'b0;
  wire [WIDTH-1:0] x;
  wire parity;
  wire [WIDTH-1:0] sum;
  wire co;
  wire gco;

  padl_showcase dut (.clk(clk), .a(a), .b(b), .x(x), .parity(parity)
`ifndef WITHOUT_ADDER
                     , .ci(ci), .sum(sum), .co(co), .gco(gco)
`endif
                     );

  always #(PERIOD / 2) clk = !clk;

  // vector list
  reg [WIDTH-1:0] vector_a [0:VECTOR_LIMIT-1];
  reg [WIDTH-1:0] vector_b [0:VECTOR_LIMIT-1];
  reg vector_ci [0:VECTOR_LIMIT-1];
  integer count = 0;

  task add(input [WIDTH-1:0] next_a, input [WIDTH-1:0] next_b, input next_ci);
    begin
      if (count >= VECTOR_LIMIT) begin
        $display("FUNCTION FAIL more than %0d vectors", VECTOR_LIMIT);
        $finish;
      end
      vector_a[count] = next_a;
      vector_b[count] = next_b;
      vector_ci[count] = next_ci;
      count = count + 1;
    end
  endtask

  // cycle bound
  integer cycles = 0;

  always @(posedge clk) begin
    cycles = cycles + 1;
    if (cycles > CYCLE_LIMIT) begin
      $display("FUNCTION FAIL timeout cycles=%0d", CYCLE_LIMIT);
      $finish;
    end
  end

  integer i, j, n, seed, carry_seed, mismatches;
  reg [WIDTH-1:0] pattern, expected_x, expected_sum, applied_a, applied_b;
  reg [GROUP-1:0] nibble, expected_nibble;
  reg expected_parity, expected_co, expected_gco, applied_ci, wrong_x, wrong_sum, wrong_gco;

  initial begin
    // fixed patterns
    add({WIDTH{1'b0}}, {WIDTH{1'b0}}, 1'b0);
    add({WIDTH{1'b1}}, {WIDTH{1'b1}}, 1'b0);
    add({WIDTH{1'b1}}, {WIDTH{1'b0}}, 1'b0);
    add({WIDTH{1'b0}}, {WIDTH{1'b1}}, 1'b0);
    add({WIDTH{1'b0}}, {WIDTH{1'b0}}, 1'b0);

    // walking one and walking zero
    for (i = 0; i < WIDTH; i = i + 1) begin
      pattern = {{WIDTH-1{1'b0}}, 1'b1} << i;
      add(pattern, {WIDTH{1'b0}}, 1'b0);
      add({WIDTH{1'b0}}, pattern, 1'b0);
      add(pattern, pattern, 1'b0);
      add(~pattern, {WIDTH{1'b1}}, 1'b0);
      add({WIDTH{1'b1}}, ~pattern, 1'b0);
    end

    // alternating patterns
    pattern = {WIDTH/2{2'b01}};
    add(pattern, pattern, 1'b0);
    add(pattern, ~pattern, 1'b0);
    add(~pattern, pattern, 1'b0);
    add(~pattern, ~pattern, 1'b0);
    add(pattern, {WIDTH{1'b0}}, 1'b0);
    add(~pattern, {WIDTH{1'b1}}, 1'b0);

    // Toggle every bit of a, b and x both ways, one bit at a time.
    for (i = 0; i < WIDTH; i = i + 1) begin
      pattern = {{WIDTH-1{1'b0}}, 1'b1} << i;
      for (j = 0; j < 4; j = j + 1) begin
        add({WIDTH{j[0]}}, {WIDTH{j[1]}}, 1'b0);
        add({WIDTH{j[0]}} ^ pattern, {WIDTH{j[1]}}, 1'b0);
        add({WIDTH{j[0]}}, {WIDTH{j[1]}}, 1'b0);
        add({WIDTH{j[0]}}, {WIDTH{j[1]}} ^ pattern, 1'b0);
      end
    end

    // Ripple a carry from bit 0 up to bit i, where a kill stops it, or out of
    // the top at i = WIDTH. Each vector is applied with a carry-in of 0 and
    // then 1, so that every carry rail rises and falls along the chain.
    for (i = 0; i <= WIDTH; i = i + 1) begin
      pattern = ~({{WIDTH-1{1'b0}}, 1'b1} << i);
      add(pattern, {WIDTH{1'b0}}, 1'b0);
      add(pattern, {WIDTH{1'b0}}, 1'b1);
      add({WIDTH{1'b0}}, pattern, 1'b0);
      add({WIDTH{1'b0}}, pattern, 1'b1);
    end

    // Generate a carry at bit i and ripple it out of the top.
    for (i = 0; i < WIDTH; i = i + 1) begin
      pattern = {{WIDTH-1{1'b0}}, 1'b1} << i;
      add({WIDTH{1'b1}}, pattern, 1'b0);
      add({WIDTH{1'b1}}, pattern, 1'b1);
    end

    // propagate on mixed rails
    pattern = {WIDTH/2{2'b01}};
    add(pattern, ~pattern, 1'b0);
    add(pattern, ~pattern, 1'b1);
    add(~pattern, pattern, 1'b0);
    add(~pattern, pattern, 1'b1);

    // Carry group of the low nibble with both carry-ins: a generate at bit i
    // with propagates above it, a generate at bit i alone, a kill at bit i
    // among propagates on either operand, and propagates through all four bits.
    for (i = 0; i < GROUP; i = i + 1) begin
      pattern = {{WIDTH-1{1'b0}}, 1'b1} << i;
      nibble = {GROUP{1'b1}} ^ pattern[GROUP-1:0];
      for (j = 0; j < 2; j = j + 1) begin
        add({{WIDTH-GROUP{1'b0}}, {GROUP{1'b1}} << i}, pattern, j[0]);
        add(pattern, pattern, j[0]);
        add({{WIDTH-GROUP{1'b0}}, nibble}, {WIDTH{1'b0}}, j[0]);
        add({WIDTH{1'b0}}, {{WIDTH-GROUP{1'b0}}, nibble}, j[0]);
      end
    end
    for (j = 0; j < 2; j = j + 1) begin
      add({{WIDTH-GROUP{1'b0}}, {GROUP/2{2'b01}}}, {{WIDTH-GROUP{1'b0}}, {GROUP/2{2'b10}}}, j[0]);
      add({{WIDTH-GROUP{1'b0}}, {GROUP/2{2'b10}}}, {{WIDTH-GROUP{1'b0}}, {GROUP/2{2'b01}}}, j[0]);
      add({{WIDTH-GROUP{1'b0}}, {GROUP{1'b1}}}, {WIDTH{1'b0}}, j[0]);
      add({WIDTH{1'b0}}, {{WIDTH-GROUP{1'b0}}, {GROUP{1'b1}}}, j[0]);
    end

    // Fixed-seed random vectors. The carry-ins come from a seed of their
    // own, so that the operands are those of the showcase before its adder.
    seed = 7919;
    carry_seed = 104729;
    for (i = 0; i < RANDOM_COUNT; i = i + 1) begin
      applied_a = $random(seed);
      applied_b = $random(seed);
      applied_ci = $random(carry_seed);
      add(applied_a, applied_b, applied_ci);
      if (i % 10 == 0)
        add(applied_a, applied_a, !applied_ci);
    end

    // Apply at the falling edge and check before the next vector, away from the rising edge.
    mismatches = 0;
    for (n = 0; n < count + LATENCY; n = n + 1) begin
      @(negedge clk);
      if (n >= LATENCY) begin
        applied_a = vector_a[n - LATENCY];
        applied_b = vector_b[n - LATENCY];
        applied_ci = vector_ci[n - LATENCY];
        expected_x = applied_a ^ applied_b;
        expected_parity = ^expected_x;
        {expected_co, expected_sum} = applied_a + applied_b + applied_ci;
        {expected_gco, expected_nibble} = applied_a[GROUP-1:0] + applied_b[GROUP-1:0] + applied_ci;
        wrong_x = x !== expected_x || parity !== expected_parity;
        wrong_sum = ADDER && (sum !== expected_sum || co !== expected_co);
        wrong_gco = ADDER && gco !== expected_gco;
        if (wrong_x || wrong_sum || wrong_gco) begin
          mismatches = mismatches + 1;
          if (wrong_x && mismatches <= SHOWN)
            $display("mismatch vector %0d a=%h b=%h expected x=%b parity=%b got x=%b parity=%b",
                     n - LATENCY, applied_a, applied_b, expected_x, expected_parity, x, parity);
          if (wrong_sum && mismatches <= SHOWN)
            $display("mismatch vector %0d a=%h b=%h ci=%b expected sum=%b co=%b got sum=%b co=%b",
                     n - LATENCY, applied_a, applied_b, applied_ci, expected_sum, expected_co, sum, co);
          if (wrong_gco && mismatches <= SHOWN)
            $display("mismatch vector %0d a=%h b=%h ci=%b expected gco=%b got gco=%b",
                     n - LATENCY, applied_a, applied_b, applied_ci, expected_gco, gco);
        end
      end
      if (n < count) begin
        a = vector_a[n];
        b = vector_b[n];
        ci = vector_ci[n];
      end
    end

    // summary
    if (mismatches == 0)
      $display("FUNCTION PASS vectors=%0d", count);
    else
      $display("FUNCTION FAIL mismatches=%0d of %0d", mismatches, count);
    $finish;
  end
endmodule
