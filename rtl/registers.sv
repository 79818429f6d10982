module registers (
  input  logic        clock,
  input  logic        reset_n,
  input  logic [4:0]  addr,
  input  logic [15:0] wdata,
  input  logic        write,
  output logic [15:0] rdata,
  output logic        enable,
  output logic        standby,
  output logic        band_override,
  output logic        trim_override,
  output logic        preset_on_wake,
  output logic [4:0]  ratio,
  output logic [3:0]  band_set,
  output logic [7:0]  bias_wait,
  output logic [11:0] preset_wait,
  output logic [7:0]  compare_wait,
  output logic [11:0] lock_timeout,
  output logic [39:0] trim_set,
  input  logic        locked,
  input  logic        cal_fail,
  input  logic        in_window,
  input  logic [3:0]  state,
  input  logic [3:0]  band,
  input  logic [39:0] trim
);

  // writes
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      enable <= 1'b0;
      standby <= 1'b0;
      band_override <= 1'b0;
      trim_override <= 1'b0;
      preset_on_wake <= 1'b0;
      ratio <= 5'd16;
      band_set <= 4'd8;
      bias_wait <= 8'd8;
      preset_wait <= 12'd640;
      compare_wait <= 8'd32;
      lock_timeout <= 12'd2048;
      trim_set <= {8{5'd16}};
    end else if (write) begin
      case (addr)
        5'd0: {preset_on_wake, trim_override, band_override, standby, enable} <= wdata[4:0];
        5'd1: if (wdata[4:0] == 5'd12 || wdata[4:0] == 5'd14 || wdata[4:0] == 5'd16)
                ratio <= wdata[4:0];
        5'd2: band_set <= wdata[3:0];
        5'd3: bias_wait <= wdata[7:0];
        5'd4: preset_wait <= wdata[11:0];
        5'd5: compare_wait <= wdata[7:0];
        5'd6: lock_timeout <= wdata[11:0];
        5'd8, 5'd9, 5'd10, 5'd11, 5'd12, 5'd13, 5'd14, 5'd15:
          trim_set[addr[2:0]*5 +: 5] <= wdata[4:0];
        default: ;
      endcase
    end

  // reads, one cycle after the address
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      rdata <= '0;
    else
      case (addr)
        5'd0: rdata <= {11'd0, preset_on_wake, trim_override, band_override, standby, enable};
        5'd1: rdata <= {11'd0, ratio};
        5'd2: rdata <= {12'd0, band_set};
        5'd3: rdata <= {8'd0, bias_wait};
        5'd4: rdata <= {4'd0, preset_wait};
        5'd5: rdata <= {8'd0, compare_wait};
        5'd6: rdata <= {4'd0, lock_timeout};
        5'd8, 5'd9, 5'd10, 5'd11, 5'd12, 5'd13, 5'd14, 5'd15:
          rdata <= {11'd0, trim_set[addr[2:0]*5 +: 5]};
        5'd16: rdata <= {8'd0, state, 1'b0, in_window, cal_fail, locked};
        5'd17: rdata <= {12'd0, band};
        5'd24, 5'd25, 5'd26, 5'd27, 5'd28, 5'd29, 5'd30, 5'd31:
          rdata <= {11'd0, trim[addr[2:0]*5 +: 5]};
        default: rdata <= '0;
      endcase

endmodule
