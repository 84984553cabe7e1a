// Self-checking encoder bench around the converter model, with the thermometer lines forced

`timescale 1ps / 1ps

module habcom_logic_tb;

  localparam real PERIOD = 5000.0;   // ps
  localparam int  DOUBLES = 64;
  localparam int  SEED = 4;

  real  vsrc;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [3:0] d;

  logic [15:1] lines = '0;
  logic [15:1] captured = '0;
  logic [15:1] patterns[$];
  string       kinds[$];

  int   checks = 0;
  int   failures = 0;
  int   corrected_doubles = 0;
  real  chain, pin_edge = -1.0;

  habcom_adc_model dut (
    .vsrc  (vsrc),
    .clk   (clk),
    .rst_n (rst_n),
    .d     (d)
  );

  // CLK pin, first rising edge at 1 ns
  initial begin
    #1000;
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  always @(posedge clk)
    pin_edge = $realtime;

  // Reference
  `include "habcom_encoder_reference.svh"

  function automatic int distance(logic [15:1] code);
    int best = 15;
    for (int level = 0; level <= 15; level++)
      if (ones(code ^ thermometer(level)) < best)
        best = ones(code ^ thermometer(level));
    return best;
  endfunction

  // A corrected code that is still not a thermometer code (an adjacent pair of bubbles survives
  // the vote) has no count to compare with, so the reference reads it as the encoder's binary
  // search over the taps 8, 4, 2, 1 does. For a thermometer code the search gives the count.
  function automatic logic [3:0] reference(logic [15:1] code);
    logic [15:1] fixed = majority(code);
    int level = 0;
    for (int step = 8; step >= 1; step /= 2)
      if (fixed[level + step])
        level += step;
    if (fixed === thermometer(ones(fixed)) && level != ones(fixed)) begin
      $display("FAIL reference: search and count disagree for %b", code);
      failures++;
    end
    return 4'(level);
  endfunction

  // Checks
  task automatic expect_code(string when);
    logic [3:0] expected = reference(captured);
    checks++;
    if (d !== expected) begin
      failures++;
      $display("FAIL %s at %0t ps: t=%b d=%b expected %b", when, $time, captured, d, expected);
    end
  endtask

  // Stimulus list
  task automatic add(logic [15:1] code, string kind);
    patterns.push_back(code);
    kinds.push_back(kind);
  endtask

  function automatic bit listed(logic [15:1] code);
    foreach (patterns[index])
      if (patterns[index] === code)
        return 1'b1;
    return 1'b0;
  endfunction

  function automatic int count(string kind);
    int total = 0;
    foreach (kinds[index])
      total += int'(kinds[index] == kind);
    return total;
  endfunction

  initial begin : stimulus
    int seed, doubles;
    real vin_start;

    if (!$value$plusargs("chain_ps=%f", chain) || !$value$plusargs("vin_start=%f", vin_start)) begin
      $display("FATAL: chain_ps and vin_start must be given");
      $fatal(1);
    end
    vsrc = vin_start;
    seed = SEED;
    doubles = 0;

    for (int level = 0; level <= 15; level++)
      add(thermometer(level), "thermometer");
    for (int level = 15; level >= 0; level--)
      add(thermometer(level), "thermometer");

    for (int level = 0; level <= 15; level++)
      for (int k = 1; k <= 15; k++)
        if (k != level && k != level + 1) begin
          logic [15:1] code;
          code = thermometer(level);
          code[k] = ~code[k];
          add(code, "single bubble");
        end

    // Two lines flipped from a random level, kept when no thermometer code is nearer than two
    // flips (otherwise it is a single bubble of another level) and not drawn before.
    while (doubles < DOUBLES) begin
      logic [15:1] code;
      int level, first, second;
      level = $unsigned($random(seed)) % 16;
      first = 1 + $unsigned($random(seed)) % 15;
      second = 1 + $unsigned($random(seed)) % 15;
      code = thermometer(level);
      code[first] = ~code[first];
      code[second] = ~code[second];
      if (first != second && distance(code) == 2 && !listed(code)) begin
        add(code, "double bubble");
        doubles++;
        if (majority(code) === thermometer(ones(majority(code))))
          corrected_doubles++;
      end
    end
    $display("patterns: %0d thermometer, %0d single bubble, %0d double bubble (%0d corrected to a thermometer code), seed %0d",
             count("thermometer"), count("single bubble"), DOUBLES, corrected_doubles, SEED);

    // The force follows lines, and the model's own decisions never reach the encoder.
    force dut.t = lines;

    // Reset released midway between two encoder edges
    @(posedge dut.clk_slice);
    #(PERIOD / 2);
    rst_n = 1'b1;

    // The encoder registers on the slice clock, which is CLK delayed by chain_ps (560 ps with the
    // ideal parameters). Each pattern goes on the lines midway between two slice edges, 2.5 ns
    // from both (3.06 ns after a CLK rise), and is checked twice: 250 ps before the edge that takes it, where D must still
    // show the pattern before, and midway after that edge, where D must show it. That pins the
    // latency to exactly one edge.
    foreach (patterns[index]) begin
      expect_code("after edge");
      lines = patterns[index];
      #(PERIOD / 2 - 250.0);
      expect_code("before edge");
      @(posedge dut.clk_slice);

      // the model moves the slice clock on its 10 ps integrator steps
      if ($realtime - pin_edge < chain || $realtime - pin_edge > chain + 20.0) begin
        failures++;
        $display("FAIL slice clock at %0t ps, %0.0f ps after CLK", $time, $realtime - pin_edge);
      end
      captured = patterns[index];
      #(PERIOD / 2);
    end
    expect_code("after edge");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(PERIOD * 400);
    $display("FATAL: the logic bench did not finish");
    $fatal(1);
  end

endmodule
