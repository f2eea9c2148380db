`timescale 1ps/1fs

// the receiver's divider on its test pin, counting lo through a hysteresis of 100 mV
module test_divider #(
  parameter int RATIO = 64
) (
  input  real  lo,
  input  real  vdd,
  output logic pin
);
  bit high = 0;
  int count = 0;

  initial pin = 1'b0;

  always @(lo) begin
    if (!high && lo > 0.5 * vdd + 0.05) begin
      high = 1;
      count++;
      if (count == RATIO / 2) begin
        count = 0;
        pin = ~pin;
      end
    end else if (high && lo < 0.5 * vdd - 0.05) begin
      high = 0;
    end
  end
endmodule

// the tester's reciprocal count: first and last divided edges inside the gate, each
// time-stamped on the tester's timebase
module test_counter #(
  parameter int RATIO = 64,
  parameter real GATE = 5.0e-6,
  parameter real RESOLUTION = 0.5e-12,
  parameter real TIMEBASE_PPM = 0.0
) (
  input logic pin
);
  bit gate_open = 0;
  int edges;
  real first_edge, last_edge;

  always @(posedge pin)
    if (gate_open) begin
      if (edges == 0)
        first_edge = $realtime;
      last_edge = $realtime;
      edges++;
    end

  function automatic real stamp(real t);
    return $floor(t * 1.0e-12 * (1.0 + TIMEBASE_PPM * 1.0e-6) / RESOLUTION) * RESOLUTION;
  endfunction

  // lo frequency, or zero when fewer than two edges arrive
  task automatic measure(output real frequency);
    edges = 0;
    gate_open = 1;
    #(GATE * 1.0e12);
    gate_open = 0;
    if (edges < 2)
      frequency = 0.0;
    else
      frequency = (edges - 1) * RATIO / (stamp(last_edge) - stamp(first_edge));
  endtask
endmodule

// the codes that the trim rule and the target give, from the running frequency at every code
module code_reference #(
  parameter real TARGET = 1.0e9,
  parameter real THRESHOLD = 1.0e9,
  parameter real TIMEBASE_PPM = 0.0,
  parameter real RESOLUTION = 0.5e-12,
  parameter real GATE = 5.0e-6
) ();
  localparam int CODES = 128;

  // The tester cannot tell apart two frequencies closer than its timebase error, one time-stamp
  // step at each end of an interval of nearly the gate, and the placing of the model's lo edges
  // on the simulator's 1 fs grid. With the bench's values that is 1.2 ppm.
  localparam real RESOLUTION_PPM = (TIMEBASE_PPM < 0.0 ? -TIMEBASE_PPM : TIMEBASE_PPM)
                                   + 2.0 * (RESOLUTION + 1.0e-15) / GATE * 1.0e6;

  real running [0:CODES-1];
  int reference, best;

  // reference: the largest code still above the threshold, or 0 when none is
  task automatic choose();
    reference = 0;
    best = 0;
    for (int code = 0; code < CODES; code++) begin
      if (!(running[code] > 0.0))
        $fatal(1, "code_reference: no running frequency at code %0d", code);
      if (running[code] > THRESHOLD)
        reference = code;
      if (distance(code) < distance(best))
        best = code;
    end
  endtask

  function automatic real distance(int code);
    return running[code] > TARGET ? running[code] - TARGET : TARGET - running[code];
  endfunction

  function automatic real error_ppm(int code);
    return (running[code] / TARGET - 1.0) * 1.0e6;
  endfunction

  // a neighbour of the reference is accepted only when the tester could not tell it apart
  function automatic bit accepted(int code);
    if (code == reference)
      return 1;
    if (code == reference + 1)
      return (THRESHOLD - running[code]) / THRESHOLD * 1.0e6 <= RESOLUTION_PPM;
    if (code == reference - 1)
      return (running[reference] - THRESHOLD) / THRESHOLD * 1.0e6 <= RESOLUTION_PPM;
    return 0;
  endfunction
endmodule

// one resonator: the macro's model, the controller and the tester with its checks
module trim_lane #(
  parameter real RESONATOR_PPM = 0.0,
  parameter int BEHAVIOUR = 0,
  parameter real TARGET = 1.0e9,
  parameter real STEP_PPM = 20.0,
  parameter real TIMEBASE_PPM = 0.0,
  parameter real GATE = 5.0e-6,
  parameter real RESOLUTION = 0.5e-12,
  parameter int RATIO = 64,
  parameter int WAIT = 256,
  parameter real LIMIT_PPM = 30.0
) (
  input  logic clk,
  input  real  vdd,
  output logic finished,
  output int   failures,
  output real  error_ppm,
  output logic off_reference,
  output logic wrong_code
);
  localparam int NORMAL = 0, EARLY = 1, LATE = 2, TWICE = 3;
  localparam int STARTUP_CLOCKS = 250;
  localparam int REPLY_CLOCKS = BEHAVIOUR == LATE ? 300 : 2;

  // written apart from the tester's verdict, which is what a wrong tester gets wrong
  localparam real THRESHOLD = TARGET * (1.0 - 0.5 * STEP_PPM * 1.0e-6);

  real vss = 0.0, iref = 20.0e-6, xg, xd, lo;
  logic en = 1'b0, rst_n, start = 1'b0, reply = 1'b0, fast = 1'b0;
  logic [6:0] code;
  logic ask, done, pin;

  fbar_osc #(.RESONATOR_PPM(RESONATOR_PPM)) macro (
    .VDD(vdd), .VSS(vss), .EN(en), .CODE(code), .IREF(iref), .XG(xg), .XD(xd), .LO(lo));

  trim_sar controller (
    .clk(clk), .rst_n(rst_n), .start(start), .reply(reply), .fast(fast), .code(code), .ask(ask),
    .done(done));

  test_divider #(.RATIO(RATIO)) divider (.lo(lo), .vdd(vdd), .pin(pin));

  task automatic fail(input string what);
    failures++;
    $display("check failed: resonator %+.0f ppm: %s at %0t", RESONATOR_PPM, what, $realtime);
  endtask

  test_counter #(.RATIO(RATIO), .GATE(GATE), .RESOLUTION(RESOLUTION),
                 .TIMEBASE_PPM(TIMEBASE_PPM)) counter (.pin(pin));

  code_reference #(.TARGET(TARGET), .THRESHOLD(THRESHOLD), .TIMEBASE_PPM(TIMEBASE_PPM),
                   .RESOLUTION(RESOLUTION), .GATE(GATE)) outcome ();

  // tester
  real counted, running, swing, settled_ppm;
  bit verdict, answering = 0;
  string flags;

  initial begin
    // reset asserted as a procedural edge, so the controller's outputs are known from time 0
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    finished = 0;
    failures = 0;
    error_ppm = 0.0;
    off_reference = 0;
    wrong_code = 0;
    #100000;
    en = 1'b1;
    repeat (4) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (STARTUP_CLOCKS) @(posedge clk);
    @(negedge clk) start = 1'b1;

    while (!done) begin
      @(posedge clk);
      if (ask !== 1'b1)
        continue;
      counter.measure(counted);
      if (counted <= 0.0)
        fail("no test-pin edges in the gate");
      verdict = counted > TARGET * (1.0 - 0.5 * STEP_PPM * 1.0e-6);
      repeat (REPLY_CLOCKS) @(posedge clk);
      answering = 1;
      @(negedge clk);
      reply = 1'b1;
      fast = verdict;
      @(negedge clk);
      reply = 1'b0;
      wait (ask !== 1'b1);
      answering = 0;
      if (BEHAVIOUR == TWICE) begin
        @(negedge clk);
        reply = 1'b1;
        fast = !verdict;
        @(negedge clk);
        reply = 1'b0;
      end
    end

    repeat (WAIT) @(posedge clk);
    error_ppm = (macro.f_run / TARGET - 1.0) * 1.0e6;
    en = 1'b0;

    // running frequency at every code, solved as the model solves its own
    for (int candidate = 0; candidate < 128; candidate++) begin
      macro.running_frequency(candidate, macro.operating_frequency(candidate), running,
                              swing);
      outcome.running[candidate] = running;
    end
    outcome.choose();

    // outcome against the rule
    settled_ppm = (macro.f_run / outcome.running[code] - 1.0) * 1.0e6;
    if (settled_ppm > 1.0e-3 || settled_ppm < -1.0e-3)
      fail($sformatf("settled at %.6f MHz where the model gives %.6f MHz at code %0d",
                     macro.f_run * 1.0e-6, outcome.running[code] * 1.0e-6, code));
    off_reference = code != outcome.reference;
    wrong_code = !outcome.accepted(code);
    if (wrong_code)
      fail($sformatf("code %0d where the rule gives %0d, %+.2f and %+.2f ppm from the threshold",
                     code, outcome.reference,
                     (outcome.running[code] / THRESHOLD - 1.0) * 1.0e6,
                     (outcome.running[outcome.reference] / THRESHOLD - 1.0) * 1.0e6));

    flags = "";
    if (error_ppm > LIMIT_PPM || error_ppm < -LIMIT_PPM)
      flags = {flags, "  miss"};
    if (wrong_code)
      flags = {flags, "  wrong code"};
    $write("resonator %+5.0f ppm  behaviour %0d  code %3d %+7.2f ppm", RESONATOR_PPM, BEHAVIOUR,
           code, error_ppm);
    $display("  reference %3d %+7.2f ppm  best %3d %+7.2f ppm%s", outcome.reference,
             outcome.error_ppm(outcome.reference), outcome.best, outcome.error_ppm(outcome.best),
             flags);
    finished = 1;
  end

  bit early_strobe = 0;

  // unasked verdicts on every clock of each wait, the wrong way round
  initial
    if (BEHAVIOUR == EARLY)
      forever begin
        @(negedge clk);
        if (start === 1'b1 && ask !== 1'b1 && done !== 1'b1 && !answering) begin
          reply = 1'b1;
          fast = !fast;
          early_strobe = 1;
        end else if (early_strobe) begin
          reply = 1'b0;
          early_strobe = 0;
        end
      end

  // checks of the controller against the sequence
  logic [6:0] previous_code = 7'd0, kept = 7'd0;
  logic previous_ask = 1'b0, previous_taken = 1'b0, previous_taken_last = 1'b0, previous_done = 1'b0;
  int cycle = 0, last_change = 0, verdicts = 0;

  always @(posedge clk) begin
    cycle++;
    if (rst_n === 1'b1 && ^{code, ask, done} === 1'bx)
      fail("unknown output");
    if (code !== previous_code) begin
      if (previous_ask && !previous_taken)
        fail("code moved while a verdict was asked");
      if (previous_done)
        fail("code moved after done");
      last_change = cycle;
    end
    if (ask === 1'b1 && !previous_ask) begin
      if (cycle - last_change < WAIT)
        fail($sformatf("asked %0d clocks after the code change", cycle - last_change));
      if (verdicts > 6 || code !== (kept | (7'd1 << (6 - verdicts))))
        fail($sformatf("trial code %0d after %0d verdicts", code, verdicts));
    end
    if (ask === 1'b1 && reply === 1'b1) begin
      if (fast === 1'b1 && verdicts < 7)
        kept = kept | (7'd1 << (6 - verdicts));
      verdicts++;
    end
    if (verdicts == 7 && previous_taken_last && done !== 1'b1)
      fail("done not raised on the edge that took the last verdict");
    if (done === 1'b1 && !previous_done) begin
      if (verdicts != 7)
        fail($sformatf("done after %0d verdicts", verdicts));
      if (code !== kept)
        fail($sformatf("latched code %0d where the verdicts give %0d", code, kept));
    end
    if (done === 1'b1 && ask === 1'b1)
      fail("asked after done");
    previous_code = code;
    previous_taken = ask === 1'b1 && reply === 1'b1;
    previous_taken_last = previous_taken && verdicts == 7;
    previous_ask = ask;
    previous_done = done;
  end

  always @(posedge finished)
    if (error_ppm > LIMIT_PPM || error_ppm < -LIMIT_PPM)
      failures++;
endmodule

module sar_bench #(
  parameter int RESONATORS = 41,
  parameter real SPREAD_PPM = 500.0,
  parameter real TARGET = 1944.6e6,
  parameter real STEP_PPM = 17.9,
  parameter real TIMEBASE_PPM = 1.0,
  parameter int CLOCK_LIMIT = 12000
) ();
  logic clk = 1'b0;
  real vdd;
  logic [RESONATORS-1:0] finished, off_reference, wrong_code;
  int failures [RESONATORS];
  real error_ppm [RESONATORS];

  always #10000 clk = ~clk;

  // resonators over the spread, each tester behaviour in turn, timebase off both ways
  for (genvar lane = 0; lane < RESONATORS; lane++) begin : lanes
    trim_lane #(
      .RESONATOR_PPM(-SPREAD_PPM + 2.0 * SPREAD_PPM * lane / (RESONATORS - 1)),
      .BEHAVIOUR(lane % 4),
      .TARGET(TARGET),
      .STEP_PPM(STEP_PPM),
      .TIMEBASE_PPM(lane % 2 ? -TIMEBASE_PPM : TIMEBASE_PPM)
    ) trim (.clk(clk), .vdd(vdd), .finished(finished[lane]), .failures(failures[lane]),
            .error_ppm(error_ppm[lane]), .off_reference(off_reference[lane]),
            .wrong_code(wrong_code[lane]));
  end

  int total, misses, clocks;
  real worst;

  initial begin
    if (!$value$plusargs("vdd=%f", vdd))
      $fatal(1, "sar_bench: +vdd= missing");
    clocks = 0;
    while (finished !== '1 && clocks < CLOCK_LIMIT) begin
      @(posedge clk);
      clocks++;
    end
    total = 0;
    misses = 0;
    worst = 0.0;
    for (int lane = 0; lane < RESONATORS; lane++) begin
      if (finished[lane] !== 1'b1) begin
        $display("check failed: lane %0d not done after %0d clocks", lane, CLOCK_LIMIT);
        total++;
      end
      total += failures[lane];
      if (error_ppm[lane] > 30.0 || error_ppm[lane] < -30.0)
        misses++;
      if (error_ppm[lane] > worst)
        worst = error_ppm[lane];
      if (-error_ppm[lane] > worst)
        worst = -error_ppm[lane];
    end
    $display("failures = %0d", total);
    $display("misses = %0d", misses);
    $display("off_reference = %0d", $countones(off_reference));
    $display("wrong_codes = %0d", $countones(wrong_code));
    $display("trim_error_ppm = %.3f", worst);
    $finish;
  end
endmodule
