module lock_detect (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       enable,
  input  logic       wide,
  input  logic       count_done,
  input  logic [9:0] count,
  output logic       count_start,
  output logic       locked
);

  localparam logic [9:0] WINDOW = 10'd16;
  localparam logic [1:0] GOOD_WINDOWS = 2'd3;
  localparam logic [5:0] QUIET_CYCLES = 6'd48;

  logic       counting;
  logic [1:0] good;
  logic [5:0] quiet;
  logic       wide_before;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      counting <= 1'b0;
      count_start <= 1'b0;
      good <= '0;
      quiet <= '0;
      wide_before <= 1'b0;
      locked <= 1'b0;
    end else if (!enable) begin
      counting <= 1'b0;
      count_start <= 1'b0;
      good <= '0;
      quiet <= '0;
      wide_before <= 1'b0;
      locked <= 1'b0;
    end else begin
      // back-to-back 16-cycle windows
      count_start <= !counting;
      if (!counting)
        counting <= 1'b1;
      else if (count_done)
        counting <= 1'b0;

      // counts, a missing answer reads zero
      if (count_done) begin
        if (count == WINDOW) begin
          if (good != GOOD_WINDOWS) good <= good + 2'd1;
        end else
          good <= '0;
      end

      // wide must stay low for 48 cycles
      wide_before <= wide;
      if (wide)
        quiet <= '0;
      else if (quiet != QUIET_CYCLES)
        quiet <= quiet + 6'd1;

      // loss on a count error or on wide in two cycles running
      if ((count_done && count != WINDOW) || (wide && wide_before))
        locked <= 1'b0;
      else if (good == GOOD_WINDOWS && quiet == QUIET_CYCLES)
        locked <= 1'b1;
    end

endmodule
