// Calibration control for d_cosim

module cal_ctrl_cosim (
  input  wire [3:0]  in_bits,
  output wire [12:0] out_bits
);

  // in_bits: ref, rst_n, cal_req, comp
  // out_bits: cal, pump_en, sense_rst, pfd_clr, comp_clk, div_rst,
  //           trim[4:0], trim_half, cal_done
  wire [4:0] trim;

  cal_ctrl core (
    .ref_clk  (in_bits[3]),
    .rst_n    (in_bits[2]),
    .cal_req  (in_bits[1]),
    .comp     (in_bits[0]),
    .cal      (out_bits[12]),
    .pump_en  (out_bits[11]),
    .sense_rst(out_bits[10]),
    .pfd_clr  (out_bits[9]),
    .comp_clk (out_bits[8]),
    .div_rst  (out_bits[7]),
    .trim     (trim),
    .trim_half(out_bits[1]),
    .cal_done (out_bits[0])
  );

  assign out_bits[6:2] = trim;

endmodule
