// d_cosim wrapper: one input vector, one output vector
module cal_sar_cosim (
    input  wire [3:0] logic_in,   // ref_ok rst_n clk cmp
    output wire [6:0] logic_out   // code5..code0 cal_done
);

  cal_sar sar (
      .clk     (logic_in[1]),
      .rst_n   (logic_in[2]),
      .cmp     (logic_in[0]),
      .ref_ok  (logic_in[3]),
      .code    (logic_out[6:1]),
      .cal_done(logic_out[0])
  );

endmodule
