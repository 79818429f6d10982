module duty_trim (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        start,
  input  logic        abort,
  input  logic        compare_done,
  input  logic        decision,
  output logic        compare_start,
  output logic [3:0]  select,
  output logic        chop_request,
  output logic [39:0] codes,
  output logic        done
);

  localparam logic [4:0] MIDDLE = 5'd16;

  typedef enum logic [1:0] {IDLE, TRIAL, DECIDE, FINISH} state_t;
  state_t     state;
  logic [2:0] phase;
  logic [4:0] bit_mask;
  logic [4:0] kept;
  logic [4:0] first_result;
  logic [4:0] trial, result;
  logic [5:0] middle;

  assign select = {1'b0, phase};

  // dec high means the duty is above half, and a higher code lowers the duty, so the
  // trial bit is kept on a high decision
  assign trial = codes[phase*5 +: 5];
  assign result = decision ? trial : kept;

  // the two searches end on either side of the crossing by the comparator offset
  assign middle = ({1'b0, first_result} + {1'b0, result} + 6'd2) >> 1;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      phase <= '0;
      bit_mask <= '0;
      kept <= '0;
      first_result <= '0;
      chop_request <= 1'b0;
      compare_start <= 1'b0;
      codes <= {8{MIDDLE}};
      done <= 1'b0;
    end else if (abort) begin
      state <= IDLE;
      chop_request <= 1'b0;
      compare_start <= 1'b0;
      done <= 1'b0;
    end else begin
      compare_start <= 1'b0;
      done <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            phase <= '0;
            chop_request <= 1'b0;
            kept <= '0;
            bit_mask <= 5'b10000;
            state <= TRIAL;
          end

        TRIAL: begin
          codes[phase*5 +: 5] <= kept | bit_mask;
          compare_start <= 1'b1;
          state <= DECIDE;
        end

        DECIDE:
          if (compare_done) begin
            if (bit_mask == 5'b00001) begin
              bit_mask <= 5'b10000;
              if (!chop_request) begin
                    first_result <= result;
                chop_request <= 1'b1;
                kept <= '0;
                state <= TRIAL;
              end else begin
                codes[phase*5 +: 5] <= (middle > 6'd31) ? 5'd31 : middle[4:0];
                chop_request <= 1'b0;
                kept <= '0;
                if (phase == 3'd7)
                  state <= FINISH;
                else begin
                  phase <= phase + 3'd1;
                  state <= TRIAL;
                end
              end
            end else begin
              kept <= result;
              bit_mask <= bit_mask >> 1;
              state <= TRIAL;
            end
          end

        FINISH: begin
          done <= 1'b1;
          state <= IDLE;
        end

        default:
          state <= IDLE;
      endcase
    end

endmodule
