// calcore in ngspice d_cosim

`timescale 1ns/1ps

// d_cosim maps vector bits most significant first, so the bridge lines list the pins
// in the order of these concatenations: CLK RST_N BIAS_OK CMPI CMPQ in, and
// LOCKED CODEI[6:0] CODEQ[6:0] out.
module calcore_cosim (
  input  logic [4:0]  pins_in,
  output logic [14:0] pins_out
);

  // Sign polarity at design: a higher I code raises the I output, a higher Q code lowers the Q output
  calcore #(.INVERT_I(1'b1), .INVERT_Q(1'b0)) core (
    .CLK     (pins_in[4]),
    .RST_N   (pins_in[3]),
    .BIAS_OK (pins_in[2]),
    .CMPI    (pins_in[1]),
    .CMPQ    (pins_in[0]),
    .CODEI   (pins_out[13:7]),
    .CODEQ   (pins_out[6:0]),
    .LOCKED  (pins_out[14])
  );

endmodule
