// Real-number model of the four-path KD1S loop, one bit a master period on +out.
module fp_model;

  // TIME BASE
  localparam real    PERIOD = 7.8125e-9;          // master clock, 128 MHz
  localparam integer STEPS  = 32;                 // model steps a period
  localparam real    STEP   = PERIOD / STEPS;
  localparam real    SETTLE = 1.5e-6;             // time before the first bit written
  localparam real    PI     = 3.14159265358979;

  // LOOP VALUES AT RC 1
  real rc         = 1.0;
  real vref       = 0.6;                          // VREFP - VREFN, also full scale
  real rin_kohm   = 20.0;
  real rdac1_kohm = 20.0;
  real c1_pf      = 1.836;
  real rs1_kohm   = 0.0;                          // INT1's series term, about -1/gm of its OTA
  real r2_kohm    = 32.7;
  real c2_pf      = 0.528;
  real rz_kohm    = 9.2;
  real rdac2_kohm = 76.5;
  real rres_kohm  = 2200.0;                       // resonator, INT2's output to INT1's input; 0 for none

  // OTAS
  // Each integrator's closed-loop lag, and the lag of INT2's Rz term, are fitted to step
  // responses with the real loads.
  real gain1_db = 52.0;
  real tau1_ns  = 2.5;
  real gain2_db = 52.0;
  real tau2_ns  = 1.3;
  real tauz_ns  = 0.0;                            // lag of the Rz term, from Cz across Rz

  // WINDOWS AND COMPARATORS
  real gap_ps = 185.0;
  real width_ps  [0:3];                           // window width against nominal
  real rdac1_err [0:3];                           // relative error of the path's Rdac1
  real rdac2_err [0:3];
  real lead_ns   [0:3];                           // comparator sample before its window opens
  real offset_mv [0:3];
  real delay_ns  [0:3];                           // clock to decision at 1 mV
  real regen_ps  [0:3];                           // regeneration time constant

  // NOISE
  // Input-referred white density. It is meant to be sized from a .noise run of the loop's
  // front end, and 0 leaves the noise out.
  real noise_nv = 0.0;

  // RUN
  integer bits = 2048;
  integer seed = 1;
  real    level = 0.0;                            // DC share of full scale
  real    tone_hz = 0.0;
  real    amp = 0.0;                              // tone amplitude, share of full scale
  string  params_file, out_file;

  // DERIVED
  real rin, rdac1 [0:3], c1, rs1, r2, c2, rz, rdac2 [0:3], rres;
  real gain1, gain2, alpha1, alpha2, alphaz, sigma;

  // STATE
  real vc1, u1, v1, vc2, iz, u2, v2, v2_before;
  real vx1, vx2, i1, i2, vin, noise;
  real held [0:3];                                // fed-back bit, +1, -1 or 0 before the first

  // WINDOW TIMING
  real close [0:3];                               // legs off, from the window opening
  real sample_fraction [0:3];
  integer sample_step [0:3];

  integer fd, path, next, index, settle_periods, period, step, late;
  real time_start, time_end, on_end, share, sampled, overdrive, decision;

  function automatic bit set_param(input string name, input real value);
    string base;
    integer k;
    set_param = 1;
    if      (name == "rc")         rc = value;
    else if (name == "vref")       vref = value;
    else if (name == "rin_kohm")   rin_kohm = value;
    else if (name == "rdac1_kohm") rdac1_kohm = value;
    else if (name == "c1_pf")      c1_pf = value;
    else if (name == "rs1_kohm")   rs1_kohm = value;
    else if (name == "r2_kohm")    r2_kohm = value;
    else if (name == "c2_pf")      c2_pf = value;
    else if (name == "rz_kohm")    rz_kohm = value;
    else if (name == "rdac2_kohm") rdac2_kohm = value;
    else if (name == "rres_kohm")  rres_kohm = value;
    else if (name == "gain1_db")   gain1_db = value;
    else if (name == "tau1_ns")    tau1_ns = value;
    else if (name == "gain2_db")   gain2_db = value;
    else if (name == "tau2_ns")    tau2_ns = value;
    else if (name == "tauz_ns")    tauz_ns = value;
    else if (name == "gap_ps")     gap_ps = value;
    else if (name == "noise_nv")   noise_nv = value;
    else begin
      // Per-path names end in the path number, 0 to 3.
      set_param = 0;
      if (name.len() > 1) begin
        k = name[name.len() - 1] - "0";
        base = name.substr(0, name.len() - 2);
        if (k >= 0 && k <= 3) begin
          set_param = 1;
          if      (base == "width_ps")  width_ps[k] = value;
          else if (base == "rdac1_err") rdac1_err[k] = value;
          else if (base == "rdac2_err") rdac2_err[k] = value;
          else if (base == "lead_ns")   lead_ns[k] = value;
          else if (base == "offset_mv") offset_mv[k] = value;
          else if (base == "delay_ns")  delay_ns[k] = value;
          else if (base == "regen_ps")  regen_ps[k] = value;
          else                          set_param = 0;
        end
      end
    end
  endfunction

  function automatic bit finite(input real x);
    finite = (x - x == 0.0);
  endfunction

  task automatic read_params(input string file_name);
    string line, name, extra;
    real value;
    integer file, count, number;
    file = $fopen(file_name, "r");
    if (file == 0) $fatal(1, "fp_model: cannot open %s", file_name);
    number = 0;
    while ($fgets(line, file) != 0) begin
      number = number + 1;
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0 || name.len() == 0 || name[0] == "#") continue;
      if (count != 2 || !finite(value))
        $fatal(1, "fp_model: %s:%0d: expected a name and a number", file_name, number);
      if (!set_param(name, value))
        $fatal(1, "fp_model: %s:%0d: unknown parameter %s", file_name, number, name);
    end
    $fclose(file);
  endtask

  initial begin
    // DEFAULTS
    for (index = 0; index < 4; index = index + 1) begin
      width_ps[index] = 0.0;
      rdac1_err[index] = 0.0;
      rdac2_err[index] = 0.0;
      lead_ns[index] = PERIOD / 2 * 1e9;
      offset_mv[index] = 0.0;
      delay_ns[index] = 0.0;
      regen_ps[index] = 0.0;
    end

    // ARGUMENTS
    if ($value$plusargs("params=%s", params_file)) read_params(params_file);
    void'($value$plusargs("bits=%d", bits));
    void'($value$plusargs("level=%f", level));
    void'($value$plusargs("tone_hz=%f", tone_hz));
    void'($value$plusargs("amp=%f", amp));
    void'($value$plusargs("seed=%d", seed));
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "fp_model: +out=FILE is needed");
    if (bits <= 0) $fatal(1, "fp_model: +bits must be positive");
    if (rc <= 0.0) $fatal(1, "fp_model: rc must be positive");
    if (rres_kohm < 0.0) $fatal(1, "fp_model: rres_kohm must not be negative");
    if (tau1_ns < 0.0 || tau2_ns < 0.0 || tauz_ns < 0.0) $fatal(1, "fp_model: a lag must not be negative");

    // COMPONENTS
    // Resistors and capacitors each move by the square root of the RC factor, so their ratios
    // stay put.
    rin = rin_kohm * 1e3 * $sqrt(rc);
    r2 = r2_kohm * 1e3 * $sqrt(rc);
    rz = rz_kohm * 1e3 * $sqrt(rc);
    rres = rres_kohm * 1e3 * $sqrt(rc);
    c1 = c1_pf * 1e-12 * $sqrt(rc);
    rs1 = rs1_kohm * 1e3 * $sqrt(rc);
    c2 = c2_pf * 1e-12 * $sqrt(rc);
    for (index = 0; index < 4; index = index + 1) begin
      rdac1[index] = rdac1_kohm * 1e3 * $sqrt(rc) * (1.0 + rdac1_err[index]);
      rdac2[index] = rdac2_kohm * 1e3 * $sqrt(rc) * (1.0 + rdac2_err[index]);
      if (gap_ps - width_ps[index] < 0.0)
        $fatal(1, "fp_model: window %0d overlaps the next one", index);
      if (lead_ns[index] <= 0.0 || lead_ns[index] * 1e-9 >= PERIOD)
        $fatal(1, "fp_model: lead of path %0d must lie within one period", index);
      if (delay_ns[index] < 0.0 || regen_ps[index] < 0.0)
        $fatal(1, "fp_model: comparator %0d has a negative delay", index);
    end

    // WINDOW TIMING
    // Times count from the opening of the path's own window.
    for (index = 0; index < 4; index = index + 1) begin
      close[index] = PERIOD - (gap_ps - width_ps[index]) * 1e-12;
      sample_step[index] = $rtoi($ceil((PERIOD - lead_ns[index] * 1e-9) / STEP)) - 1;
      sample_fraction[index] = (PERIOD - lead_ns[index] * 1e-9) / STEP - sample_step[index];
    end

    // CLOSED-LOOP LAGS
    gain1 = 10.0 ** (gain1_db / 20.0);
    gain2 = 10.0 ** (gain2_db / 20.0);
    alpha1 = (tau1_ns > 0.0) ? 1.0 - $exp(-STEP / (tau1_ns * 1e-9)) : 1.0;
    alpha2 = (tau2_ns > 0.0) ? 1.0 - $exp(-STEP / (tau2_ns * 1e-9)) : 1.0;
    alphaz = (tauz_ns > 0.0) ? 1.0 - $exp(-STEP / (tauz_ns * 1e-9)) : 1.0;

    // A held Gaussian sample a step has a one-sided density of 2 sigma^2 STEP at low frequency.
    sigma = noise_nv * 1e-9 / $sqrt(2.0 * STEP);

    fd = $fopen(out_file, "w");
    if (fd == 0) $fatal(1, "fp_model: cannot write %s", out_file);

    // LOOP
    vc1 = 0.0; u1 = 0.0; v1 = 0.0;
    vc2 = 0.0; iz = 0.0; u2 = 0.0; v2 = 0.0;
    noise = 0.0;
    late = 0;
    for (index = 0; index < 4; index = index + 1) held[index] = 0.0;
    settle_periods = $rtoi(SETTLE / PERIOD + 0.5);

    for (period = 0; period < settle_periods + bits; period = period + 1) begin
      path = period % 4;
      next = (period + 1) % 4;
      if (period >= settle_periods) $fdisplay(fd, "%0d", held[path] > 0.0);

      for (step = 0; step < STEPS; step = step + 1) begin
        time_start = step * STEP;
        time_end = time_start + STEP;

        // share of the step with this path's legs connected
        on_end = (close[path] < time_end) ? close[path] : time_end;
        share = (on_end > time_start) ? (on_end - time_start) / STEP : 0.0;

        // INPUT
        if (sigma > 0.0) noise = sigma * $dist_normal(seed, 0, 1000000) / 1e6;
        vin = vref * (level + amp * $sin(2.0 * PI * tone_hz * (period * PERIOD + time_start + STEP / 2))) + noise;

        // INT1
        // The OTA's input sits at v/A, which every resistor current sees.
        vx1 = v1 / gain1;
        i1 = (vin - vx1) / rin - share * (held[path] * vref + vx1) / rdac1[path];
        if (rres > 0.0) i1 = i1 - (v2 + vx1) / rres;
        vc1 = vc1 + i1 / c1 * STEP;
        u1 = (vc1 + rs1 * i1) / (1.0 + 1.0 / gain1);
        v1 = v1 + (u1 - v1) * alpha1;

        // INT2
        vx2 = v2 / gain2;
        i2 = (v1 - vx2) / r2 - share * (held[path] * vref + vx2) / rdac2[path];
        vc2 = vc2 + i2 / c2 * STEP;
        iz = iz + (i2 - iz) * alphaz;
        u2 = (vc2 + rz * iz) / (1.0 + 1.0 / gain2);
        v2_before = v2;
        v2 = v2 + (u2 - v2) * alpha2;

        // NEXT PATH'S COMPARATOR
        // A decision that is not ready when its window opens is lost, because the StrongARM
        // resets then. The NOR latch keeps feeding the path's previous bit, and DOUT carries it.
        if (step == sample_step[next]) begin
          sampled = v2_before + (v2 - v2_before) * sample_fraction[next];
          overdrive = sampled - offset_mv[next] * 1e-3;
          decision = delay_ns[next];
          if (regen_ps[next] > 0.0)
            decision = decision + regen_ps[next] * 1e-3 * $ln(1e-3 / ((overdrive > 0.0 ? overdrive : -overdrive) + 1e-12));
          if (decision < lead_ns[next])
            held[next] = (overdrive > 0.0) ? 1.0 : -1.0;
          else if (period + 1 >= settle_periods && period + 1 < settle_periods + bits)
            late = late + 1;
        end
      end

      if (!(finite(v1) && finite(v2) && finite(vc1) && finite(vc2)))
        $fatal(1, "fp_model: state not finite in period %0d", period);
    end

    $fclose(fd);
    $display("late_decisions = %0d", late);
    $finish;
  end

endmodule
