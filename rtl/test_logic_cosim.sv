// test_logic behind one input and one output vector, for ngspice d_cosim

`timescale 1ps / 1ps

module test_logic_cosim (
    input  wire [3:0] digital_in,
    output wire [1:0] digital_out
);

  // The first node of an XSPICE port list lands on the MSB, so a deck lists clk, rst_n,
  // xc_flag, dio_flag and then sdo, frame.
  test_logic core (
      .clk     (digital_in[3]),
      .rst_n   (digital_in[2]),
      .xc_flag (digital_in[1]),
      .dio_flag(digital_in[0]),
      .sdo     (digital_out[1]),
      .frame   (digital_out[0])
  );

endmodule
