// Thermometer-to-binary encoder for the Habcom flash ADC.
//
// Each of the 15 comparator outputs is replaced by the majority of itself and
// its two neighbours, which removes a single bubble before encoding. The
// corrected code is then encoded by a binary search over its taps, so every
// output bit is a multiplexer selected by the bits above it, and the result is
// registered on the rising clock edge with one cycle of latency.

`timescale 1ns / 1ps

module habcom_encoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:1] t,
  output logic [3:0]  d
);

  logic [16:0] padded;
  logic [16:0] fixed;
  logic [3:0]  code;

  // Bubble correction
  assign padded = {1'b0, t, 1'b1};

  always_comb begin
    fixed = '0;
    for (int k = 1; k <= 15; k++)
      fixed[k] = (padded[k-1] & padded[k]) | (padded[k] & padded[k+1])
               | (padded[k-1] & padded[k+1]);
  end

  // Binary search
  assign code[3] = fixed[8];
  assign code[2] = fixed[{code[3], 3'b100}];
  assign code[1] = fixed[{code[3], code[2], 2'b10}];
  assign code[0] = fixed[{code[3], code[2], code[1], 1'b1}];

  // Output register
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      d <= '0;
    else
      d <= code;

endmodule
