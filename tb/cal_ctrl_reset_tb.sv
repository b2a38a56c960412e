// Calibration control reset test

`timescale 1ns / 1ps

module cal_ctrl_reset_tb;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       cal_req;
  logic       comp;
  logic       cal, pump_en, sense_rst, pfd_clr, comp_clk, div_rst, trim_half, cal_done;
  logic [4:0] trim;

  cal_ctrl dut (.*);

  always #15.625 ref_clk = ~ref_clk;

  // count output bits that are not 0 or 1
  function automatic int unknown_bits();
    logic [12:0] outputs;
    outputs = {cal, pump_en, sense_rst, pfd_clr, comp_clk, div_rst, trim, trim_half, cal_done};
    unknown_bits = 0;
    for (int i = 0; i < 13; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_bits++;
  endfunction

  int unknown = 0;

  initial begin
    $display("calibration control reset test");

    // assert reset with every input unknown, and no clock edge yet
    rst_n = 1'bx;
    cal_req = 1'bx;
    comp = 1'bx;
    #2 rst_n = 1'b0;
    #1 unknown += unknown_bits();
    $display("after reset: %0d unknown output bits", unknown_bits());

    // hold reset over clock edges with unknown inputs
    #200 unknown += unknown_bits();
    $display("during reset: %0d unknown output bits", unknown_bits());

    // release with defined inputs and run a calibration with comp unknown at first
    cal_req = 1'b1;
    comp = 1'b0;
    #10 rst_n = 1'b1;
    repeat (40) begin
      @(posedge ref_clk);
      unknown += unknown_bits();
    end
    $display("after release: %0d unknown output bits", unknown_bits());

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
