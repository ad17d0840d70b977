`timescale 1ns/1ps

// PADL showcase function testbench

module padl_showcase_testbench;
  localparam WIDTH = 8;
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

  reg clk = 1'b0;
  reg [WIDTH-1:0] a = {WIDTH{1'b0}};
  reg [WIDTH-1:0] b = {WIDTH{1'b0}};
  wire [WIDTH-1:0] x;
  wire parity;

  padl_showcase dut (.clk(clk), .a(a), .b(b), .x(x), .parity(parity));

  always #(PERIOD / 2) clk = !clk;

  // vector list
  reg [WIDTH-1:0] vector_a [0:VECTOR_LIMIT-1];
  reg [WIDTH-1:0] vector_b [0:VECTOR_LIMIT-1];
  integer count = 0;

  task add(input [WIDTH-1:0] next_a, input [WIDTH-1:0] next_b);
    begin
      if (count >= VECTOR_LIMIT) begin
        $display("FUNCTION FAIL more than %0d vectors", VECTOR_LIMIT);
        $finish;
      end
      vector_a[count] = next_a;
      vector_b[count] = next_b;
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

  integer i, j, n, seed, mismatches;
  reg [WIDTH-1:0] pattern, expected_x, applied_a, applied_b;
  reg expected_parity;

  initial begin
    // fixed patterns
    add({WIDTH{1'b0}}, {WIDTH{1'b0}});
    add({WIDTH{1'b1}}, {WIDTH{1'b1}});
    add({WIDTH{1'b1}}, {WIDTH{1'b0}});
    add({WIDTH{1'b0}}, {WIDTH{1'b1}});
    add({WIDTH{1'b0}}, {WIDTH{1'b0}});

    // walking one and walking zero
    for (i = 0; i < WIDTH; i = i + 1) begin
      pattern = {{WIDTH-1{1'b0}}, 1'b1} << i;
      add(pattern, {WIDTH{1'b0}});
      add({WIDTH{1'b0}}, pattern);
      add(pattern, pattern);
      add(~pattern, {WIDTH{1'b1}});
      add({WIDTH{1'b1}}, ~pattern);
    end

    // alternating patterns
    pattern = {WIDTH/2{2'b01}};
    add(pattern, pattern);
    add(pattern, ~pattern);
    add(~pattern, pattern);
    add(~pattern, ~pattern);
    add(pattern, {WIDTH{1'b0}});
    add(~pattern, {WIDTH{1'b1}});

    // Toggle every bit of a, b and x both ways, one bit at a time.
    for (i = 0; i < WIDTH; i = i + 1) begin
      pattern = {{WIDTH-1{1'b0}}, 1'b1} << i;
      for (j = 0; j < 4; j = j + 1) begin
        add({WIDTH{j[0]}}, {WIDTH{j[1]}});
        add({WIDTH{j[0]}} ^ pattern, {WIDTH{j[1]}});
        add({WIDTH{j[0]}}, {WIDTH{j[1]}});
        add({WIDTH{j[0]}}, {WIDTH{j[1]}} ^ pattern);
      end
    end

    // fixed-seed random vectors
    seed = 7919;
    for (i = 0; i < RANDOM_COUNT; i = i + 1) begin
      applied_a = $random(seed);
      applied_b = $random(seed);
      add(applied_a, applied_b);
      if (i % 10 == 0)
        add(applied_a, applied_a);
    end

    // Apply at the falling edge and check before the next vector, away from the rising edge.
    mismatches = 0;
    for (n = 0; n < count + LATENCY; n = n + 1) begin
      @(negedge clk);
      if (n >= LATENCY) begin
        applied_a = vector_a[n - LATENCY];
        applied_b = vector_b[n - LATENCY];
        expected_x = applied_a ^ applied_b;
        expected_parity = ^expected_x;
        if (x !== expected_x || parity !== expected_parity) begin
          mismatches = mismatches + 1;
          if (mismatches <= SHOWN)
            $display("mismatch vector %0d a=%h b=%h expected x=%b parity=%b got x=%b parity=%b",
                     n - LATENCY, applied_a, applied_b, expected_x, expected_parity, x, parity);
        end
      end
      if (n < count) begin
        a = vector_a[n];
        b = vector_b[n];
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
