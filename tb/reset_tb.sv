`timescale 1ps/1fs
module reset_tb;

  localparam int OUTPUTS = 8 + 40 + 4 + 2 + 4 + 1 + 16;

  logic                clock;
  logic                reset_n;
  logic                fb;
  logic [OUTPUTS-1:0]  outputs;
  logic [OUTPUTS-1:0]  unknown;

  lugsail_logic dut (
    .\ref (clock), .reset_n(reset_n), .addr(5'd16), .wdata(16'd0), .write(1'b0),
    .rdata(outputs[OUTPUTS-1 -: 16]), .fb(fb), .wide(1'b0), .dec(1'b0),
    .bias_en(outputs[0]), .pump_en(outputs[1]), .ring_en(outputs[2]), .div_en(outputs[3]),
    .hold(outputs[4]), .preset(outputs[5]), .rstb(outputs[6]), .chop(outputs[7]),
    .trim0_0(outputs[8]), .trim0_1(outputs[9]), .trim0_2(outputs[10]), .trim0_3(outputs[11]), .trim0_4(outputs[12]), .trim1_0(outputs[13]), .trim1_1(outputs[14]), .trim1_2(outputs[15]), .trim1_3(outputs[16]), .trim1_4(outputs[17]), .trim2_0(outputs[18]), .trim2_1(outputs[19]), .trim2_2(outputs[20]), .trim2_3(outputs[21]), .trim2_4(outputs[22]), .trim3_0(outputs[23]), .trim3_1(outputs[24]), .trim3_2(outputs[25]), .trim3_3(outputs[26]), .trim3_4(outputs[27]), .trim4_0(outputs[28]), .trim4_1(outputs[29]), .trim4_2(outputs[30]), .trim4_3(outputs[31]), .trim4_4(outputs[32]), .trim5_0(outputs[33]), .trim5_1(outputs[34]), .trim5_2(outputs[35]), .trim5_3(outputs[36]), .trim5_4(outputs[37]), .trim6_0(outputs[38]), .trim6_1(outputs[39]), .trim6_2(outputs[40]), .trim6_3(outputs[41]), .trim6_4(outputs[42]), .trim7_0(outputs[43]), .trim7_1(outputs[44]), .trim7_2(outputs[45]), .trim7_3(outputs[46]), .trim7_4(outputs[47]),
    .band0(outputs[48]), .band1(outputs[49]), .band2(outputs[50]), .band3(outputs[51]),
    .nsel0(outputs[52]), .nsel1(outputs[53]),
    .sel0(outputs[54]), .sel1(outputs[55]), .sel2(outputs[56]), .sel3(outputs[57]),
    .dclk(outputs[58])
  );

  // the flip-flops start unknown, as no initial values are given in rtl/
  initial begin
    clock = 1'b0;
    forever #2000 clock = !clock;
  end

  initial begin
    int count;
    fb = 1'b0;
    reset_n = 1'b1;
    unknown = '0;
    #1000;
    reset_n = 1'b0;
    repeat (4) @(posedge clock);
    #100;
    unknown = unknown | outputs ^ outputs;
    reset_n = 1'b1;
    repeat (8) @(posedge clock);
    #100;
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
      if ($isunknown(outputs[bit_index]) || $isunknown(unknown[bit_index])) begin
        count++;
        $display("unknown output bit %0d", bit_index);
      end
    $display("output bits checked = %0d", OUTPUTS);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
