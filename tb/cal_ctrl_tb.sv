// Calibration control testbench

`timescale 1ns / 1ps

module cal_ctrl_tb;

  localparam real PERIOD = 31.25;
  localparam real LSB = 0.00774;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_req = 1'b0;
  logic       comp;
  logic       cal, pump_en, sense_rst, pfd_clr, comp_clk, div_rst, trim_half, cal_done;
  logic [4:0] trim;

  int failures = 0;
  real up_current = 1.0;

  cal_ctrl dut (.*);

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  // model the pump and comparator: up wins while the trimmed down current is short
  function automatic real down_current(logic [4:0] code, logic half);
    return 0.88 + LSB * (real'(code) + (half ? 0.5 : 0.0));
  endfunction

  always @(posedge comp_clk) comp <= up_current > down_current(trim, trim_half);

  function automatic logic [4:0] expected_code(real up);
    logic [4:0] best = 5'd0;
    for (int code = 0; code < 32; code++)
      if (up > down_current(5'(code), 1'b0)) best = 5'(code);
    return best;
  endfunction

  task automatic fail(string what);
    failures++;
    $display("FAIL at %0t: %s", $time, what);
  endtask

  // check that outputs move only after falling reference edges
  always @(cal, pump_en, sense_rst, pfd_clr, comp_clk, div_rst, trim, trim_half, cal_done)
    if ($time > 0 && rst_n && ref_clk) fail("an output changed while the reference was high");

  // count cycles and edges inside calibration
  int rising_in_cal = 0;
  int rising_after_div_release = 0;
  int pump_pulses = 0;
  int strobes = 0;

  always @(posedge ref_clk) begin
    if (cal) rising_in_cal++;
    if (cal && !div_rst) rising_after_div_release++;
  end
  always @(posedge pump_en) pump_pulses++;
  always @(posedge comp_clk) strobes++;

  task automatic check_reset_state(string when);
    if (cal !== 1'b0 || pfd_clr !== 1'b1 || div_rst !== 1'b1 || sense_rst !== 1'b1 ||
        trim !== 5'b10000 || trim_half !== 1'b0 || cal_done !== 1'b0 || pump_en !== 1'b0 ||
        comp_clk !== 1'b0)
      fail($sformatf("reset state wrong %s", when));
  endtask

  task automatic calibrate_and_check(real up, bit from_request_edge);
    logic [4:0] want;
    want = expected_code(up);
    up_current = up;
    rising_in_cal = 0;
    rising_after_div_release = 0;
    pump_pulses = 0;
    strobes = 0;

    if (from_request_edge) begin
      @(negedge ref_clk);
      #3 cal_req = 1'b0;
      repeat (2) @(negedge ref_clk);
      #5 cal_req = 1'b1;
    end

    wait (cal === 1'b1);
    if (trim !== 5'b10000) fail("search does not start at mid-code");
    if (!pfd_clr || !sense_rst) fail("phase A does not clear the PFD and sense capacitors");
    wait (cal === 1'b0);
    @(posedge ref_clk);

    $display("up %.4f: trim %b half %b, expected %b", up, trim, trim_half, want);
    if (rising_in_cal != 15) fail($sformatf("calibration lasted %0d cycles", rising_in_cal));
    if (rising_after_div_release != 1)
      fail($sformatf("divider released %0d rising edges before the end", rising_after_div_release));
    if (pump_pulses != 5 || strobes != 5) fail($sformatf("%0d pump pulses, %0d strobes", pump_pulses, strobes));
    if (trim !== want) fail($sformatf("trim %b, expected %b", trim, want));
    if (!trim_half || !cal_done) fail("trim_half or cal_done not set after calibration");
    if (!sense_rst || pfd_clr || div_rst) fail("normal-operation outputs wrong after calibration");
  endtask

  initial begin
    $display("calibration control testbench");

    // reset with a request pending; the first falling edge applies it in RTL
    #100 check_reset_state("during reset");
    rst_n = 1'b1;
    cal_req = 1'b1;
    calibrate_and_check(1.0, 1'b0);

    // later requests over the whole trim range
    calibrate_and_check(0.90, 1'b1);
    calibrate_and_check(1.03, 1'b1);
    calibrate_and_check(0.80, 1'b1);
    calibrate_and_check(1.20, 1'b1);

    // reset during calibration
    cal_req = 1'b0;
    repeat (3) @(negedge ref_clk);
    #5 cal_req = 1'b1;
    wait (cal === 1'b1);
    repeat (4) @(posedge ref_clk);
    #2 rst_n = 1'b0;
    #1 check_reset_state("after reset in calibration");

    // acquisition without calibration
    cal_req = 1'b0;
    #40 rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    if (cal || pfd_clr || div_rst || !sense_rst || cal_done) fail("acquisition without calibration");

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #20000;
    fail("time-out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
