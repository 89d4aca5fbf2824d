// Co-simulation shell of tobel_therm_ctrl: one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module tobel_therm_cosim (
    input  logic [3:0] in,
    output logic [9:0] out
);

  tobel_therm_ctrl ctrl (
      .clk    (in[0]),
      .rst_n  (in[1]),
      .bs     (in[2]),
      .latch  (in[3]),
      .ptr    (out[6:0]),
      .int_rst(out[7]),
      .bs_out (out[8]),
      .frame  (out[9])
  );

endmodule
