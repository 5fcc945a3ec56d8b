`timescale 1ns/1ps

// Impedance calibration of the replica segments by successive approximation,
// MSB first, one comparator decision a bit. Step 1 balances the replica pull-up
// against the reference resistor at the first tap, and step 2 balances the
// replica pull-down against that pull-up at the second tap. The search moves on
// a tick of one clock in eight, and each decision waits, with a time-out, for
// the synchronised cmp_valid to fall after the strobe is released and to rise
// after it is set. A start pulse restarts the search from any state. A search
// that loses run goes back to its reset state, with the replica off, the
// reference switch open and the strobe low.
module tx_cal #(
  parameter int TIMEOUT = 32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       run,

  output logic       cmp_clk,
  input  logic       cmp_valid,
  input  logic       cmp_q,

  output logic [8:0] pu_code,
  output logic [8:0] pd_code,
  output logic       rep_pu_en,
  output logic       rep_pd_en,
  output logic       zq_en,
  output logic       tap_sel,

  output logic       cal_busy,
  output logic       cal_done,
  output logic       cal_fail
);

  typedef enum logic [1:0] {IDLE, SETTLE, STROBE} phase_t;

  localparam logic [8:0] MIDSCALE = 9'h100;
  localparam logic [8:0] FULLSCALE = 9'h1ff;

  phase_t     phase;
  logic [2:0] divider;
  logic       tick;
  logic [1:0] valid_sync;
  logic [1:0] q_sync;
  logic       step;
  logic [3:0] bit_index;
  logic       end_check;
  logic [7:0] timer;

  logic [8:0] code;
  logic       keep;
  logic [8:0] decided;

  assign tick = divider == 3'd7;

  // A high cmp_q means a pull-up that is too strong in step 1 and a pull-down
  // that is too weak in step 2, and keep tells whether the trial bit stays.
  assign code    = step ? pd_code : pu_code;
  assign keep    = step ? q_sync[1] : !q_sync[1];
  assign decided = keep ? code : code & ~(9'd1 << bit_index);

  assign rep_pu_en = cal_busy;
  assign zq_en     = cal_busy && !step;
  assign rep_pd_en = cal_busy && step;
  assign tap_sel   = step;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      divider    <= '0;
      valid_sync <= '0;
      q_sync     <= '0;
      phase      <= IDLE;
      step       <= 1'b0;
      bit_index  <= '0;
      end_check  <= 1'b0;
      timer      <= '0;
      cmp_clk    <= 1'b0;
      pu_code    <= '0;
      pd_code    <= '0;
      cal_busy   <= 1'b0;
      cal_done   <= 1'b0;
      cal_fail   <= 1'b0;
    end else if (start) begin
      divider    <= '0;
      valid_sync <= '0;
      q_sync     <= '0;
      phase      <= SETTLE;
      step       <= 1'b0;
      bit_index  <= 4'd8;
      end_check  <= 1'b0;
      timer      <= '0;
      cmp_clk    <= 1'b0;
      pu_code    <= MIDSCALE;
      pd_code    <= '0;
      cal_busy   <= 1'b1;
      cal_done   <= 1'b0;
      cal_fail   <= 1'b0;
    end else if (cal_busy && !run) begin
      divider    <= '0;
      valid_sync <= '0;
      q_sync     <= '0;
      phase      <= IDLE;
      step       <= 1'b0;
      bit_index  <= '0;
      end_check  <= 1'b0;
      timer      <= '0;
      cmp_clk    <= 1'b0;
      pu_code    <= '0;
      pd_code    <= '0;
      cal_busy   <= 1'b0;
      cal_done   <= 1'b0;
      cal_fail   <= 1'b0;
    end else begin
      divider <= divider + 3'd1;

      if (tick) begin
        valid_sync <= {valid_sync[0], cmp_valid};
        q_sync     <= {q_sync[0], cmp_q};

        case (phase)
          // Comparator reset and code settling
          SETTLE: begin
            if (!valid_sync[1]) begin
              cmp_clk <= 1'b1;
              timer   <= '0;
              phase   <= STROBE;
            end else if (timer == 8'(TIMEOUT)) begin
              phase    <= IDLE;
              cal_busy <= 1'b0;
              cal_done <= 1'b1;
              cal_fail <= 1'b1;
            end else begin
              timer <= timer + 8'd1;
            end
          end

          // Decision
          STROBE: begin
            if (valid_sync[1]) begin
              cmp_clk <= 1'b0;
              timer   <= '0;
              phase   <= SETTLE;

              if (!end_check && bit_index != 0) begin
                if (step)
                  pd_code <= decided | (9'd1 << (bit_index - 4'd1));
                else
                  pu_code <= decided | (9'd1 << (bit_index - 4'd1));
                bit_index <= bit_index - 4'd1;
              end else begin
                if (step)
                  pd_code <= decided;
                else
                  pu_code <= decided;

                // A search that ends at code 0 takes one more decision there. One that
                // ends at full scale was still asking for more at its last decision.
                if (!end_check && decided == '0) begin
                  end_check <= 1'b1;
                end else if ((end_check && !keep) || (!end_check && decided == FULLSCALE)) begin
                  phase    <= IDLE;
                  cal_busy <= 1'b0;
                  cal_done <= 1'b1;
                  cal_fail <= 1'b1;
                end else if (!step) begin
                  step      <= 1'b1;
                  bit_index <= 4'd8;
                  end_check <= 1'b0;
                  pd_code   <= MIDSCALE;
                end else begin
                  phase    <= IDLE;
                  cal_busy <= 1'b0;
                  cal_done <= 1'b1;
                end
              end
            end else if (timer == 8'(TIMEOUT)) begin
              cmp_clk  <= 1'b0;
              phase    <= IDLE;
              cal_busy <= 1'b0;
              cal_done <= 1'b1;
              cal_fail <= 1'b1;
            end else begin
              timer <= timer + 8'd1;
            end
          end

          default: cmp_clk <= 1'b0;
        endcase
      end
    end
  end

endmodule
