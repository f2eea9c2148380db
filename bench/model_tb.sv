`timescale 1ps/1fs

module model_tb;
  real vdd, vss = 0.0, iref = 20.0e-6;
  real xg, xd, lo;
  logic en = 1'b0;
  logic [6:0] code = 7'd0;

  fbar_osc dut (.VDD(vdd), .VSS(vss), .EN(en), .CODE(code), .IREF(iref), .XG(xg), .XD(xd),
                .LO(lo));

  task automatic report(input int value);
    code = value;
    #1000;
    $display("model %0d %.6f %.6f %.9f %.6e %.6e %.6e %.6e %.6e %.6e %.3f", value, dut.f_op, dut.f_run,
             dut.compression, dut.r_negative, dut.t_grow, dut.amplitude_resonator,
             dut.amplitude_xd, dut.lo_pp, dut.arm_current, dut.phase_noise_dbc);
  endtask

  initial begin
    if (!$value$plusargs("vdd=%f", vdd))
      $fatal(1, "model_tb: +vdd= missing");
    #10000;
    en = 1'b1;
    report(0);
    report(64);
    report(127);
    $finish;
  end
endmodule
