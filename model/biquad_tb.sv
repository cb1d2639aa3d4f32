// Testbench of the real-number model. It loads the block parameters named by +params, then runs one of:
//   +mode=f0           f0 and q as the transistor benches define them: bp's peak, and lp's gain there over 1 kHz
//   +mode=integrator   int1's gain and phase into its bp node at f0/2, f0 and 2 f0
//   +mode=thd          THD at lp for +freq (Hz) and +amp (A peak)
// and prints "name = value" lines. Any unreadable or missing parameter stops the run with an error.

`timescale 1ns / 1ps

module biquad_tb;
  localparam real Pi = 3.14159265358979;
  localparam real Settle = 60e-6;

  logic clk = 1'b0;
  logic reset = 1'b1;
  real iin = 0.0, v_in = 0.0;
  real lp, bp, v_bp;
  real dt = 1e-9;
  int  loaded = 0;

  biquad_model dut (.clk, .reset, .iin, .lp, .bp);
  integrator_model chain (.clk, .reset, .v_hp(v_in), .v_bp);

  always #0.5 clk = ~clk;

  // parameters
  task automatic fail(input string message);
    $display("model error: %s", message);
    $fatal(1);
  endtask

  // each parameter goes to every instance of its block: int1, gma and the bp node also sit in the integrator chain
  task automatic set(input string block, input string field, input int index, input real value);
    if (block == "op1") begin dut.op1.set(field, index, value); chain.op1.set(field, index, value); end
    else if (block == "op2") dut.op2.set(field, index, value);
    else if (block == "hp") dut.hp.set(field, index, value);
    else if (block == "bp") begin dut.bpn.set(field, index, value); chain.bpn.set(field, index, value); end
    else if (block == "gmr") dut.gmr.set(field, index, value);
    else if (block == "gma") begin dut.gma.set(field, index, value); chain.gma.set(field, index, value); end
    else if (block == "gmb") dut.gmb.set(field, index, value);
    else if (block == "int1a") begin dut.int1a.set(field, index, value); chain.int1a.set(field, index, value); end
    else if (block == "int1b") dut.int1b.set(field, index, value);
    else if (block == "int2a") dut.int2a.set(field, index, value);
    else if (block == "int2b") dut.int2b.set(field, index, value);
    else if (block == "ref") dut.reference.set(field, index, value);
    else if (block == "x1") dut.x1.set(field, index, value);
    else if (block == "x2") dut.x2.set(field, index, value);
    else fail({"unknown block ", block});
  endtask

  task automatic set_dt;
    string blocks[14] = '{"op1", "op2", "hp", "bp", "ref", "gmr", "gma", "gmb", "int1a", "int1b", "int2a", "int2b", "x1", "x2"};
    foreach (blocks[k]) set(blocks[k], "dt", 0, dt);
  endtask

  task automatic load(input string file);
    int fd, count, index, dot;
    string name, block, field, line;
    real value;
    fd = $fopen(file, "r");
    if (fd == 0) fail({"cannot open ", file});
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      if (line.len() < 2 || line[0] == 8'h23) continue;
      index = 0;
      count = $sscanf(line, "%s %d %f", name, index, value);
      if (count == 3 && name.len() > 6 && name.substr(name.len() - 6, name.len() - 1) == ".curve") begin
        set(name.substr(0, name.len() - 7), "curve", index, value);
        continue;
      end
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) fail({"unreadable line: ", line});
      dot = -1;
      for (int k = 0; k < name.len(); k++) if (name[k] == 8'h2E) dot = k;
      if (dot < 1) fail({"unreadable name: ", name});
      block = name.substr(0, dot - 1);
      field = name.substr(dot + 1, name.len() - 1);
      if (block == "model" && field == "dt") dt = value;
      else set(block, field, 0, value);
      loaded++;
    end
    $fclose(fd);
    set_dt();
  endtask

  task automatic check(input string name, input real value);
    if (!(value > 0.0) || value != value) fail({"parameter missing or not positive: ", name});
  endtask

  task automatic check_loaded;
    check("op1.b", dut.op1.b); check("op1.a0", dut.op1.a0); check("op1.slew", dut.op1.slew);
    check("op1.tau_z", dut.op1.tau_z); check("op1.tau_p", dut.op1.tau_p);
    check("op2.b", dut.op2.b); check("op2.a0", dut.op2.a0); check("op2.slew", dut.op2.slew);
    check("op2.tau_z", dut.op2.tau_z); check("op2.tau_p", dut.op2.tau_p);
    check("hp.c", dut.hp.c); check("bp.c", dut.bpn.c); check("ref.c", dut.reference.c);
    check("x1.c", dut.x1.c); check("x2.c", dut.x2.c);
    check("gmr.g", dut.gmr.g); check("gma.g", dut.gma.g); check("gmb.g", dut.gmb.g);
    check("int1a.g", dut.int1a.g); check("int1b.g", dut.int1b.g); check("int2a.g", dut.int2a.g);
    check("int2b.g", dut.int2b.g);
    check("gmr.tau", dut.gmr.tau); check("gma.tau", dut.gma.tau); check("gmb.tau", dut.gmb.tau);
    check("int1a.tau", dut.int1a.tau); check("int1b.tau", dut.int1b.tau); check("int2a.tau", dut.int2a.tau);
    check("int2b.tau", dut.int2b.tau);
    if (!(dut.hp.low < 0.0 && dut.hp.high > 0.0 && dut.bpn.low < 0.0 && dut.bpn.high > 0.0 &&
          dut.op1.low < 0.0 && dut.op1.high > 0.0 && dut.op2.low < 0.0 && dut.op2.high > 0.0 &&
          dut.hp.high < 1.0e3 && dut.bpn.high < 1.0e3))
      fail("a rail is missing or on the wrong side");
    if (dut.gmr.points < 8 || dut.gma.points < 8 || dut.gmb.points < 8 || dut.int1a.points < 8 ||
        dut.int1b.points < 8 || dut.int2a.points < 8 || dut.int2b.points < 8)
      fail("a large-signal curve is missing");
  endtask

  // stimulus and measurement

  task automatic restart;
    reset = 1'b1;
    iin = 0.0;
    v_in = 0.0;
    @(posedge clk);
    @(posedge clk);
    reset = 1'b0;
  endtask

  // The window holds exactly a whole number of periods: the frequency is moved to fit the time step.
  function automatic real snap(input real frequency, input int periods);
    return periods / ($rtoi(periods / (frequency * dt) + 0.5) * dt);
  endfunction

  // gains of lp and bp to a small sine on iin, each fitted as a sin + b cos over the window after the settling time;
  // the model is linear at 1 nA, so the window need not hold a whole period
  task automatic gains(input real frequency, input real span, output real lp_gain, output real bp_gain);
    real w, t, amp, s, c, ss, cc, sc, ys, yc, bs, bc, det, lre, lim, bre, bim;
    int settle, window;
    amp = 1e-9;
    w = 2.0 * Pi * frequency;
    settle = $rtoi(Settle / dt);
    window = $rtoi(span / dt);
    ss = 0.0; cc = 0.0; sc = 0.0; ys = 0.0; yc = 0.0; bs = 0.0; bc = 0.0;
    restart();
    for (int n = 0; n < settle + window; n++) begin
      t = n * dt;
      s = $sin(w * t);
      iin = amp * s;
      @(posedge clk);
      if (n >= settle) begin
        c = $cos(w * t);
        ss += s * s;
        cc += c * c;
        sc += s * c;
        ys += lp * s;
        yc += lp * c;
        bs += bp * s;
        bc += bp * c;
      end
    end
    det = ss * cc - sc * sc;
    lre = ys * cc - yc * sc;
    lim = yc * ss - ys * sc;
    bre = bs * cc - bc * sc;
    bim = bc * ss - bs * sc;
    lp_gain = $sqrt(lre * lre + lim * lim) / det / amp;
    bp_gain = $sqrt(bre * bre + bim * bim) / det / amp;
  endtask

  // f0 where bp's gain peaks: a parabola in log frequency through ln(gain) at three points 5% apart, starting at the
  // ideal w0 = sqrt(A_G1 A_G2 B1 B2) and moved onto its vertex until the move is below 1e-5; q is lp's gain at f0 over
  // its gain at 1 kHz
  task automatic find_f0;
    real h, centre, move, lp_gain, bp_gain, low, middle, high, curve, lp_f0, bp_f0, gain1k, unused;
    int steps;
    h = $ln(1.05);
    centre = $sqrt(dut.int1a.g / dut.gmr.g * dut.int2a.g / dut.gma.g * dut.op1.b * dut.op2.b) / (2.0 * Pi);
    move = 1.0;
    steps = 0;
    while ($abs(move) > 1e-5) begin
      if (steps == 10) fail("f0 search did not converge");
      gains(centre * $exp(-h), 1.0 / centre, lp_gain, bp_gain);
      low = $ln(bp_gain);
      gains(centre, 1.0 / centre, lp_gain, bp_gain);
      middle = $ln(bp_gain);
      gains(centre * $exp(h), 1.0 / centre, lp_gain, bp_gain);
      high = $ln(bp_gain);
      curve = low - 2.0 * middle + high;
      if (curve >= 0.0) fail("bp has no peak near the search point");
      move = h * (low - high) / (2.0 * curve);
      if ($abs(move) > 2.0 * h) move = (move > 0.0 ? 2.0 : -2.0) * h;
      centre = centre * $exp(move);
      if (centre < 5e3 || centre > 500e3) fail("f0 search left 5 kHz to 500 kHz");
      steps++;
    end
    gains(centre, 1.0 / centre, lp_f0, bp_f0);
    gains(1e3, 100e-6, gain1k, unused);
    $display("f0_khz = %.5f", centre / 1e3);
    $display("f0_steps = %0d", steps);
    $display("q = %.5f", lp_f0 / gain1k);
    $display("gain1k = %.6f", gain1k);
    $display("bp_peak = %.6f", bp_f0);
  endtask

  // int1 alone: v(bp)/v(hp); a cosine start leaves the op-amp's integral with no DC term
  task automatic integrator_point(input real frequency, output real gain, output real phase);
    real w, t, amp, sum_re, sum_im, re, im;
    int settle, window;
    amp = 1e-4;
    w = 2.0 * Pi * frequency;
    settle = $rtoi(Settle / dt);
    window = $rtoi(4 / (frequency * dt) + 0.5);
    sum_re = 0.0;
    sum_im = 0.0;
    restart();
    for (int n = 0; n < settle + window; n++) begin
      t = n * dt;
      v_in = amp * $cos(w * t);
      @(posedge clk);
      if (n >= settle) begin
        sum_re += v_bp * $cos(w * t);
        sum_im -= v_bp * $sin(w * t);
      end
    end
    re = 2.0 * sum_re / window / amp;
    im = 2.0 * sum_im / window / amp;
    gain = $sqrt(re * re + im * im);
    phase = $atan2(im, re) * 180.0 / Pi;
  endtask

  task automatic integrator;
    real gain, phase;
    real frequencies[3] = '{25e3, 50e3, 100e3};
    foreach (frequencies[k]) begin
      integrator_point(snap(frequencies[k], 4), gain, phase);
      $display("integrator_%0d_gain = %.6f", $rtoi(frequencies[k]), gain);
      $display("integrator_%0d_phase_deg = %.4f", $rtoi(frequencies[k]), phase);
    end
  endtask

  // THD at lp, harmonics 2 to 9, over the last period after at least two periods and the settling time
  task automatic thd(input real frequency, input real amp);
    real w, t, phase, c[10], s[10], harmonics, fundamental, hp_min, hp_max;
    int settle, window;
    frequency = snap(frequency, 1);
    w = 2.0 * Pi * frequency;
    window = $rtoi(1.0 / (frequency * dt) + 0.5);
    settle = $rtoi(Settle / dt);
    if (settle < 2 * window) settle = 2 * window;
    for (int k = 0; k < 10; k++) begin
      c[k] = 0.0;
      s[k] = 0.0;
    end
    restart();
    hp_min = 0.0;
    hp_max = 0.0;
    for (int n = 0; n < settle + window; n++) begin
      t = n * dt;
      iin = amp * $sin(w * t);
      @(posedge clk);
      if (dut.v_hp < hp_min) hp_min = dut.v_hp;
      if (dut.v_hp > hp_max) hp_max = dut.v_hp;
      if (n >= settle) begin
        for (int k = 1; k < 10; k++) begin
          phase = k * w * t;
          c[k] += lp * $cos(phase);
          s[k] += lp * $sin(phase);
        end
      end
    end
    harmonics = 0.0;
    for (int k = 2; k < 10; k++) harmonics += c[k] * c[k] + s[k] * s[k];
    fundamental = $sqrt(c[1] * c[1] + s[1] * s[1]);
    $display("lp_peak_ua = %.5f", 2.0 * fundamental / window * 1e6);
    $display("thd_pct = %.5f", 100.0 * $sqrt(harmonics) / fundamental);
    $display("hp_min_v = %.5f", hp_min);
    $display("hp_max_v = %.5f", hp_max);
  endtask

  initial begin
    string file, mode;
    real frequency, amp;
    if (!$value$plusargs("params=%s", file)) fail("no +params file");
    if (!$value$plusargs("mode=%s", mode)) fail("no +mode");
    load(file);
    check_loaded();
    if (mode == "f0") find_f0();
    else if (mode == "integrator") integrator();
    else if (mode == "thd") begin
        if (!$value$plusargs("freq=%f", frequency) || !$value$plusargs("amp=%f", amp)) fail("thd needs +freq and +amp");
        thd(frequency, amp);
      end
    else fail({"unknown mode ", mode});
    $display("model_done = 1");
    $finish;
  end
endmodule
