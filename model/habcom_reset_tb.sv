// Reset of the encoder's output register inside the converter model, with unknown and random lines

`timescale 1ps / 1ps

module habcom_reset_tb;

  localparam real PERIOD = 5000.0;   // ps
  localparam int  SEED = 11;

  real  vsrc;
  logic clk = 1'b0;
  logic rst_n;
  logic [3:0] d;

  logic [15:1] lines = 'x;
  int   seed = SEED;
  int   checks = 0;
  int   unknowns = 0;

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

  // Every bit of D that differs from the expected code counts, X and Z included.
  task automatic check(logic [3:0] expected, string what);
    int wrong = 0;
    checks++;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if (d[bit_index] !== expected[bit_index])
        wrong++;
    unknowns += wrong;
    if (wrong)
      $display("FAIL %0t ps: %s, d=%b expected %b", $time, what, d, expected);
    else
      $display("CHECK %0t ps: %s, d=%b", $time, what, d);
  endtask

  `include "habcom_encoder_reference.svh"

  function automatic logic [15:1] random_lines();
    return 15'($random(seed));
  endfunction

  initial begin : stimulus
    real vin_start;
    int level;

    if (!$value$plusargs("vin_start=%f", vin_start)) begin
      $display("FATAL: vin_start must be given");
      $fatal(1);
    end
    vsrc = vin_start;
    force dut.t = lines;

    // Power-up: RST_N and the lines unknown, then RST_N low before the first clock edge
    #100 rst_n = 1'b0;
    #100 check(4'd0, "RST_N low, lines unknown, no clock edge yet");

    // Encoder edges with RST_N low: three with unknown lines, three with random lines
    repeat (3) begin
      @(posedge dut.clk_slice);
      #250 check(4'd0, "RST_N low, lines unknown, after an encoder edge");
    end
    repeat (3) begin
      #(PERIOD / 2 - 250.0) lines = random_lines();
      @(posedge dut.clk_slice);
      #250 check(4'd0, $sformatf("RST_N low, lines %b, after an encoder edge", lines));
    end

    // Release midway between encoder edges, on a known code
    level = 1 + $unsigned($random(seed)) % 15;
    #(PERIOD / 2 - 250.0);
    lines = thermometer(level);
    rst_n = 1'b1;
    #100 check(4'd0, "RST_N released, before the next encoder edge");
    @(posedge dut.clk_slice);
    #250 check(4'(level), "first encoder edge after release");

    // Asynchronous reset between edges while D holds a nonzero code
    #1000 rst_n = 1'b0;
    #100 check(4'd0, "RST_N asserted between encoder edges");
    lines = 'x;
    @(posedge dut.clk_slice);
    #250 check(4'd0, "RST_N low again, lines unknown, after an encoder edge");
    #(PERIOD / 2 - 250.0);
    lines = thermometer(15);
    rst_n = 1'b1;
    #100 check(4'd0, "RST_N released again, before the next encoder edge");
    @(posedge dut.clk_slice);
    #250 check(4'd15, "first encoder edge after the second release");

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  initial begin
    #(PERIOD * 40);
    $display("FATAL: the reset bench did not finish");
    $fatal(1);
  end

endmodule
