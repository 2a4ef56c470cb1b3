`timescale 1ns/1ps

module dunlin_bridge #(
  parameter real VDD = -1.0e30,
  parameter real A1 = -1.0e30,
  parameter real POLE1_HZ = -1.0e30,
  parameter real A2 = -1.0e30,
  parameter real POLE2_HZ = -1.0e30,
  parameter real RIN_P = -1.0e30,
  parameter real RIN_N = -1.0e30,
  parameter real RF_P = -1.0e30,
  parameter real RF_N = -1.0e30,
  parameter real CF = -1.0e30,
  parameter real CSUM = -1.0e30,
  parameter real ACD1 = -1.0e30,
  parameter real VOS1 = -1.0e30,
  parameter real NL2 = -1.0e30,
  parameter real NL3 = -1.0e30,
  parameter real NL4 = -1.0e30,
  parameter real NL5 = -1.0e30,
  parameter real NL_SPAN = -1.0e30,
  parameter real EN_WHITE = -1.0e30,
  parameter real FC_HZ = -1.0e30,
  parameter real T_BIAS = -1.0e30,
  parameter real IDD_ON = -1.0e30,
  parameter real IDD_PD = -1.0e30,
  parameter real VOCM = -1.0e30,
  parameter real VOUT_LO = -1.0e30,
  parameter real VOUT_HI = -1.0e30,
  parameter real RSRC = 2500.0,
  parameter real CLOAD = 2.0e-12,
  parameter real STEP = -1.0e30,
  parameter integer SEED = -1,
  parameter integer CHOPPED = 0
) (
  input real avdd,
  input real avss,
  input logic ena,
  input real inp,
  input real inn,
  output real outp,
  output real outn,
  input logic phase_a,
  input logic phase_b
);

  localparam real UNSET = -1.0e30;
  localparam real PI = 3.141592653589793;

  // the output limit bends over about this width at each rail
  localparam real KNEE = 0.025;

  // flicker sections, three per decade from 1 mHz
  localparam real FLICKER_LOW_HZ = 1.0e-3;
  localparam real FLICKER_HIGH_HZ = 1.0e5;
  localparam integer SECTIONS_PER_DECADE = 3;
  localparam integer MAX_SECTIONS = 32;
  localparam integer TICK_WRAP = 1 << 20;

  localparam integer MAX_ITERATIONS = 200;

  real idd;

  real stage1;
  real stage2;
  real node_p;
  real node_n;
  real sump;
  real sumn;

  real a1;
  real a2;
  real c_p;
  real c_n;
  real q_p;
  real q_n;
  real k_p;
  real k_n;
  real share;
  real slope_p;
  real slope_n;
  real drive_p;
  real drive_n;
  real relax_p;
  real relax_n;

  real rise_time;
  logic started;

  // first-stage offset with the chopper's sign; chop_state is 1 in phase A, -1 in phase B
  // and 0 while both choppers are open
  real offset;
  integer chop_state;

  integer seed_state;
  real white_sigma;
  real flicker_total;
  integer sections;
  integer tick;
  real flicker_value [0:MAX_SECTIONS-1];
  real flicker_rho [0:MAX_SECTIONS-1];
  real flicker_drive [0:MAX_SECTIONS-1];
  integer flicker_interval [0:MAX_SECTIONS-1];

  // static nonlinearity

  // excess(y) is the stage-1 input that the open loop needs beyond its linear gain to hold the
  // output difference y at dc. It is placed at the output, where stage 2 makes it: the stage-2
  // state for y is y + A1 A2 excess(y), so the loop suppresses it by its own gain at each
  // harmonic. It is held at its value at NL_SPAN beyond the span that the fit saw, so that the
  // polynomial cannot fold the loop near the rails.
  localparam logic NONLINEAR = NL2 != 0.0 || NL3 != 0.0 || NL4 != 0.0 || NL5 != 0.0;
  localparam real GAIN0 = A1 * A2;

  function real excess(input real y);
    real clamped;
    clamped = y > NL_SPAN ? NL_SPAN : (y < -NL_SPAN ? -NL_SPAN : y);
    excess = clamped * clamped * (NL2 + clamped * (NL3 + clamped * (NL4 + clamped * NL5)));
  endfunction

  function real excess_slope(input real y);
    if (y > NL_SPAN || y < -NL_SPAN)
      excess_slope = 0.0;
    else
      excess_slope = y * (2.0 * NL2 + y * (3.0 * NL3 + y * (4.0 * NL4 + y * 5.0 * NL5)));
  endfunction

  function real excess_bound;
    real s;
    s = NL_SPAN;
    excess_bound = s * s * ((NL2 < 0.0 ? -NL2 : NL2) + s * ((NL3 < 0.0 ? -NL3 : NL3)
                 + s * ((NL4 < 0.0 ? -NL4 : NL4) + s * (NL5 < 0.0 ? -NL5 : NL5))));
  endfunction

  // parameter checks

  task automatic require(input string name, input real value, input real low, input real high);
    if (value == UNSET)
      $fatal(1, "dunlin_bridge %m: parameter %s is not set", name);
    if (!(value >= low && value <= high))
      $fatal(1, "dunlin_bridge %m: parameter %s = %g is outside %g to %g", name, value, low, high);
  endtask

  task automatic check_parameters;
    integer index;

    require("VDD", VDD, 1.0, 6.0);
    require("A1", A1 < 0.0 ? -A1 : A1, 1.0, 1.0e9);
    require("POLE1_HZ", POLE1_HZ, 1.0e-3, 1.0e12);
    require("A2", A2 < 0.0 ? -A2 : A2, 1.0, 1.0e9);
    require("POLE2_HZ", POLE2_HZ, 1.0e-3, 1.0e12);
    require("RIN_P", RIN_P, 1.0, 1.0e12);
    require("RIN_N", RIN_N, 1.0, 1.0e12);
    require("RF_P", RF_P, 1.0, 1.0e12);
    require("RF_N", RF_N, 1.0, 1.0e12);
    require("CF", CF, 1.0e-18, 1.0e-6);
    require("CSUM", CSUM, 0.0, 1.0e-6);
    require("ACD1", ACD1, -0.1, 0.1);
    require("VOS1", VOS1, -0.1, 0.1);
    require("NL2", NL2, -1.0, 1.0);
    require("NL3", NL3, -1.0, 1.0);
    require("NL4", NL4, -1.0, 1.0);
    require("NL5", NL5, -1.0, 1.0);
    require("NL_SPAN", NL_SPAN, 0.0, 2.0 * VDD);
    require("EN_WHITE", EN_WHITE, 0.0, 1.0e-3);
    require("FC_HZ", FC_HZ, 0.0, 1.0e9);
    require("T_BIAS", T_BIAS, 0.0, 1.0);
    require("IDD_ON", IDD_ON, 1.0e-12, 1.0);
    // a powered-down current averaged from a transient can read a little below zero
    require("IDD_PD", IDD_PD, -1.0e-9, 1.0);
    require("VOUT_LO", VOUT_LO, -1.0, VDD + 1.0);
    require("VOUT_HI", VOUT_HI, VOUT_LO + 4.0 * KNEE, VDD + 1.0);
    require("VOCM", VOCM, VOUT_LO, VOUT_HI);
    require("RSRC", RSRC, 0.0, 1.0e12);
    require("CLOAD", CLOAD, 1.0e-18, 1.0e-6);
    require("STEP", STEP, 1.0e-12, 1.0);
    if (SEED < 0)
      $fatal(1, "dunlin_bridge %m: parameter SEED is not set");
    if (CHOPPED != 0 && CHOPPED != 1)
      $fatal(1, "dunlin_bridge %m: parameter CHOPPED = %0d is neither 0 nor 1", CHOPPED);

    // a positive loop gain is what closes Rf as negative feedback
    if (A1 * A2 <= 0.0)
      $fatal(1, "dunlin_bridge %m: A1 = %g and A2 = %g give positive feedback", A1, A2);

    // the stage-2 state must rise with the output, or the loop would have two solutions
    for (index = -100; index <= 100; index = index + 1)
      if (1.0 + GAIN0 * excess_slope(0.01 * index * NL_SPAN) <= 0.0)
        $fatal(1, "dunlin_bridge %m: NL2 to NL5 fold the output at %g V", 0.01 * index * NL_SPAN);
  endtask

  // smooth output limit

  // 36 knees from a rail the bend is below double precision, so the limit is skipped there
  localparam real LINEAR_LO = VOUT_LO + 36.0 * KNEE;
  localparam real LINEAR_HI = VOUT_HI - 36.0 * KNEE;

  function real softplus(input real x);
    softplus = x > 40.0 ? x : $ln(1.0 + $exp(x));
  endfunction

  function real logistic(input real x);
    logistic = 1.0 / (1.0 + $exp(-x));
  endfunction

  function real limit(input real v);
    if (v > LINEAR_LO && v < LINEAR_HI)
      limit = v;
    else
      limit = v - KNEE * softplus((v - VOUT_HI) / KNEE) + KNEE * softplus((VOUT_LO - v) / KNEE);
  endfunction

  function real limit_slope(input real v);
    if (v > LINEAR_LO && v < LINEAR_HI)
      limit_slope = 1.0;
    else
      limit_slope = 1.0 - logistic((v - VOUT_HI) / KNEE) - logistic((VOUT_LO - v) / KNEE);
  endfunction

  // seeded noise

  function real gaussian;
    gaussian = $dist_normal(seed_state, 0, 100000000) * 1.0e-8;
  endfunction

  task automatic setup_noise;
    real top;
    real ratio;
    real frequency;
    real sigma;
    integer index;
    integer interval;

    seed_state = SEED;
    white_sigma = EN_WHITE / $sqrt(2.0 * STEP);

    // sections stop at the Nyquist frequency of the step, so none folds its power into the band
    top = FLICKER_HIGH_HZ < 0.5 / STEP ? FLICKER_HIGH_HZ : 0.5 / STEP;
    ratio = 10.0 ** (1.0 / SECTIONS_PER_DECADE);
    sections = 0;
    if (FC_HZ > 0.0 && EN_WHITE > 0.0 && top > FLICKER_LOW_HZ)
      sections = $rtoi(SECTIONS_PER_DECADE * $log10(top / FLICKER_LOW_HZ) + 1.0e-9) + 1;
    if (sections > MAX_SECTIONS)
      $fatal(1, "dunlin_bridge %m: %0d flicker sections needed", sections);

    // every section carries en^2 fc ln(ratio), so together they give en^2 fc / f
    sigma = EN_WHITE * $sqrt(FC_HZ * $ln(ratio));
    flicker_total = 0.0;
    tick = 0;
    interval = 1;
    for (index = 0; index < sections; index = index + 1) begin
      frequency = FLICKER_LOW_HZ * ratio ** (sections - 1 - index);

      // a slow section is updated every interval steps, a power of two held at or below
      // 0.1 rad per update, so the due sections are always a leading run of the list
      while (interval < TICK_WRAP && 2.0 * PI * frequency * STEP * interval * 2 <= 0.1)
        interval = interval * 2;
      flicker_interval[index] = interval;
      flicker_rho[index] = $exp(-2.0 * PI * frequency * STEP * interval);
      flicker_drive[index] = sigma * $sqrt(1.0 - flicker_rho[index] ** 2);
      flicker_value[index] = sigma * gaussian();
      flicker_total = flicker_total + flicker_value[index];
    end
  endtask

  function real next_noise;
    integer index;
    real value;

    if (EN_WHITE == 0.0) begin
      next_noise = 0.0;
    end else begin
      tick = (tick + 1) % TICK_WRAP;
      index = 0;
      while (index < sections && tick % flicker_interval[index] == 0) begin
        value = flicker_rho[index] * flicker_value[index] + flicker_drive[index] * gaussian();
        flicker_total = flicker_total + value - flicker_value[index];
        flicker_value[index] = value;
        index = index + 1;
      end
      next_noise = white_sigma * gaussian() + flicker_total;
    end
  endfunction

  // coefficients of the exact step

  task setup_steps;
    real tau_p;
    real tau_n;

    a1 = $exp(-2.0 * PI * POLE1_HZ * STEP);
    a2 = $exp(-2.0 * PI * POLE2_HZ * STEP);

    // Each summing node has Cf to the opposite output and CSUM to ground, and sees Rf in
    // parallel with Rin and the source, so node = sum - share * out relaxes with one pole. That
    // pole is faster than the closed loop, so its drive is taken as a ramp over the step
    // (first-order hold). A drive held at its end value moved the closed-loop pole by up to 30%.
    k_p = RF_P / (RF_P + RIN_P + RSRC);
    k_n = RF_N / (RF_N + RIN_N + RSRC);
    share = CF / (CF + CSUM);
    tau_p = (CF + CSUM) * RF_P * (RIN_P + RSRC) / (RF_P + RIN_P + RSRC);
    tau_n = (CF + CSUM) * RF_N * (RIN_N + RSRC) / (RF_N + RIN_N + RSRC);
    c_p = $exp(-STEP / tau_p);
    c_n = $exp(-STEP / tau_n);
    q_p = (1.0 - c_p) * tau_p / STEP;
    q_n = (1.0 - c_n) * tau_n / STEP;

    // summing node against the new opposite output within one step
    slope_p = share + (1.0 - q_p) * (1.0 - k_p - share);
    slope_n = share + (1.0 - q_n) * (1.0 - k_n - share);

    // powered down, outn rests on inp through Rf and Rin, and outp on inn
    relax_p = $exp(-STEP / (CLOAD * (RF_P + RIN_P + RSRC)));
    relax_n = $exp(-STEP / (CLOAD * (RF_N + RIN_N + RSRC)));
  endtask

  // network drive, the level that the node settles to
  function real drive(input real k, input real vin, input real vout);
    drive = k * vin + (1.0 - k - share) * vout;
  endfunction

  // powered down

  task rest(input real vin_p, input real vin_n);
    if (!started) begin
      outn = vin_p;
      outp = vin_n;
    end else begin
      outn = relax_p * outn + (1.0 - relax_p) * vin_p;
      outp = relax_n * outp + (1.0 - relax_n) * vin_n;
    end
    sump = k_p * vin_p + (1.0 - k_p) * outn;
    sumn = k_n * vin_n + (1.0 - k_n) * outp;
    node_p = sump - share * outn;
    node_n = sumn - share * outp;
    drive_p = drive(k_p, vin_p, outn);
    drive_n = drive(k_n, vin_n, outp);

    // stage 1 outputs are both pulled to avdd, and the loop restarts from the resting outputs
    stage1 = 0.0;
    stage2 = outp - outn + GAIN0 * excess(outp - outn);
    idd = IDD_PD;
  endtask

  // active: the loop is solved at the end of each step

  task run(input real vin_p, input real vin_n);
    real base_p;
    real base_n;
    real mid;
    real held;
    real loop;
    real span_p;
    real span_n;
    real low;
    real high;
    real x;
    real x_next;
    real vp;
    real vn;
    real sp;
    real sn;
    real u;
    real h;
    real slope;
    real swing;
    real u_zero;
    real u_slope;
    integer iteration;
    logic converged;

    // summing nodes: sump = slope_p outn + base_p, sumn = slope_n outp + base_n
    base_p = c_p * node_p + (q_p - c_p) * drive_p + (1.0 - q_p) * k_p * vin_p;
    base_n = c_n * node_n + (q_n - c_n) * drive_n + (1.0 - q_n) * k_n * vin_n;
    mid = 0.5 * (avdd + avss);

    // stage poles: stage2' = held + loop * u, u the stage-1 input at the end of the step
    held = a2 * stage2 + (1.0 - a2) * A2 * a1 * stage1;
    loop = (1.0 - a1) * (1.0 - a2) * A1 * A2;

    // u is bounded by the limited outputs, which brackets the root
    span_p = slope_p * (VOUT_HI - VOUT_LO);
    span_n = slope_n * (VOUT_HI - VOUT_LO);
    sp = slope_p * VOUT_LO + base_p;
    sn = slope_n * VOUT_LO + base_n;
    low = held + loop * ((1.0 + 0.5 * ACD1) * sp - (1.0 - 0.5 * ACD1) * (sn + span_n) - ACD1 * mid + offset)
        - GAIN0 * excess_bound();
    high = held + loop * ((1.0 + 0.5 * ACD1) * (sp + span_p) - (1.0 - 0.5 * ACD1) * sn - ACD1 * mid + offset)
         + GAIN0 * excess_bound();

    // closed form while both outputs stay clear of the rails
    u_zero = (1.0 + 0.5 * ACD1) * (slope_p * VOCM + base_p)
           - (1.0 - 0.5 * ACD1) * (slope_n * VOCM + base_n) - ACD1 * mid + offset;
    u_slope = -0.5 * ((1.0 + 0.5 * ACD1) * slope_p + (1.0 - 0.5 * ACD1) * slope_n);
    x = (held + loop * u_zero) / (1.0 - loop * u_slope);
    converged = VOCM + 0.5 * x < LINEAR_HI && VOCM - 0.5 * x < LINEAR_HI
             && VOCM + 0.5 * x > LINEAR_LO && VOCM - 0.5 * x > LINEAR_LO;

    // otherwise newton on h(x) = x + GAIN0 excess(x) - held - loop u(x), with x the output
    // difference before the limit; h rises with slope 1 or more. With the nonlinearity newton
    // starts from the linear solution, which lies close.
    if (!converged || NONLINEAR) begin
      if (!converged)
        x = stage2;
      converged = 0;
      if (x < low || x > high)
        x = 0.5 * (low + high);
    end
    for (iteration = 0; iteration < MAX_ITERATIONS && !converged; iteration = iteration + 1) begin
      vp = VOCM + 0.5 * x;
      vn = VOCM - 0.5 * x;
      sp = slope_p * limit(vn) + base_p;
      sn = slope_n * limit(vp) + base_n;
      u = (1.0 + 0.5 * ACD1) * sp - (1.0 - 0.5 * ACD1) * sn - ACD1 * mid + offset;
      h = x + GAIN0 * excess(x) - held - loop * u;
      slope = 1.0 + GAIN0 * excess_slope(x)
            + 0.5 * loop * ((1.0 + 0.5 * ACD1) * slope_p * limit_slope(vn)
                            + (1.0 - 0.5 * ACD1) * slope_n * limit_slope(vp));
      if (h > 0.0)
        high = x;
      else
        low = x;
      // an exact root has just become a bracket end, where the step would be taken as outside
      x_next = x - h / slope;
      if (h != 0.0 && (x_next <= low || x_next >= high))
        x_next = 0.5 * (low + high);
      converged = (x_next - x) * (x_next - x) <= 1.0e-18 * (1.0 + x * x) || h == 0.0;
      x = x_next;
    end
    if (!converged)
      $fatal(1, "dunlin_bridge %m: loop solution did not converge at %t", $realtime);

    // stage 1 follows from the solved x. Taking u back from the summing nodes would cancel two
    // values near avdd/2 and lift the rounding by the whole loop gain.
    if (loop != 0.0) begin
      u = (x + GAIN0 * excess(x) - held) / loop;
    end else begin
      sp = slope_p * limit(VOCM - 0.5 * x) + base_p;
      sn = slope_n * limit(VOCM + 0.5 * x) + base_n;
      u = (1.0 + 0.5 * ACD1) * sp - (1.0 - 0.5 * ACD1) * sn - ACD1 * mid + offset;
    end

    // both states clamped so that a railed loop cannot wind up
    stage1 = a1 * stage1 + (1.0 - a1) * A1 * u;
    swing = avdd - avss;
    if (stage1 > swing)
      stage1 = swing;
    if (stage1 < -swing)
      stage1 = -swing;
    stage2 = a2 * stage2 + (1.0 - a2) * A2 * stage1;
    swing = 2.0 * (VOUT_HI - VOUT_LO);
    if (stage2 > swing)
      stage2 = swing;
    if (stage2 < -swing)
      stage2 = -swing;

    // outputs, then the feedback network; x is the output difference unless a clamp acted
    if (NONLINEAR)
      x = stage2 - GAIN0 * excess(x);
    else
      x = stage2;
    outp = limit(VOCM + 0.5 * x);
    outn = limit(VOCM - 0.5 * x);
    node_p = base_p + (1.0 - q_p) * (1.0 - k_p - share) * outn;
    node_n = base_n + (1.0 - q_n) * (1.0 - k_n - share) * outp;
    drive_p = drive(k_p, vin_p, outn);
    drive_n = drive(k_n, vin_n, outp);
    sump = node_p + share * outn;
    sumn = node_n + share * outp;
    idd = IDD_ON;
  endtask

  // both choppers open

  // The stage-1 gates and o1 hold their charge and Cc holds stage 2, so the differential loop
  // is open: both stage states and the outputs hold, and only the passive network relaxes on
  // the summing nodes. The charge that the switches inject, the glitch on o1 as it meets the
  // other stage-2 gate at the next phase, and the first stage's common mode are left out.
  task hold(input real vin_p, input real vin_n);
    real next_p;
    real next_n;

    next_p = drive(k_p, vin_p, outn);
    next_n = drive(k_n, vin_n, outp);
    node_p = c_p * node_p + (q_p - c_p) * drive_p + (1.0 - q_p) * next_p;
    node_n = c_n * node_n + (q_n - c_n) * drive_n + (1.0 - q_n) * next_n;
    drive_p = next_p;
    drive_n = next_n;
    sump = node_p + share * outn;
    sumn = node_n + share * outp;
    idd = IDD_ON;
  endtask

  // choppers

  // pd holds both level shifters in phase A, so the phases count only while ena is high
  function integer chopper;
    if (CHOPPED == 0 || ena !== 1'b1)
      chopper = 1;
    else if (phase_a === 1'b1 && phase_b === 1'b0)
      chopper = 1;
    else if (phase_a === 1'b0 && phase_b === 1'b1)
      chopper = -1;
    else if (phase_a === 1'b0 && phase_b === 1'b0)
      chopper = 0;
    else
      $fatal(1, "dunlin_bridge %m: phases a = %b and b = %b at %t", phase_a, phase_b, $realtime);
  endfunction

  // Overlapping phases short the choppers' inputs, so they stop the run whatever ena is. The
  // check waits 1 ps so that two phases changed on one edge are read after both have moved.
  always @(posedge phase_a or posedge phase_b)
    if (CHOPPED != 0) begin
      #0.001;
      if (phase_a === 1'b1 && phase_b === 1'b1)
        $fatal(1, "dunlin_bridge %m: phase_a and phase_b both high at %t", $realtime);
    end

  // enable

  always @(posedge ena)
    rise_time = $realtime * 1.0e-9;

  // update loop

  initial begin : stepping
    real now;
    real noise;

    check_parameters();
    setup_steps();
    setup_noise();
    started = 0;
    rise_time = 0.0;
    offset = VOS1;
    chop_state = 1;
    outp = VOCM;
    outn = VOCM;
    idd = IDD_PD;

    forever begin
      #(STEP * 1.0e9);
      now = $realtime * 1.0e-9;
      if ((avdd - avss - VDD) > 0.01 * VDD || (VDD - avdd + avss) > 0.01 * VDD)
        $fatal(1, "dunlin_bridge %m: supply %g V differs from the corner's %g V", avdd - avss, VDD);
      if (ena !== 1'b0 && ena !== 1'b1)
        $fatal(1, "dunlin_bridge %m: ena is %b at %t", ena, $realtime);

      chop_state = chopper();
      if (ena === 1'b1 && now - rise_time >= T_BIAS && started) begin
        // the noise runs on through a dead state, so that its record stays continuous
        noise = chop_state * next_noise();
        offset = chop_state * VOS1;
        if (chop_state == 0)
          hold(inp, inn);
        else
          run(inp + 0.5 * noise, inn - 0.5 * noise);
      end else begin
        rest(inp, inn);
      end
      started = 1;
    end
  end

endmodule
