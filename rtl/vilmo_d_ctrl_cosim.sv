// ---------------------------------------------------------------------------
// vilmo_d_ctrl_cosim.sv   controller with vector ports for d_cosim
// ---------------------------------------------------------------------------
// ngspice 45's d_cosim with Icarus holds or drops an output vector wider than
// 32 bits, so the function benches run three copies of this wrapper, each
// built with its own LSB and WIDTH, and each copy passes one slice of the
// 79 unit drives. The copies see the same inputs and hold the same state.
//
//   LSB  0, WIDTH 15   fine[14:0]
//   LSB 15, WIDTH 32   coarse[31:0]
//   LSB 47, WIDTH 32   coarse[63:32]
`timescale 1ns/1ps

module vilmo_d_ctrl_cosim #(
  parameter int LSB   = 0,
  parameter int WIDTH = 15
) (
  input  logic [4:0]       din,
  output logic [WIDTH-1:0] dout
);

  logic [63:0] coarse;
  logic [14:0] fine;
  logic [78:0] drives;

  vilmo_d_ctrl ctrl (
    .clk       (din[4]),
    .rst_n     (din[3]),
    .below     (din[2]),
    .far_below (din[1]),
    .far_above (din[0]),
    .coarse    (coarse),
    .fine      (fine)
  );

  assign drives = {coarse, fine};
  assign dout   = drives[LSB +: WIDTH];

endmodule
