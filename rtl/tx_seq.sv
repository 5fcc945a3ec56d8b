`timescale 1ns/1ps

// Bring-up sequencer of the lane. Once enabled it holds the front end quiet for
// a while, runs the calibration, loads the segment map, enables the driver and
// then lets the pattern generator run. Every wait has a time-out that ends in
// FAIL, which holds the driver off until enable is dropped or a recalibration is
// asked for. Dropping enable returns to IDLE from any state. The calibration runs
// only in CAL and stops wherever the sequencer leaves it.
module tx_seq #(
  parameter int RESET_CLOCKS  = 16,
  parameter int CAL_TIMEOUT   = 12000,
  parameter int LOAD_TIMEOUT  = 16,
  parameter int ENABLE_CLOCKS = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       recal,
  input  logic       cal_done,
  input  logic       cal_fail,
  input  logic       settled,
  input  logic       sum_ok,

  output logic       cal_start,
  output logic       cal_run,
  output logic       map_en,
  output logic       drv_en,
  output logic       data_en,
  output logic [2:0] state,
  output logic       seq_fail
);

  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] RESET  = 3'd1;
  localparam logic [2:0] CAL    = 3'd2;
  localparam logic [2:0] LOAD   = 3'd3;
  localparam logic [2:0] ENABLE = 3'd4;
  localparam logic [2:0] DATA   = 3'd5;
  localparam logic [2:0] FAIL   = 3'd6;

  logic [13:0] timer;

  assign cal_run  = state == CAL;
  assign map_en   = state == LOAD || state == ENABLE || state == DATA;
  assign drv_en   = state == ENABLE || state == DATA;
  assign data_en  = state == DATA;
  assign seq_fail = state == FAIL;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      timer     <= '0;
      cal_start <= 1'b0;
    end else begin
      cal_start <= 1'b0;
      timer     <= timer + 14'd1;

      if (!enable) begin
        state <= IDLE;
      end else if (recal) begin
        state <= RESET;
        timer <= '0;
      end else begin
        case (state)
          IDLE: begin
            state <= RESET;
            timer <= '0;
          end

          RESET: begin
            if (timer == 14'(RESET_CLOCKS)) begin
              cal_start <= 1'b1;
              state     <= CAL;
              timer     <= '0;
            end
          end

          // cal_done of an earlier run is still high in the first clock after
          // cal_start, so it is only looked at from the second clock on.
          CAL: begin
            if (timer > 14'd1 && cal_done) begin
              state <= cal_fail ? FAIL : LOAD;
              timer <= '0;
            end else if (timer == 14'(CAL_TIMEOUT)) begin
              state <= FAIL;
            end
          end

          LOAD: begin
            if (timer > 14'd1 && settled) begin
              state <= sum_ok ? ENABLE : FAIL;
              timer <= '0;
            end else if (timer == 14'(LOAD_TIMEOUT)) begin
              state <= FAIL;
            end
          end

          ENABLE: begin
            if (timer == 14'(ENABLE_CLOCKS)) begin
              state <= DATA;
              timer <= '0;
            end
          end

          DATA: timer <= '0;

          default: timer <= '0;
        endcase
      end
    end
  end

endmodule
