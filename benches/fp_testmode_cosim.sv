// Vector ports for ngspice d_cosim: in = {dout, test, en, clk}, out = {tdone, tpass, tcount}.
`timescale 1ps / 1ps
module fp_testmode_cosim (
  input  logic [3:0] in,
  output logic [9:0] out
);

  fp_testmode logic_under_test (
    .clk   (in[0]),
    .en    (in[1]),
    .test  (in[2]),
    .dout  (in[3]),
    .tcount(out[7:0]),
    .tpass (out[8]),
    .tdone (out[9])
  );

endmodule
