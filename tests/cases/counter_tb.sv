`timescale 1ps/1fs

module counter_tb;
  real period, measured;
  logic pin = 1'b0;

  test_counter #(.TIMEBASE_PPM(`TIMEBASE_PPM)) counter (.pin(pin));

  initial begin
    if (!$value$plusargs("period=%f", period))
      $fatal(1, "counter_tb: +period= missing");
    forever #(period / 2.0) pin = ~pin;
  end

  initial begin
    #3000;
    counter.measure(measured);
    $display("measured = %.6f", measured);
    $finish;
  end
endmodule
