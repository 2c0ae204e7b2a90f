// Ardenz control, vector ports for d_cosim

module ardenz_cosim (
  input  wire [3:0]  in,
  output wire [14:0] out
);

  wire       en, clka, rst1, rst2, guard, fine, pre, dbit, dtag, busy;
  wire [4:0] code;

  ardenz_control control (
    .clk   (in[3]),
    .rst_n (in[2]),
    .start (in[1]),
    .dout  (in[0]),
    .en    (en),
    .clka  (clka),
    .rst1  (rst1),
    .rst2  (rst2),
    .code  (code),
    .guard (guard),
    .fine  (fine),
    .pre   (pre),
    .dbit  (dbit),
    .dtag  (dtag),
    .busy  (busy),
    .k_lo  (),
    .fine_sum ()
  );

  assign out = {en, clka, rst1, rst2, code, guard, fine, pre, dbit, dtag, busy};

endmodule
