`timescale 1ns/1ps

module sar_cal (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       cmp,
  output logic [6:0] code,
  output logic       seg,
  output logic       half,
  output logic       DONE,
  output logic       ph_en
);

  localparam logic [6:0] RESET_CODE = 7'd64;
  localparam logic [6:0] SEG_CODE = 7'd106;
  localparam int SETTLE_CYCLES = 8;
  localparam int STEP_CYCLES = 6;

  typedef enum logic [2:0] {START, SEG_TRIAL, SEARCH, ZERO_TRIAL, FINISHED} state_t;

  state_t state;
  logic [3:0] count;
  logic [2:0] bit_index;
  logic [6:0] trial;

  assign trial = 7'd1 << bit_index;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state <= START;
      count <= '0;
      bit_index <= 3'd6;
      code <= RESET_CODE;
      seg <= 1'b0;
      half <= 1'b1;
      DONE <= 1'b0;
      ph_en <= 1'b0;
    end else begin
      case (state)
        // the seg trial code goes out with ph_en, so S settles towards it
        START: begin
          ph_en <= 1'b1;
          code <= SEG_CODE;
          count <= 4'(SETTLE_CYCLES + STEP_CYCLES - 1);
          state <= SEG_TRIAL;
        end

        SEG_TRIAL: begin
          if (count != 0) begin
            count <= count - 1'b1;
          end else begin
            if (cmp)
              seg <= 1'b0;
            else
              seg <= 1'b1;
            code <= 7'b1000000;
            bit_index <= 3'd6;
            count <= 4'(STEP_CYCLES - 1);
            state <= SEARCH;
          end
        end

        SEARCH: begin
          if (count != 0) begin
            count <= count - 1'b1;
          end else begin
            count <= 4'(STEP_CYCLES - 1);
            if (bit_index != 0) begin
              if (cmp)
                code <= (code & ~trial) | (trial >> 1);
              else
                code <= code | (trial >> 1);
              bit_index <= bit_index - 1'b1;
            end else if (cmp && code == 7'd1) begin
              // every trial was too high, and only a trial of code 0 at 0.5 tells 0 from 1
              code <= 7'd0;
              state <= ZERO_TRIAL;
            end else begin
              // trials are judged half a step up, so the nearest code is one above the last kept trial
              if (!cmp && code != 7'd127)
                code <= code + 1'b1;
              half <= 1'b0;
              DONE <= 1'b1;
              ph_en <= 1'b0;
              state <= FINISHED;
            end
          end
        end

        ZERO_TRIAL: begin
          if (count != 0) begin
            count <= count - 1'b1;
          end else begin
            if (!cmp)
              code <= 7'd1;
            half <= 1'b0;
            DONE <= 1'b1;
            ph_en <= 1'b0;
            state <= FINISHED;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
