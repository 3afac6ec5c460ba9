// Single-vector ports around trim_controller for ngspice d_cosim.

`timescale 1ns / 1ps

module trim_controller_cosim #(
    parameter int TARGET = 64
) (
    input  logic [3:0] in_vec,  // {req, start, rst_n, clk}
    output logic [5:0] out_vec  // {done, reference_enable, trim[3:0]}
);

  trim_controller #(
      .TARGET(TARGET)
  ) controller (
      .clk(in_vec[0]),
      .rst_n(in_vec[1]),
      .start(in_vec[2]),
      .req(in_vec[3]),
      .trim(out_vec[3:0]),
      .reference_enable(out_vec[4]),
      .done(out_vec[5])
  );

endmodule
