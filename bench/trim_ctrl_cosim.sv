// trim_ctrl with one input and one output vector for ngspice d_cosim

`timescale 1ns / 1ps

module trim_ctrl_cosim (
    input  logic [9:0] pins_in,
    output logic [9:0] pins_out
);

  // pins_in: cmp, fuse[5:0], trim_en, rst_n, clk (MSB first)
  // pins_out: done, rnd, az, cmp_en, code[5:0] (MSB first)
  trim_ctrl control (
      .clk    (pins_in[0]),
      .rst_n  (pins_in[1]),
      .trim_en(pins_in[2]),
      .fuse   (pins_in[8:3]),
      .cmp    (pins_in[9]),
      .code   (pins_out[5:0]),
      .cmp_en (pins_out[6]),
      .az     (pins_out[7]),
      .rnd    (pins_out[8]),
      .done   (pins_out[9])
  );

endmodule
