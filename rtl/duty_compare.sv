module duty_compare (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       start,
  input  logic       abort,
  input  logic [3:0] select,
  input  logic       chop_request,
  input  logic [7:0] wait_cycles,
  input  logic       dec,
  output logic [3:0] sel,
  output logic       chop,
  output logic       dclk,
  output logic       done,
  output logic       decision
);

  typedef enum logic [1:0] {IDLE, SETTLE, DECIDE, READ} state_t;
  state_t     state;
  logic [7:0] cycles;

  // sel, chop and the trim codes change together at start, and the averages settle
  // for wait_cycles before the comparator is clocked; chop changes only while dclk is low
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      cycles <= '0;
      sel <= 4'b1000;
      chop <= 1'b0;
      dclk <= 1'b0;
      done <= 1'b0;
      decision <= 1'b0;
    end else if (abort) begin
      state <= IDLE;
      dclk <= 1'b0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            sel <= select;
            chop <= chop_request;
            cycles <= wait_cycles;
            state <= SETTLE;
          end
        SETTLE:
          if (cycles == 8'd0) begin
            dclk <= 1'b1;
            state <= DECIDE;
          end else
            cycles <= cycles - 8'd1;
        DECIDE: begin
          dclk <= 1'b0;
          cycles <= 8'd2;
          state <= READ;
        end
        READ:
          if (cycles == 8'd0) begin
            decision <= dec;
            done <= 1'b1;
            state <= IDLE;
          end else
            cycles <= cycles - 8'd1;
        default:
          state <= IDLE;
      endcase
    end

endmodule
