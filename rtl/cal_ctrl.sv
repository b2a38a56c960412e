// Pump mismatch calibration control

module cal_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       cal_req,
  input  logic       comp,
  output logic       cal,
  output logic       pump_en,
  output logic       sense_rst,
  output logic       pfd_clr,
  output logic       comp_clk,
  output logic       div_rst,
  output logic [4:0] trim,
  output logic       trim_half,
  output logic       cal_done
);

  localparam logic [4:0] TRIM_MID = 5'b10000;
  localparam int unsigned LAST_CYCLE = 14;

  typedef enum logic [1:0] {
    HOLD,
    RUN,
    CALIBRATE
  } state_t;

  // Every register runs on the falling reference edge, half a period away
  // from the rising edges that the PFD compares.

  // synchronise reset release and request
  logic [1:0] rst_sync;
  logic [1:0] req_sync;
  logic       req_seen;
  logic       enabled;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_sync <= 2'b00;
      req_sync <= 2'b00;
    end else begin
      rst_sync <= {rst_sync[0], 1'b1};
      req_sync <= {req_sync[0], cal_req};
    end
  end

  assign enabled = rst_sync[1];

  // sequence calibration cycles
  state_t      state;
  logic [3:0]  cycle;
  logic [1:0]  phase;
  logic [4:0]  trial;
  logic        start;

  assign start = enabled && req_sync[1] && !req_seen && state != CALIBRATE;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= HOLD;
      req_seen  <= 1'b0;
      cycle     <= '0;
      phase     <= '0;
      trial     <= TRIM_MID;
      trim      <= TRIM_MID;
      trim_half <= 1'b0;
      cal       <= 1'b0;
      cal_done  <= 1'b0;
      pump_en   <= 1'b0;
      comp_clk  <= 1'b0;
      sense_rst <= 1'b1;
      pfd_clr   <= 1'b1;
      div_rst   <= 1'b1;
    end else if (enabled) begin
      req_seen <= req_sync[1];

      if (start) begin
        // phase A of the first decision
        state     <= CALIBRATE;
        cycle     <= '0;
        phase     <= 2'd0;
        trial     <= TRIM_MID;
        trim      <= TRIM_MID;
        trim_half <= 1'b0;
        cal       <= 1'b1;
        cal_done  <= 1'b0;
        pump_en   <= 1'b0;
        comp_clk  <= 1'b0;
        sense_rst <= 1'b1;
        pfd_clr   <= 1'b1;
        div_rst   <= 1'b1;
      end else if (state == CALIBRATE) begin
        cycle <= cycle + 4'd1;
        phase <= (phase == 2'd2) ? 2'd0 : phase + 2'd1;

        case (phase)
          2'd0: begin
            // phase B: one reference edge reaches both PFD inputs
            sense_rst <= 1'b0;
            pfd_clr   <= 1'b0;
            pump_en   <= 1'b1;
          end
          2'd1: begin
            // phase C: strobe the comparator
            pump_en  <= 1'b0;
            comp_clk <= 1'b1;
            // The divider reset drops here in the last cycle, so that the
            // refi-clocked retiming flip-flop releases it half a period later.
            if (cycle == 4'(LAST_CYCLE - 1)) div_rst <= 1'b0;
          end
          default: begin
            // decide: keep the trial bit when the up current won
            logic [4:0] kept;
            kept      = comp ? trim : (trim & ~trial);
            comp_clk  <= 1'b0;
            trial     <= trial >> 1;
            if (cycle == 4'(LAST_CYCLE)) begin
              trim      <= kept;
              trim_half <= 1'b1;
              cal       <= 1'b0;
              cal_done  <= 1'b1;
              sense_rst <= 1'b1;
              pfd_clr   <= 1'b0;
              state     <= RUN;
            end else begin
              trim      <= kept | (trial >> 1);
              sense_rst <= 1'b1;
              pfd_clr   <= 1'b1;
            end
          end
        endcase
      end else if (state == HOLD) begin
        // acquire without calibration
        state   <= RUN;
        pfd_clr <= 1'b0;
        div_rst <= 1'b0;
      end
    end
  end

endmodule
