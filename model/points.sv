// ulu-fold model at listed points
`timescale 1ns / 1ps

module ulu_fold_points;

  logic [3:0] trim;
  real rf_dbm, vdd, if_amp, gain_db;
  logic valid;
  string params, points, line;
  int fd, n, code;
  real level, supply;

  ulu_fold_model dut (.trim, .rf_dbm, .vdd, .if_amp, .gain_db, .valid);

  // Lines "code rf_dbm vdd"; prints one line a point, fatal on anything unknown.
  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "give +params=FILE");
    if (!$value$plusargs("points=%s", points)) $fatal(1, "give +points=FILE");
    dut.load(params);
    fd = $fopen(points, "r");
    if (fd == 0) $fatal(1, "cannot open point file %s", points);
    while ($fgets(line, fd) > 0) begin
      if (line.len() <= 1 || line.substr(0, 0) == "#") continue;
      n = $sscanf(line, "%d %f %f", code, level, supply);
      if (n != 3 || code < 0 || code > 15) $fatal(1, "unparsed point: %s", line);
      trim = code[3:0];
      rf_dbm = level;
      vdd = supply;
      #1;
      if (valid !== 1'b1 || gain_db != gain_db) $fatal(1, "unknown output at %s", line);
      $display("point %0d %.4f %.4f gain_db = %.4f if_mv = %.5f", code, level, supply, gain_db,
               1.0e3 * if_amp);
    end
    $fclose(fd);
    $finish;
  end

endmodule
