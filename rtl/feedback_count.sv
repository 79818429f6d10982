module feedback_count (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       fb,
  input  logic       fb_reset_n,
  input  logic       start,
  input  logic       abort,
  input  logic [8:0] length,
  output logic       done,
  output logic [9:0] count
);

  localparam logic [4:0] ANSWER_LIMIT = 5'd16;

  typedef enum logic [1:0] {IDLE, READY, OPEN, ANSWER} state_t;
  state_t     state;
  logic       gate;
  logic [8:0] cycles;
  logic [4:0] waited;
  logic       echo_sync, echoed;

  // feedback domain, clocked on the falling edge the detector uses
  logic       gate_first, gate_second, gate_third;
  logic [9:0] fb_count;

  always_ff @(negedge fb or negedge fb_reset_n)
    if (!fb_reset_n) begin
      gate_first <= 1'b0;
      gate_second <= 1'b0;
      gate_third <= 1'b0;
      fb_count <= '0;
    end else begin
      gate_first <= gate;
      gate_second <= gate_first;
      gate_third <= gate_second;
      if (gate_second && !gate_third)
        fb_count <= 10'd1;
      else if (gate_second && fb_count != 10'h3ff)
        fb_count <= fb_count + 10'd1;
    end

  // reference domain
  sync2 echo_synchronizer (.clock(clock), .reset_n(reset_n), .d(gate_second), .q(echo_sync));

  // The feedback domain answers a window by dropping its echo of the gate, and fb_count is
  // held still from then until the next window opens, so it is read without a synchronizer.
  // A window opens only once the echo of the last one has dropped, because an answer left
  // over from a window cut short by a stopped ring would otherwise be read as the next one.
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      gate <= 1'b0;
      cycles <= '0;
      waited <= '0;
      echoed <= 1'b0;
      done <= 1'b0;
      count <= '0;
    end else if (abort) begin
      state <= IDLE;
      gate <= 1'b0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            waited <= '0;
            state <= READY;
          end
        READY:
          if (!echo_sync) begin
            gate <= 1'b1;
            cycles <= length - 9'd1;
            echoed <= 1'b0;
            state <= OPEN;
          end else if (waited == ANSWER_LIMIT) begin
            count <= '0;
            done <= 1'b1;
            state <= IDLE;
          end else
            waited <= waited + 5'd1;
        OPEN: begin
          if (echo_sync) echoed <= 1'b1;
          if (cycles == 9'd0) begin
            gate <= 1'b0;
            waited <= '0;
            state <= ANSWER;
          end else
            cycles <= cycles - 9'd1;
        end
        ANSWER: begin
          if (echo_sync) echoed <= 1'b1;
          if (echoed && !echo_sync) begin
            count <= fb_count;
            done <= 1'b1;
            state <= IDLE;
          end else if (waited == ANSWER_LIMIT) begin
            // a missing answer means the feedback is stopped or far too slow
            count <= '0;
            done <= 1'b1;
            state <= IDLE;
          end else
            waited <= waited + 5'd1;
        end
        default:
          state <= IDLE;
      endcase
    end

endmodule
