`timescale 1ps/1fs

module code_reference_tb;
  code_reference #(.TARGET(1.0e9), .THRESHOLD(1.0e9 * (1.0 - 8.7e-6)),
                   .TIMEBASE_PPM(`TIMEBASE_PPM)) outcome ();

  int fd, code;
  real ppm;

  // table.txt: one code and its running frequency in ppm from the target on each line
  initial begin
    fd = $fopen("table.txt", "r");
    if (fd == 0)
      $fatal(1, "code_reference_tb: no table.txt");
    while ($fscanf(fd, "%d %f\n", code, ppm) == 2)
      outcome.running[code] = 1.0e9 * (1.0 + ppm * 1.0e-6);
    $fclose(fd);
    outcome.choose();
    $display("resolution_ppm = %.6f", outcome.RESOLUTION_PPM);
    $display("reference = %0d", outcome.reference);
    $display("best = %0d", outcome.best);
    $write("accepted");
    for (code = 0; code < 128; code++)
      if (outcome.accepted(code))
        $write(" %0d", code);
    $display("");
    $finish;
  end
endmodule
