module band_search (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       start,
  input  logic       abort,
  input  logic       count_done,
  input  logic [9:0] count,
  output logic       count_start,
  output logic [3:0] band,
  output logic       done
);

  localparam logic [9:0] TARGET = 10'd256;
  localparam logic [3:0] SETTLE_CYCLES = 4'd15;

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT, FINISH} state_t;
  typedef enum logic [1:0] {BINARY, LOWER, UPPER} phase_t;
  state_t     state;
  phase_t     phase;
  logic [3:0] kept, next_kept;
  logic [3:0] bit_mask;
  logic [3:0] settle;
  logic [9:0] lower_count;

  function automatic logic [9:0] distance(input logic [9:0] a, input logic [9:0] b);
    return (a > b) ? a - b : b - a;
  endfunction

  // keep the trial bit while the band is not faster than the target
  assign next_kept = (count <= TARGET) ? band : kept;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      phase <= BINARY;
      kept <= '0;
      bit_mask <= '0;
      settle <= '0;
      lower_count <= '0;
      band <= 4'd8;
      count_start <= 1'b0;
      done <= 1'b0;
    end else if (abort) begin
      state <= IDLE;
      count_start <= 1'b0;
      done <= 1'b0;
    end else begin
      count_start <= 1'b0;
      done <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            phase <= BINARY;
            kept <= '0;
            bit_mask <= 4'b1000;
            band <= 4'b1000;
            settle <= SETTLE_CYCLES;
            state <= SETTLE;
          end

        SETTLE:
          if (settle == 4'd0) begin
            count_start <= 1'b1;
            state <= COUNT;
          end else
            settle <= settle - 4'd1;

        COUNT:
          if (count_done) begin
            settle <= SETTLE_CYCLES;
            state <= SETTLE;
            case (phase)
              BINARY: begin
                kept <= next_kept;
                bit_mask <= bit_mask >> 1;
                if (bit_mask == 4'b0001) begin
                  band <= next_kept;
                  phase <= LOWER;
                end else
                  band <= next_kept | (bit_mask >> 1);
              end
              LOWER: begin
                lower_count <= count;
                if (band == 4'd15)
                  state <= FINISH;
                else begin
                  band <= band + 4'd1;
                  phase <= UPPER;
                end
              end
              default: begin
                // nearer of the two neighbours, the lower one on a tie
                if (distance(count, TARGET) >= distance(lower_count, TARGET))
                  band <= band - 4'd1;
                state <= FINISH;
              end
            endcase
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
