// ---------------------------------------------------------------------------
// vilmo_d_ctrl_cosim.sv   controller with vector ports for d_cosim
// ---------------------------------------------------------------------------
// d_cosim joins the module's ports, in the order written here and each from
// its most significant bit, into the one input and the one output vector of
// the instance. ngspice 45 with Icarus holds or drops an output port wider
// than 32 bits, so the 64 coarse drives leave in two ports of 32.
//
//   din      clk, rst_n, below, far_below, far_above
//   dout     coarse[63:32], coarse[31:0], fine[14:0]
`timescale 1ns/1ps

module vilmo_d_ctrl_cosim (
  input  logic [4:0]  din,
  output logic [31:0] coarse_high,
  output logic [31:0] coarse_low,
  output logic [14:0] fine
);

  vilmo_d_ctrl ctrl (
    .clk       (din[4]),
    .rst_n     (din[3]),
    .below     (din[2]),
    .far_below (din[1]),
    .far_above (din[0]),
    .coarse    ({coarse_high, coarse_low}),
    .fine      (fine)
  );

endmodule
