`timescale 1ps/1fs

module fbar_osc #(
  parameter string PARAMS = "model.params",
  parameter real RESONATOR_PPM = 0.0,
  // enable kick and bias settling ahead of the growth
  parameter real KICK_V = 1.0e-3,
  parameter real BIAS_DELAY = 140.0e-9,
  // step and recovery after setting the msb from code 0, from the code_change run at tt;
  // other changes scale with their share of that capacitance change
  parameter real STEP_XG = -0.0268,
  parameter real STEP_XD = 0.0187,
  parameter real STEP_FREQUENCY_PPM = -18.86,
  parameter real SETTLE_XG = 41.6e-9,
  parameter real SETTLE_XD = 41.8e-9,
  parameter real SETTLE_FREQUENCY = 191.0e-9,
  parameter real OFFSET = 100.0e3
) (
  input  real        VDD,
  input  real        VSS,
  input  logic       EN,
  input  logic [6:0] CODE,
  input  real        IREF,
  output real        XG,
  output real        XD,
  output real        LO
);
  import rf::*;

  localparam int CODES = 128;
  // rows of the swing table, at most
  localparam int SWINGS = 16;

  // block parameters
  real f_ref, vdd_characterised, kelvin;
  real lx, cx, rs, c0, lwire, rwire, cpad;
  real r_pad, r_bank, r_buffer, c_pad, c_bank, c_gd, c_buffer;
  real amp_re [0:3], amp_im [0:3];
  real bank_re [0:CODES-1][0:3], bank_im [0:CODES-1][0:3];
  real buffer_re, buffer_im, buffer_gain;
  real swing_xd [0:SWINGS-1], swing_re [0:SWINGS-1][0:1], swing_im [0:SWINGS-1][0:1];
  int swings;
  real vxg, vxd, vbb;
  real noise_xg, noise_xd;

  // state at the present code
  real f_op, f_run, compression, r_negative, t_grow;
  real amplitude_xg, amplitude_xd, amplitude_resonator, arm_current;
  real lo_pp, phase_noise_dbc;

  real lx_resonator;

  initial begin
    read_parameters();
    lx_resonator = lx / ((1.0 + RESONATOR_PPM * 1.0e-6) ** 2);
  end

  // parameter file
  task automatic read_parameters();
    int fd, count, code, seen_codes;
    string key;
    int index;
    bit [8:0] seen;
    bit [CODES-1:0] codes_seen;
    real values [0:7];

    fd = $fopen(PARAMS, "r");
    if (fd == 0)
      $fatal(1, "fbar_osc model: cannot open %s", PARAMS);
    seen = '0;
    codes_seen = '0;
    seen_codes = 0;
    swings = 0;
    forever begin
      count = $fscanf(fd, "%s", key);
      if (count != 1)
        break;
      if (key == "bank") begin
        count = $fscanf(fd, "%d %f %f %f %f %f %f %f %f\n", code, values[0], values[1],
                        values[2], values[3], values[4], values[5], values[6], values[7]);
        if (count != 9 || code < 0 || code >= CODES || codes_seen[code])
          $fatal(1, "fbar_osc model: bad or repeated bank row in %s", PARAMS);
        codes_seen[code] = 1'b1;
        for (int entry = 0; entry < 4; entry++) begin
          bank_re[code][entry] = values[2 * entry];
          bank_im[code][entry] = values[2 * entry + 1];
        end
        seen_codes++;
        continue;
      end
      if (key == "swing") begin
        count = $fscanf(fd, "%f %f %f %f %f\n", values[0], values[1], values[2], values[3],
                        values[4]);
        if (count != 5 || swings == SWINGS
            || values[0] <= (swings == 0 ? 0.0 : swing_xd[swings - 1]))
          $fatal(1, "fbar_osc model: short, surplus or unordered swing row in %s", PARAMS);
        swing_xd[swings] = values[0];
        swing_re[swings][0] = values[1];
        swing_im[swings][0] = values[2];
        swing_re[swings][1] = values[3];
        swing_im[swings][1] = values[4];
        swings++;
        continue;
      end
      index = key_index(key);
      if (index < 0)
        $fatal(1, "fbar_osc model: unknown key %s in %s", key, PARAMS);
      if (seen[index])
        $fatal(1, "fbar_osc model: %s given twice in %s", key, PARAMS);
      seen[index] = 1'b1;
      if (key == "f_ref")
        count = $fscanf(fd, "%f\n", f_ref) - 1;
      else if (key == "supply")
        count = $fscanf(fd, "%f\n", vdd_characterised) - 1;
      else if (key == "kelvin")
        count = $fscanf(fd, "%f\n", kelvin) - 1;
      else if (key == "resonator")
        count = $fscanf(fd, "%f %f %f %f %f %f %f\n", lx, cx, rs, c0, lwire, rwire, cpad) - 7;
      else if (key == "wiring")
        count = $fscanf(fd, "%f %f %f %f %f %f %f\n", r_pad, r_bank, r_buffer, c_pad, c_bank,
                        c_gd, c_buffer) - 7;
      else if (key == "amp")
        count = $fscanf(fd, "%f %f %f %f %f %f %f %f\n", amp_re[0], amp_im[0], amp_re[1],
                        amp_im[1], amp_re[2], amp_im[2], amp_re[3], amp_im[3]) - 8;
      else if (key == "amp_op")
        count = $fscanf(fd, "%f %f %f\n", vxg, vxd, vbb) - 3;
      else if (key == "amp_noise")
        count = $fscanf(fd, "%f %f\n", noise_xg, noise_xd) - 2;
      else
        count = $fscanf(fd, "%f %f %f\n", buffer_re, buffer_im, buffer_gain) - 3;
      if (count != 0)
        $fatal(1, "fbar_osc model: short line %s in %s", key, PARAMS);
    end
    $fclose(fd);

    if (seen != '1 || seen_codes != CODES || swings < 2)
      $fatal(1, "fbar_osc model: %s lacks keys (%b) or holds %0d of %0d bank codes or %0d %s",
             PARAMS, seen, seen_codes, CODES, swings, "swing rows");
  endtask

  function automatic int key_index(string key);
    string keys [0:8] = '{"f_ref", "supply", "kelvin", "resonator", "wiring", "amp", "amp_op",
                          "amp_noise", "buffer"};
    for (int index = 0; index < 9; index++)
      if (key == keys[index])
        return index;
    return -1;
  endfunction

  // y = g + jwc from the admittance at f_ref
  function automatic cplx at(real re, real im, real w);
    return admittance(re, im / (2.0 * PI * f_ref), w);
  endfunction

  // y11 (side 0) or y21 (side 1) of the amplifier at swing a on XD, linear between
  // the small-signal point at a = 0 and the swing rows
  function automatic cplx large_signal(int side, real a, real w);
    int entry = 2 * side;
    real a0 = 0.0, re0 = amp_re[entry], im0 = amp_im[entry], share;
    for (int row = 0; row < swings; row++) begin
      if (a <= swing_xd[row]) begin
        share = (a - a0) / (swing_xd[row] - a0);
        return at(re0 + share * (swing_re[row][side] - re0),
                  im0 + share * (swing_im[row][side] - im0), w);
      end
      a0 = swing_xd[row];
      re0 = swing_re[row][side];
      im0 = swing_im[row][side];
    end
    $fatal(1, "fbar_osc model: swing %.4f V beyond the characterised %.4f V", a, a0);
  endfunction

  // die admittance at the pads, the amplifier at swing a on XD (0: small signal)
  function automatic matrix2 die(real f, int code, real a);
    real w = 2.0 * PI * f;
    cplx zero = new(0.0, 0.0);
    matrix2 amp, bank, buffer, gd, pads, total;
    cplx y_buffer;

    amp = new(large_signal(0, a, w), at(amp_re[1], amp_im[1], w),
              large_signal(1, a, w), at(amp_re[3], amp_im[3], w));

    bank = new(at(bank_re[code][0], bank_im[code][0], w), at(bank_re[code][1], bank_im[code][1], w),
               at(bank_re[code][2], bank_im[code][2], w), at(bank_re[code][3], bank_im[code][3], w));
    bank = madd(bank, diagonal(admittance(0.0, c_bank, w), admittance(0.0, c_bank, w)));
    bank = behind(bank, r_bank);

    y_buffer = add(at(buffer_re, buffer_im, w), admittance(0.0, c_buffer, w));
    y_buffer = inv(add(inv(y_buffer), impedance(r_buffer, 0.0, w)));
    buffer = diagonal(zero, y_buffer);

    gd = new(admittance(0.0, c_gd, w), admittance(0.0, -c_gd, w),
             admittance(0.0, -c_gd, w), admittance(0.0, c_gd, w));

    total = behind(madd(madd(amp, bank), madd(buffer, gd)), r_pad);
    pads = diagonal(admittance(0.0, c_pad + cpad, w), admittance(0.0, c_pad + cpad, w));
    return madd(total, pads);
  endfunction

  // Zc: the loop seen by the motional arm, through both bondwires and across C0
  function automatic cplx loop_impedance(real f, int code, real a);
    real w = 2.0 * PI * f;
    matrix2 z = minv(die(f, code, a));
    cplx path = add(scale(impedance(rwire, lwire, w), 2.0),
                    sub(add(z.a11, z.a22), add(z.a12, z.a21)));
    return parallel(path, inv(admittance(0.0, c0, w)));
  endfunction

  function automatic real reactance(real f, int code, real a);
    real w = 2.0 * PI * f;
    cplx zc = loop_impedance(f, code, a);
    return zc.im + w * lx_resonator - 1.0 / (w * cx);
  endfunction

  // frequency at the operating point: the arm's reactance cancels Im Zc
  function automatic real operating_frequency(int code);
    real f0 = f_ref, f1 = f_ref * (1.0 + 1.0e-4);
    real x0 = reactance(f0, code, 0.0), x1, f2;
    for (int step = 0; step < 40; step++) begin
      x1 = reactance(f1, code, 0.0);
      if (x1 == x0)
        $fatal(1, "fbar_osc model: flat reactance at code %0d", code);
      f2 = f1 - x1 * (f1 - f0) / (x1 - x0);
      f0 = f1;
      x0 = x1;
      f1 = f2;
      if ((f1 - f0) < 1.0e-4 && (f0 - f1) < 1.0e-4)
        return f1;
    end
    $fatal(1, "fbar_osc model: no operating frequency at code %0d", code);
  endfunction

  // running frequency and swing on XD: the amplifier's large-signal admittance
  // at the swing where -Re Zc has fallen to Rs
  task automatic running_frequency(input int code, input real f_start, output real f,
                                   output real a);
    real a_max = swing_xd[swings - 1];
    real df = 1.0e3, da = 1.0e-6 * a_max;
    real r0, x0, rf_, xf, ra, xa, det, step_f, step_a;
    cplx zc;
    f = f_start;
    a = 0.5 * a_max;
    for (int step = 0; step < 60; step++) begin
      zc = loop_impedance(f, code, a);
      r0 = zc.re + rs;
      x0 = reactance(f, code, a);
      zc = loop_impedance(f + df, code, a);
      rf_ = (zc.re + rs - r0) / df;
      xf = (reactance(f + df, code, a) - x0) / df;
      zc = loop_impedance(f, code, a - da);
      ra = (r0 - zc.re - rs) / da;
      xa = (x0 - reactance(f, code, a - da)) / da;
      det = rf_ * xa - ra * xf;
      if (det == 0.0)
        $fatal(1, "fbar_osc model: singular swing solve at code %0d", code);
      step_f = (r0 * xa - ra * x0) / det;
      step_a = (rf_ * x0 - r0 * xf) / det;
      // the root lies in 0 < a <= a_max, since the loop starts up at a = 0: halve
      // the way to either end rather than step past it
      f = f - step_f;
      if (a - step_a <= 0.0)
        a = 0.5 * a;
      else if (a - step_a > a_max)
        a = 0.5 * (a + a_max);
      else
        a = a - step_a;
      if (step_f < 1.0e-3 && step_f > -1.0e-3 && step_a < 1.0e-10 && step_a > -1.0e-10)
        return;
    end
    $fatal(1, "fbar_osc model: no running frequency at code %0d below the largest swing %.4f V",
           code, a_max);
  endtask

  // figures of one code
  task automatic evaluate(input int code);
    real w, vdd_now, noise_voltage;
    cplx zc, z_c0, path, gain_g, gain_d, arm_share, y_ext, transfer_g, transfer_d;
    matrix2 z, z_total;

    f_op = operating_frequency(code);
    zc = loop_impedance(f_op, code, 0.0);
    r_negative = -zc.re;
    running_frequency(code, f_op, f_run, amplitude_xd);
    w = 2.0 * PI * f_run;
    compression = $sqrt(magsq(sub(large_signal(1, amplitude_xd, w), at(amp_re[1], amp_im[1], w)))
                        / magsq(sub(at(amp_re[2], amp_im[2], w), at(amp_re[1], amp_im[1], w))));

    // growth from the negative resistance at the operating point
    if (r_negative <= rs)
      $fatal(1, "fbar_osc model: no start-up at code %0d", code);
    t_grow = 2.0 * lx_resonator / (r_negative - rs);

    // swing at XD from the running solve, carried to XG and the arm by the network
    z = minv(die(f_run, code, amplitude_xd));
    gain_g = sub(z.a11, z.a12);
    gain_d = sub(z.a21, z.a22);
    z_c0 = inv(admittance(0.0, c0, w));
    path = add(scale(impedance(rwire, lwire, w), 2.0), sub(add(z.a11, z.a22), add(z.a12, z.a21)));
    arm_share = div(add(z_c0, path), z_c0);
    amplitude_xg = amplitude_xd * $sqrt(magsq(gain_g) / magsq(gain_d));
    amplitude_resonator = amplitude_xg < amplitude_xd ? amplitude_xg : amplitude_xd;
    arm_current = amplitude_xd * $sqrt(magsq(arm_share) / magsq(gain_d));
    vdd_now = VDD - VSS;
    lo_pp = 2.0 * amplitude_xd * buffer_gain;
    if (lo_pp > vdd_now)
      lo_pp = vdd_now;

    // leeson: open-circuit noise across the arm over the arm current, loaded q of Lx
    w = 2.0 * PI * f_op;
    z_c0 = inv(admittance(0.0, c0, w));
    y_ext = inv(add(scale(impedance(rwire, lwire, w), 2.0), z_c0));
    z_total = minv(madd(die(f_op, code, 0.0), coupling(y_ext)));
    transfer_g = mul(mul(z_c0, y_ext), sub(z_total.a11, z_total.a21));
    transfer_d = mul(mul(z_c0, y_ext), sub(z_total.a12, z_total.a22));
    noise_voltage = noise_xg * magsq(transfer_g) + noise_xd * magsq(transfer_d)
                    + 4.0 * BOLTZMANN * kelvin * (rs + 2.0 * rwire);
    phase_noise_dbc = 10.0 * $log10(noise_voltage
                      / (arm_current * 4.0 * PI * lx_resonator * OFFSET) ** 2);
  endtask

  // admittance y between the two ports
  function automatic matrix2 coupling(cplx y);
    matrix2 m = new(y, scale(y, -1.0), scale(y, -1.0), y);
    return m;
  endfunction

  // timed behaviour
  real t_enable, t_change, step_share, xg_step, xd_step, settled_at, grown_at;
  int code_before;
  bit running = 0;

  function automatic real frequency_now();
    return f_run * (1.0 + step_share * STEP_FREQUENCY_PPM * 1.0e-6
                    * $exp(-($realtime * 1.0e-12 - t_change) / SETTLE_FREQUENCY));
  endfunction

  // change of the bank's capacitance on XG and XD, as a share of the msb's from code 0
  function automatic real capacitance_share(int from, int to);
    real msb = bank_im[64][0] + bank_im[64][3] - bank_im[0][0] - bank_im[0][3];
    if (msb == 0.0)
      return 0.0;
    return (bank_im[to][0] + bank_im[to][3] - bank_im[from][0] - bank_im[from][3]) / msb;
  endfunction

  function automatic real envelope_now();
    real t = $realtime * 1.0e-12 - t_enable - BIAS_DELAY;
    real ratio;
    if (t <= 0.0)
      return 0.0;
    ratio = (amplitude_resonator / KICK_V) ** 2 - 1.0;
    return amplitude_resonator / $sqrt(1.0 + ratio * $exp(-2.0 * t / t_grow));
  endfunction

  always @(EN or CODE) begin
    if (EN === 1'b1 && !$isunknown(CODE)) begin
      evaluate(CODE);
      t_change = $realtime * 1.0e-12;
      settled_at = $realtime + 20.0 * SETTLE_FREQUENCY * 1.0e12;
      if (running) begin
        step_share = capacitance_share(code_before, CODE);
      end else begin
        t_enable = t_change;
        grown_at = $realtime + (BIAS_DELAY + 20.0 * t_grow) * 1.0e12;
        step_share = 0.0;
        running = 1;
      end
      xg_step = STEP_XG * step_share;
      xd_step = STEP_XD * step_share;
      code_before = CODE;
    end else begin
      running = 0;
    end
  end

  // node voltages: operating point plus the recovering step
  initial begin
    XG = 0.0;
    XD = 0.0;
    forever begin
      #(10.0e3);
      if (running) begin
        XG = vxg + xg_step * $exp(-($realtime * 1.0e-12 - t_change) / SETTLE_XG);
        XD = vxd + xd_step * $exp(-($realtime * 1.0e-12 - t_change) / SETTLE_XD);
      end else begin
        XG = 0.0;
        XD = 0.0;
      end
    end
  end

  // lo: a square wave about mid-supply with the buffer's swing, low when off; the
  // half period and swing are computed afresh only while they still move, since lo
  // makes most of the events of a trim run
  real t_edge, half_period, swing;
  bit phase;

  initial begin
    LO = 0.0;
    phase = 0;
    forever begin
      if (!running) begin
        LO = 0.0;
        phase = 0;
        @(posedge running);
        t_edge = $realtime;
      end
      if ($realtime < settled_at)
        half_period = 0.5e12 / frequency_now();
      else
        half_period = 0.5e12 / f_run;
      t_edge = t_edge + half_period;
      #(t_edge - $realtime);
      if (running) begin
        phase = !phase;
        if ($realtime < grown_at)
          swing = 2.0 * buffer_gain * amplitude_xd * envelope_now() / amplitude_resonator;
        else
          swing = lo_pp;
        if (swing > lo_pp)
          swing = lo_pp;
        LO = (VDD + VSS) / 2.0 + (phase ? 0.5 : -0.5) * swing;
      end
    end
  end

endmodule
