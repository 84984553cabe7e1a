// Record bench for the converter model: a coherent sine or the converter's slow ramp

`timescale 1ps / 1ps

module habcom_model_tb;

  localparam real PERIOD = 5000.0;   // ps

  real  vsrc;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [3:0] d;

  string record, output_file;
  int    samples, warmup, cycles, file;
  real   pin_delay, middle, amplitude, frequency, phase, ramp_start, ramp_step, ramp_edge;

  habcom_adc_model dut (
    .vsrc  (vsrc),
    .clk   (clk),
    .rst_n (rst_n),
    .d     (d)
  );

  // reset released after the first cycle, as in the converter benches
  initial #7000 rst_n = 1'b1;

  // CLK pin, first rising edge at 1 ns plus the delay of the transistor benches' clock drive
  initial begin
    if (!$value$plusargs("pin_delay_ps=%f", pin_delay)) begin
      $display("FATAL: pin_delay_ps must be given");
      $fatal(1);
    end
    #(1000.0 + pin_delay);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // Source, updated every picosecond step of the model's integrator
  always #10 begin
    if (record == "sine")
      vsrc = middle + amplitude * $sin(2.0 * 3.141592653589793 * frequency * $realtime * 1e-12 + phase);
    else
      vsrc = ramp_start + ramp_step * ($realtime - ramp_edge) / PERIOD;
  end

  initial begin
    if (!$value$plusargs("record=%s", record) || !$value$plusargs("output=%s", output_file)
        || !$value$plusargs("samples=%d", samples) || !$value$plusargs("warmup=%d", warmup)) begin
      $display("FATAL: record, output, samples and warmup must be given");
      $fatal(1);
    end
    if (record == "sine") begin
      if (!$value$plusargs("middle=%f", middle) || !$value$plusargs("amplitude=%f", amplitude)
          || !$value$plusargs("frequency=%f", frequency) || !$value$plusargs("phase=%f", phase)) begin
        $display("FATAL: the sine needs middle, amplitude, frequency and phase");
        $fatal(1);
      end
    end else if (record == "ramp") begin
      if (!$value$plusargs("ramp_start=%f", ramp_start) || !$value$plusargs("ramp_step=%f", ramp_step)
          || !$value$plusargs("ramp_edge=%f", ramp_edge)) begin
        $display("FATAL: the ramp needs ramp_start, ramp_step and ramp_edge");
        $fatal(1);
      end
    end else begin
      $display("FATAL: unknown record %s", record);
      $fatal(1);
    end
    vsrc = record == "sine" ? middle + amplitude * $sin(phase) : ramp_start - ramp_step * ramp_edge / PERIOD;

    file = $fopen(output_file, "w");
    if (file == 0) begin
      $display("FATAL: cannot write %s", output_file);
      $fatal(1);
    end

    // Sample n is taken at the edge n periods after the first and read just before edge n + 2.
    cycles = 0;
    @(posedge clk);
    repeat (warmup + samples) begin
      @(posedge clk);
      #(PERIOD - 100.0);
      if (cycles >= warmup)
        $fwrite(file, "%0d %0d\n", cycles, d);
      cycles++;
    end
    $fclose(file);
    $display("RECORD %s samples=%0d", record, samples);
    $finish;
  end

endmodule
