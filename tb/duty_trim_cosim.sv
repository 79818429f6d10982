// the duty trim and comparator control as one block of one-bit ports, for the d_cosim model of ngspice
module duty_trim_cosim (
  input  logic clock,
  input  logic reset_n,
  input  logic start,
  input  logic dec,
  output logic trim0_0,
  output logic trim0_1,
  output logic trim0_2,
  output logic trim0_3,
  output logic trim0_4,
  output logic trim1_0,
  output logic trim1_1,
  output logic trim1_2,
  output logic trim1_3,
  output logic trim1_4,
  output logic trim2_0,
  output logic trim2_1,
  output logic trim2_2,
  output logic trim2_3,
  output logic trim2_4,
  output logic trim3_0,
  output logic trim3_1,
  output logic trim3_2,
  output logic trim3_3,
  output logic trim3_4,
  output logic trim4_0,
  output logic trim4_1,
  output logic trim4_2,
  output logic trim4_3,
  output logic trim4_4,
  output logic trim5_0,
  output logic trim5_1,
  output logic trim5_2,
  output logic trim5_3,
  output logic trim5_4,
  output logic trim6_0,
  output logic trim6_1,
  output logic trim6_2,
  output logic trim6_3,
  output logic trim6_4,
  output logic trim7_0,
  output logic trim7_1,
  output logic trim7_2,
  output logic trim7_3,
  output logic trim7_4,
  output logic sel0,
  output logic sel1,
  output logic sel2,
  output logic sel3,
  output logic chop,
  output logic dclk,
  output logic done,
  output logic decided,
  output logic decision
);

  logic [39:0] codes;
  logic [3:0]  select, sel;
  logic        chop_request, compare_start, compare_done;
  logic        dec_sync, trim_done;

  sync2 dec_synchronizer (.clock(clock), .reset_n(reset_n), .d(dec), .q(dec_sync));

  // compare_wait at its reset value, as in the registers
  duty_compare comparator (
    .clock(clock), .reset_n(reset_n), .start(compare_start), .abort(1'b0), .select(select),
    .chop_request(chop_request), .wait_cycles(8'd32), .dec(dec_sync), .sel(sel), .chop(chop),
    .dclk(dclk), .done(compare_done), .decision(decision)
  );

  assign decided = compare_done;

  duty_trim trimmer (
    .clock(clock), .reset_n(reset_n), .start(start), .abort(1'b0), .compare_done(compare_done),
    .decision(decision), .compare_start(compare_start), .select(select), .chop_request(chop_request),
    .codes(codes), .done(trim_done)
  );

  // done stays high once the last output is trimmed
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) done <= 1'b0;
    else if (trim_done) done <= 1'b1;

  assign trim0_0 = codes[0];
  assign trim0_1 = codes[1];
  assign trim0_2 = codes[2];
  assign trim0_3 = codes[3];
  assign trim0_4 = codes[4];
  assign trim1_0 = codes[5];
  assign trim1_1 = codes[6];
  assign trim1_2 = codes[7];
  assign trim1_3 = codes[8];
  assign trim1_4 = codes[9];
  assign trim2_0 = codes[10];
  assign trim2_1 = codes[11];
  assign trim2_2 = codes[12];
  assign trim2_3 = codes[13];
  assign trim2_4 = codes[14];
  assign trim3_0 = codes[15];
  assign trim3_1 = codes[16];
  assign trim3_2 = codes[17];
  assign trim3_3 = codes[18];
  assign trim3_4 = codes[19];
  assign trim4_0 = codes[20];
  assign trim4_1 = codes[21];
  assign trim4_2 = codes[22];
  assign trim4_3 = codes[23];
  assign trim4_4 = codes[24];
  assign trim5_0 = codes[25];
  assign trim5_1 = codes[26];
  assign trim5_2 = codes[27];
  assign trim5_3 = codes[28];
  assign trim5_4 = codes[29];
  assign trim6_0 = codes[30];
  assign trim6_1 = codes[31];
  assign trim6_2 = codes[32];
  assign trim6_3 = codes[33];
  assign trim6_4 = codes[34];
  assign trim7_0 = codes[35];
  assign trim7_1 = codes[36];
  assign trim7_2 = codes[37];
  assign trim7_3 = codes[38];
  assign trim7_4 = codes[39];
  assign sel0 = sel[0];
  assign sel1 = sel[1];
  assign sel2 = sel[2];
  assign sel3 = sel[3];

endmodule
