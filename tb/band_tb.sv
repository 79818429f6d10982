`timescale 1ps/1fs
module band_tb;

  logic       clock;
  logic       reset_n;
  logic       start, count_done, count_start, done;
  logic [9:0] count;
  logic [3:0] band;
  logic [9:0] table_count [0:15];
  bit         table_set [0:15];

  band_search search (
    .clock(clock), .reset_n(reset_n), .start(start), .abort(1'b0), .count_done(count_done),
    .count(count), .count_start(count_start), .band(band), .done(done)
  );

  initial begin
    clock = 1'b0;
    forever #2000 clock = !clock;
  end

  // the window answers a few cycles after it starts with the count measured for the band in use
  always @(posedge clock) begin
    count_done <= 1'b0;
    if (count_start) begin
      if (!table_set[band]) begin
        $display("no count for band %0d", band);
        $fatal(1);
      end
      repeat (3) @(posedge clock);
      count <= table_count[band];
      count_done <= 1'b1;
    end
  end

  // one line a band: band, count
  task automatic load();
    string path, line;
    int file, index, value, fields;
    if (!$value$plusargs("counts=%s", path)) $fatal(1, "no +counts=PATH given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while ($fgets(line, file) > 0) begin
      fields = $sscanf(line, "%d %d", index, value);
      if (fields != 2 || index < 0 || index > 15 || value < 0 || value > 1023 || table_set[index])
        $fatal(1, "not a count: %s", line);
      table_count[index] = value[9:0];
      table_set[index] = 1'b1;
    end
    $fclose(file);
  endtask

  initial begin
    load();
    count = '0;
    count_done = 1'b0;
    start = 1'b0;
    reset_n = 1'b0;
    repeat (2) @(posedge clock);
    reset_n = 1'b1;
    @(negedge clock);
    start = 1'b1;
    @(negedge clock);
    start = 1'b0;
    for (int cycle = 0; cycle < 1000; cycle++) begin
      @(posedge clock);
      if (done) begin
        $display("band = %0d", band);
        $finish;
      end
    end
    $fatal(1, "the search did not end within 1000 cycles");
  end

endmodule
