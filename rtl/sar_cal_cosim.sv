`timescale 1ns/1ps

// ngspice d_cosim maps a vector port most significant bit first, so the
// instance lists [cmp RST_N CLK] and [ph_en DONE half seg code6 .. code0]
module sar_cal_cosim (
  input  logic [2:0]  din,
  output logic [10:0] dout
);

  sar_cal core (
    .CLK   (din[0]),
    .RST_N (din[1]),
    .cmp   (din[2]),
    .code  (dout[6:0]),
    .seg   (dout[7]),
    .half  (dout[8]),
    .DONE  (dout[9]),
    .ph_en (dout[10])
  );

endmodule
