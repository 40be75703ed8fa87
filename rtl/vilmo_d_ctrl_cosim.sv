// ---------------------------------------------------------------------------
// vilmo_d_ctrl_cosim.sv   controller with vector ports for d_cosim
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module vilmo_d_ctrl_cosim (
  input  logic [4:0]  din,
  output logic [78:0] dout
);

  vilmo_d_ctrl ctrl (
    .clk       (din[4]),
    .rst_n     (din[3]),
    .below     (din[2]),
    .far_below (din[1]),
    .far_above (din[0]),
    .coarse    (dout[78:15]),
    .fine      (dout[14:0])
  );

endmodule
