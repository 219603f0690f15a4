`timescale 1ns/1ps

// d_cosim maps each vector most significant bit first, so the instance lists
// its nodes as [dec rst_n clk] and [done short cmp_clk code5 .. code0]
module raklim_cal_cosim (
  input  wire [2:0] inputs,
  output wire [8:0] outputs
);

  raklim_cal cal (
    .clk     (inputs[0]),
    .rst_n   (inputs[1]),
    .dec     (inputs[2]),
    .code    (outputs[5:0]),
    .cmp_clk (outputs[6]),
    .short   (outputs[7]),
    .done    (outputs[8])
  );

endmodule
