// Self-checking testbench for habcom_encoder, run on the RTL and on the mapped netlist

`timescale 1ns / 1ps

module habcom_encoder_tb;

  // The kit's functional models give each flip-flop a unit delay of 1 ns, so
  // every check after an asynchronous reset waits a tenth of a period.
  localparam time PERIOD = 20ns;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [15:1] t = '0;
  logic [3:0]  d;

  int checks = 0;
  int failures = 0;
  int reset_unknowns = 0;
  int bubbles = 0;

  logic [15:1] patterns[$];
  logic [15:1] previous;

  habcom_encoder dut (
    .clk   (clk),
    .rst_n (rst_n),
    .t     (t),
    .d     (d)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Reference model
  `include "habcom_encoder_reference.svh"

  function automatic logic [3:0] reference(logic [15:1] code);
    logic [15:1] fixed = majority(code);
    if (fixed !== thermometer(ones(fixed))) begin
      $display("FAIL: bench pattern %b is not a thermometer after correction", code);
      failures++;
    end
    return 4'(ones(fixed));
  endfunction

  // Checks
  task automatic expect_code(logic [3:0] expected, string what);
    checks++;
    if (d !== expected) begin
      failures++;
      if (failures <= 20)
        $display("FAIL: %s t=%b d=%b expected %b at %0t", what, previous, d, expected, $time);
    end
  endtask

  task automatic expect_known();
    if ($isunknown(d)) begin
      reset_unknowns++;
      $display("FAIL: d=%b has unknown bits after reset at %0t", d, $time);
    end
  endtask

  // Apply one pattern per cycle on the falling edge, check the previous one
  task automatic run(logic [15:1] code);
    @(negedge clk);
    expect_known();
    expect_code(reference(previous), "latency one");
    t = code;
    #(PERIOD / 4);
    expect_code(reference(previous), "held before edge");
    previous = code;
  endtask

  initial begin
    // Stimulus list
    for (int level = 0; level <= 15; level++)
      patterns.push_back(thermometer(level));
    for (int level = 15; level >= 0; level--)
      patterns.push_back(thermometer(level));
    for (int from = 0; from <= 15; from++)
      for (int to = 0; to <= 15; to++) begin
        patterns.push_back(thermometer(from));
        patterns.push_back(thermometer(to));
      end
    for (int level = 0; level <= 15; level++)
      for (int k = 1; k <= 15; k++)
        if (k != level && k != level + 1) begin
          logic [15:1] code;
          code = thermometer(level);
          code[k] = ~code[k];
          patterns.push_back(code);
          bubbles++;
        end

    // Reset held with a full-scale input
    rst_n = 1'b0;
    t = '1;
    previous = '1;
    #(PERIOD / 10);
    checks++;
    if (d !== 4'd0) begin
      failures++;
      $display("FAIL: d=%b during reset", d);
    end
    @(negedge clk);
    @(negedge clk);
    checks++;
    if (d !== 4'd0) begin
      failures++;
      $display("FAIL: d=%b during reset after clock edges", d);
    end
    rst_n = 1'b1;
    t = '0;
    previous = '0;

    foreach (patterns[index])
      run(patterns[index]);

    // Asynchronous reset between clock edges
    run(thermometer(15));
    run(thermometer(15));
    @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    #(PERIOD / 10);
    checks++;
    if (d !== 4'd0) begin
      failures++;
      $display("FAIL: d=%b did not clear on asynchronous reset", d);
    end
    @(negedge clk);
    rst_n = 1'b1;
    previous = t;
    @(negedge clk);
    expect_known();
    expect_code(4'd15, "after second reset");
    run(thermometer(0));
    run(thermometer(7));
    run(thermometer(0));

    $display("RESULT checks=%0d failures=%0d reset_unknowns=%0d bubbles=%0d",
             checks, failures, reset_unknowns, bubbles);
    if (failures == 0 && reset_unknowns == 0)
      $display("PASS: habcom_encoder");
    else
      $display("FAIL: habcom_encoder");
    $finish;
  end

  initial begin
    #(PERIOD * 5000);
    $display("FAIL: habcom_encoder bench did not finish");
    $finish;
  end

endmodule
