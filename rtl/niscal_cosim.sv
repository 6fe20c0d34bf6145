// ==============================================================================
// niscal_cosim.sv  Search logic in two vectors for d_cosim
// ==============================================================================

`timescale 1ns / 1ps

// ngspice hands a vector its nodes most significant bit first, so an instance
// lists [better rst_n clk] and
// [az atten swap range_end done cmp_clk sample track det_en c4 c3 c2 c1 c0].
module niscal_cosim (
    input  logic [2:0]  din,
    output logic [13:0] dout
);

  niscal_search search (
      .clk      (din[0]),
      .rst_n    (din[1]),
      .better   (din[2]),
      .code     (dout[4:0]),
      .det_en   (dout[5]),
      .track    (dout[6]),
      .sample   (dout[7]),
      .cmp_clk  (dout[8]),
      .done     (dout[9]),
      .range_end(dout[10]),
      .swap     (dout[11]),
      .atten    (dout[12]),
      .az       (dout[13])
  );

endmodule
