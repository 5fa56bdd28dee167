// Self-checking testbench of the punbuf model, one run per parameter file
`timescale 1ns / 1ps

module punbuf_check #(
  parameter real CLOAD = 1.0e-9,
  parameter string LOAD = "1 nF"
) (
  output bit done,
  output bit broken,
  output int misses
);

  localparam real STEP = 1.0e-9;
  localparam real BAND = 3.0e-3;
  localparam real FINAL = 0.1e-3;
  localparam real SMALL = 0.5e-3;
  localparam real RELATIVE = 0.01;
  localparam int SAMPLES = 1 << 17;

  // Upper bounds allow half as much again as the weakest drive would take.
  localparam real MARGIN = 1.5;

  real vin = 1.0;
  logic mode = 1'b1;
  real vcol, iq;

  punbuf #(.CLOAD(CLOAD), .STEP(STEP)) dut (.vin(vin), .mode(mode), .vcol(vcol), .iq(iq));

  // parameters of one mode
  function automatic real r_lin(input bit fast);
    return fast ? dut.R_LIN_FAST : dut.R_LIN_ECO;
  endfunction

  function automatic real t_loop(input bit fast);
    if (fast) return dut.T_LOOP_UP_FAST > dut.T_LOOP_DOWN_FAST ? dut.T_LOOP_UP_FAST : dut.T_LOOP_DOWN_FAST;
    return dut.T_LOOP_UP_ECO > dut.T_LOOP_DOWN_ECO ? dut.T_LOOP_UP_ECO : dut.T_LOOP_DOWN_ECO;
  endfunction

  function automatic real t_hold(input bit fast);
    if (fast) return dut.T_HOLD_UP_FAST > dut.T_HOLD_DOWN_FAST ? dut.T_HOLD_UP_FAST : dut.T_HOLD_DOWN_FAST;
    return dut.T_HOLD_UP_ECO > dut.T_HOLD_DOWN_ECO ? dut.T_HOLD_UP_ECO : dut.T_HOLD_DOWN_ECO;
  endfunction

  function automatic real t_rec(input bit fast, input bit up);
    if (fast) return up ? dut.T_REC_UP_FAST : dut.T_REC_DOWN_FAST;
    return up ? dut.T_REC_UP_ECO : dut.T_REC_DOWN_ECO;
  endfunction

  function automatic real r_tail(input bit fast, input bit up);
    if (fast) return up ? dut.R_TAIL_UP_FAST : dut.R_TAIL_DOWN_FAST;
    return up ? dut.R_TAIL_UP_ECO : dut.R_TAIL_DOWN_ECO;
  endfunction

  function automatic real c_lead(input bit fast, input bit up);
    if (fast) return up ? dut.C_LEAD_UP_FAST : dut.C_LEAD_DOWN_FAST;
    return up ? dut.C_LEAD_UP_ECO : dut.C_LEAD_DOWN_ECO;
  endfunction

  function automatic real knee(input bit fast, input bit up);
    if (fast) return up ? dut.KNEE_UP_FAST : dut.KNEE_DOWN_FAST;
    return up ? dut.KNEE_UP_ECO : dut.KNEE_DOWN_ECO;
  endfunction

  function automatic real vos(input bit fast);
    return fast ? dut.VOS_FAST : dut.VOS_ECO;
  endfunction

  function automatic real idle(input bit fast);
    return fast ? dut.IQ_FAST : dut.IQ_ECO;
  endfunction

  function automatic int curve(input bit fast, input bit up);
    if (fast) return up ? dut.UP_FAST : dut.DOWN_FAST;
    return up ? dut.UP_ECO : dut.DOWN_ECO;
  endfunction

  // tables
  function automatic real between(input real x0, input real x1, input real y0, input real y1,
                                  input real x);
    if (x <= x0) return y0;
    if (x >= x1) return y1;
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  function automatic real full_at(input int c, input real v);
    int k;
    for (k = 0; k < dut.PB_DRIVE_COUNT - 2; k++)
      if (v < dut.drive_v[c][k + 1]) break;
    return between(dut.drive_v[c][k], dut.drive_v[c][k + 1], dut.drive_full[c][k],
                   dut.drive_full[c][k + 1], v);
  endfunction

  function automatic real clamp_at(input int c, input real v);
    int k;
    for (k = 0; k < dut.PB_DRIVE_COUNT - 2; k++)
      if (v < dut.drive_v[c][k + 1]) break;
    return between(dut.drive_v[c][k], dut.drive_v[c][k + 1], dut.drive_clamp[c][k],
                   dut.drive_clamp[c][k + 1], v);
  endfunction

  function automatic real boost_at(input int c, input real error);
    int k;
    for (k = 0; k < dut.PB_BOOST_COUNT - 2; k++)
      if (error < dut.boost_e[c][k + 1]) break;
    return between(dut.boost_e[c][k], dut.boost_e[c][k + 1], dut.boost_i[c][k],
                   dut.boost_i[c][k + 1], error);
  endfunction

  function automatic real largest_drive(input int c);
    real largest = 0.0;
    for (int k = 0; k < dut.PB_DRIVE_COUNT; k++)
      if (dut.drive_full[c][k] > largest) largest = dut.drive_full[c][k];
    return largest;
  endfunction

  // The table is linear between its points, so the least drive over a range is at a point
  // inside it or at one of its ends.
  function automatic real least_drive(input int c, input real low, input real high);
    real least, value;
    least = full_at(c, low);
    value = full_at(c, high);
    if (value < least) least = value;
    for (int k = 0; k < dut.PB_DRIVE_COUNT; k++)
      if (dut.drive_v[c][k] > low && dut.drive_v[c][k] < high && dut.drive_full[c][k] < least)
        least = dut.drive_full[c][k];
    return least;
  endfunction

  // Past the knee the lead takes c_lead (slope - knee) from the boost, which leaves the
  // column (I + c_lead knee) / (1 + c_lead / CLOAD).
  function automatic real led(input real full, input real c, input real slope_knee);
    if (full <= CLOAD * slope_knee) return full;
    return (full + c * slope_knee) / (1.0 + c / CLOAD);
  endfunction

  // Time for two lags in series, tau and lag, to leave the given fraction of a step. The loop's
  // response can hold the class-AB pair back by no more than a lag of T_LOOP ahead of it.
  function automatic real two_lags(input real tau, input real lag, input real fraction);
    real low, high, middle, other, remaining;
    other = magnitude(tau - lag) < 1.0e-3 * tau ? 0.999 * tau : lag;
    low = 0.0;
    high = 50.0 * (tau + other);
    repeat (60) begin
      middle = 0.5 * (low + high);
      remaining = (tau * $exp(-middle / tau) - other * $exp(-middle / other)) / (tau - other);
      if (remaining > fraction) low = middle;
      else high = middle;
    end
    return high;
  endfunction

  function automatic real larger(input real a, input real b);
    return a > b ? a : b;
  endfunction

  function automatic real smaller(input real a, input real b);
    return a < b ? a : b;
  endfunction

  function automatic real magnitude(input real a);
    return a < 0.0 ? -a : a;
  endfunction

  // trace of one step
  real trace_t [0:SAMPLES-1];
  real trace_v [0:SAMPLES-1];
  real trace_i [0:SAMPLES-1];
  int count;
  real start, now;

  task automatic abort(input string message);
    $display("error: %s: %s", LOAD, message);
    broken = 1'b1;
    misses++;
    wait (!broken);
  endtask

  task sample;
    now = $realtime * 1.0e-9;
    if ($isunknown(mode)) abort($sformatf("mode is %b at %.4f us", mode, now * 1.0e6));
    if (!(vcol - vcol == 0.0))
      abort($sformatf("vcol is %g at %.4f us", vcol, now * 1.0e6));
    if (!(iq - iq == 0.0)) abort($sformatf("iq is %g at %.4f us", iq, now * 1.0e6));
    if (count >= SAMPLES) abort("trace is full");
    trace_t[count] = now - start;
    trace_v[count] = vcol;
    trace_i[count] = iq;
    count++;
  endtask

  task automatic apply(input real level);
    start = $realtime * 1.0e-9;
    count = 0;
    sample();
    vin = level;
  endtask

  task record(input real duration);
    repeat ($rtoi(duration / STEP) + 1) begin
      #(STEP * 1.0e9);
      sample();
    end
  endtask

  // Stops once the column has stayed within band of target for the quiet time, or at the limit.
  task record_settled(input real target, input real band, input real quiet, input real limit);
    real stop, entered;
    stop = $realtime * 1.0e-9 + limit;
    entered = -1.0;
    while ($realtime * 1.0e-9 < stop && !(entered >= 0.0 && now - entered >= quiet)) begin
      #(STEP * 1.0e9);
      sample();
      if (magnitude(vcol - target) > band) entered = -1.0;
      else if (entered < 0.0) entered = now;
    end
  endtask

  task automatic record_until(input real level, input bit rising, input real limit);
    real stop;
    stop = $realtime * 1.0e-9 + limit;
    do begin
      #(STEP * 1.0e9);
      sample();
    end while ((rising ? vcol < level : vcol > level) && $realtime * 1.0e-9 < stop);
  endtask

  // trace measurements, in s from the step
  function automatic real crossing(input real level, input bit rising);
    for (int k = 0; k < count; k++)
      if (rising ? trace_v[k] >= level : trace_v[k] <= level) begin
        if (k == 0) return 0.0;
        return between(trace_v[k - 1], trace_v[k], trace_t[k - 1], trace_t[k], level);
      end
    return -1.0;
  endfunction

  function automatic real settled(input real target, input real band);
    for (int k = count - 1; k >= 0; k--)
      if (magnitude(trace_v[k] - target) > band)
        return k == count - 1 ? -1.0 : trace_t[k + 1];
    return 0.0;
  endfunction

  function automatic real iq_at(input real time_s);
    for (int k = 0; k < count; k++)
      if (trace_t[k] >= time_s) return trace_i[k];
    return -1.0;
  endfunction

  function automatic real peak_iq;
    real peak = trace_i[0];
    for (int k = 1; k < count; k++)
      if (trace_i[k] > peak) peak = trace_i[k];
    return peak;
  endfunction

  function automatic real departure(input real from);
    real largest = 0.0;
    for (int k = 0; k < count; k++)
      if (magnitude(trace_v[k] - from) > largest) largest = magnitude(trace_v[k] - from);
    return largest;
  endfunction

  // checks
  task automatic check(input string what, input real value, input real low, input real high,
                       input real scale, input string unit);
    bit ok;
    ok = value >= low && value <= high;
    if (!ok) misses++;
    $display("%s %-6s %-42s %10.4f in %10.4f to %10.4f %s", ok ? "ok  " : "MISS", LOAD, what,
             value * scale, low * scale, high * scale, unit);
  endtask

  task automatic check_time(input string what, input real value, input real low,
                            input real high);
    if (value < 0.0) begin
      misses++;
      $display("MISS %-6s %-42s never", LOAD, what);
    end else
      check(what, value, low, high, 1.0e6, "us");
  endtask

  task automatic expect_time(input string what, input real value, input real expected);
    real tolerance;
    tolerance = RELATIVE * expected + 2.0 * STEP;
    check_time(what, value, expected - tolerance, expected + tolerance);
  endtask

  task automatic expect_current(input string what, input real value, input real expected);
    check(what, value, expected * (1.0 - RELATIVE), expected * (1.0 + RELATIVE), 1.0e6, "uA");
  endtask

  // A residual error still sources its class-AB current.
  task automatic expect_idle(input string what, input bit fast, input real target);
    check({what, " idle iq"}, iq, idle(fast) * (1.0 - RELATIVE),
          idle(fast) * (1.0 + RELATIVE) + magnitude(target - vcol) / r_lin(fast), 1.0e6, "uA");
  endtask

  task automatic expect_final(input string what, input real expected);
    check({what, " error"}, vcol - expected, -FINAL, FINAL, 1.0e3, "mV");
  endtask

  function automatic string name(input bit fast);
    return fast ? "fast" : "eco";
  endfunction

  // ---- bounds from the parameter file

  real slew_low, slew_high, settle_low, settle_high;

  // Bounds of a step that starts in mode first and may end in mode second.
  task automatic bounds(input real from, input real to, input bit first, input bit second);
    bit up;
    real swing, low, high, strongest, weakest, lag, tail;
    up = to > from;
    swing = magnitude(to - from);
    low = smaller(from, to);
    high = larger(from, to);
    strongest = 0.0;
    weakest = 1.0;
    lag = 0.0;
    tail = 0.0;
    for (int k = 0; k < 2; k++) begin
      bit fast;
      fast = k == 0 ? first : second;
      strongest = larger(strongest, largest_drive(curve(fast, up)));
      weakest = smaller(weakest, led(least_drive(curve(fast, up), low, high), c_lead(fast, up),
                                     knee(fast, up)));
      lag = larger(lag, 2.0 * t_loop(fast) + 2.0 * STEP);
      tail = larger(tail, t_rec(fast, up) + t_hold(fast) + larger(r_lin(fast), r_tail(fast, up)) *
                    CLOAD * $ln(larger(swing, BAND) / BAND));
    end
    slew_low = 0.9 * swing * CLOAD / strongest;
    slew_high = MARGIN * 0.9 * swing * CLOAD / weakest + lag;
    settle_low = (swing - BAND) * CLOAD / strongest;
    settle_high = MARGIN * swing * CLOAD / weakest + lag + tail;
  endtask

  function automatic real window(input bit first, input bit second);
    return settle_high + 4.0 * larger(r_lin(first), r_lin(second)) * CLOAD;
  endfunction

  // A window ends early once the column has stayed within the final bound for longer than
  // every hold-off and recovery time.
  function automatic real quiet(input bit first, input bit second);
    real longest = 0.0;
    for (int k = 0; k < 2; k++) begin
      bit fast;
      fast = k == 0 ? first : second;
      longest = larger(longest, t_hold(fast) + t_rec(fast, 1'b1) + t_rec(fast, 1'b0) +
                       10.0 * t_loop(fast));
    end
    return longest;
  endfunction

  task automatic bounded_step(input string what, input real to, input bit fast);
    bit up;
    real from, target, level, latest;
    from = vin;
    up = to > from;
    target = to + vos(fast);
    bounds(from, to, fast, fast);

    // A step that leaves the class-AB pair inside its clamp is at worst the class-AB pair alone.
    if (magnitude(to - from) / r_lin(fast) > clamp_at(curve(fast, up), from))
      latest = slew_high;
    else
      latest = two_lags(r_lin(fast) * CLOAD, t_loop(fast), 0.5) + 2.0 * STEP;

    apply(to);
    record_settled(target, FINAL, quiet(fast, fast), window(fast, fast));
    level = 0.5 * (trace_v[0] + target);
    check_time({what, " midpoint"}, crossing(level, up), 0.5 * slew_low / 0.9, latest);
    check_time({what, " settling"}, settled(target, BAND), settle_low, settle_high);
    expect_final({what, " final"}, target);
    expect_idle(what, fast, target);
  endtask

  task automatic full_swing(input real to, input bit fast);
    bit up;
    string what;
    real from, weakest, strongest, target;
    from = vin;
    up = to > from;
    what = {name(fast), up ? " full rise" : " full fall"};
    target = to + vos(fast);
    bounds(from, to, fast, fast);
    weakest = led(least_drive(curve(fast, up), smaller(from, to), larger(from, to)),
                  c_lead(fast, up), knee(fast, up));
    strongest = largest_drive(curve(fast, up));
    apply(to);
    record_settled(target, FINAL, quiet(fast, fast), window(fast, fast));
    check_time({what, " 90 %"}, crossing(trace_v[0] + 0.9 * (target - trace_v[0]), up), slew_low,
               slew_high);
    check_time({what, " settling"}, settled(target, BAND), settle_low, settle_high);
    expect_final({what, " final"}, target);
    expect_idle(what, fast, target);

    // Supply current carries what is sourced into the column, and only the idle current
    // while the column is pulled down.
    if (up)
      check({what, " peak iq"}, peak_iq(), idle(fast) + weakest, idle(fast) + strongest, 1.0e6,
            "uA");
    else
      expect_current({what, " iq at midpoint"},
                     iq_at(crossing(0.5 * (trace_v[0] + target), up)), idle(fast));
  endtask

  task automatic small_step(input real size, input bit fast);
    bit up;
    string what;
    real from, target, error, tau;
    from = vin;
    up = size > 0.0;
    what = $sformatf("%s %.1f mV step", name(fast), size * 1.0e3);
    tau = r_lin(fast) * CLOAD;

    // The step must stay in the class-AB range of both comparators.
    for (int k = 0; k < 2; k++) begin
      if (boost_at(curve(fast, k == 0), magnitude(size)) > 0.01 * magnitude(size) / r_lin(fast))
        abort({what, ": the step reaches the proportional boost"});
      if (magnitude(size) / r_lin(fast) >= clamp_at(curve(fast, k == 0), from))
        abort({what, ": the step would start a slew"});
    end

    target = from + size + vos(fast);
    apply(from + size);
    error = target - vcol;
    record_settled(target, FINAL, quiet(fast, fast), 8.0 * tau);

    check_time({what, " 1/e"}, crossing(target - error * $exp(-1.0), up), tau - 2.0 * STEP,
               two_lags(tau, t_loop(fast), $exp(-1.0)) + 2.0 * STEP);
    expect_final({what, " final"}, target);
  endtask

  task automatic settle(input bit fast, input real band);
    apply(vin);
    record_settled(vin + vos(fast), band, quiet(fast, fast), 20.0 * r_lin(fast) * CLOAD);
  endtask

  task automatic idle_mode_change(input bit fast);
    string what;
    real from, target;
    what = {name(!fast), " to ", name(fast), " at idle"};
    from = vcol;
    target = vin + vos(fast);
    apply(vin);
    mode = fast;
    record_settled(target, FINAL, quiet(fast, !fast),
                   12.0 * larger(r_lin(fast), r_lin(!fast)) * CLOAD);
    check({what, " departure"}, departure(from), 0.0, magnitude(vos(1) - vos(0)) + FINAL,
          1.0e3, "mV");
    expect_final({what, " final"}, target);
    expect_idle(what, fast, target);
  endtask

  task automatic slewing_mode_change(input real to, input bit fast);
    bit up;
    string what;
    real from, target;
    from = vin;
    up = to > from;
    what = {name(!fast), " to ", name(fast), up ? " in a rise" : " in a fall"};
    target = to + vos(fast);
    bounds(from, to, !fast, fast);
    apply(to);
    record_until(0.5 * (from + to), up, slew_high);
    mode = fast;
    record_settled(target, FINAL, quiet(!fast, fast), window(!fast, fast) - trace_t[count - 1]);
    check_time({what, " 90 %"}, crossing(trace_v[0] + 0.9 * (target - trace_v[0]), up), slew_low,
               slew_high);
    check_time({what, " settling"}, settled(target, BAND), settle_low, settle_high);
    expect_final({what, " final"}, target);
    expect_idle(what, fast, target);
  endtask

  task automatic run_bounds;
    real low, high, middle;
    low = 0.2;
    high = dut.VDD - 0.2;
    middle = dut.VDD / 2.0;
    for (int k = 0; k < 2; k++) begin
      bit fast;
      fast = k == 0;
      mode = fast;
      vin = low;
      settle(fast, FINAL);
      expect_final({name(fast), " start final"}, low + vos(fast));
      expect_idle({name(fast), " start"}, fast, low + vos(fast));

      full_swing(high, fast);
      full_swing(low, fast);

      // grey levels
      vin = middle;
      settle(fast, FINAL);
      bounded_step({name(fast), " 50 mV rise"}, middle + 0.05, fast);
      bounded_step({name(fast), " 50 mV fall"}, middle, fast);
      bounded_step({name(fast), " 300 mV rise"}, middle + 0.3, fast);
      bounded_step({name(fast), " 300 mV fall"}, middle, fast);
      bounded_step({name(fast), " 300 mV fall below"}, middle - 0.3, fast);
      bounded_step({name(fast), " 300 mV rise back"}, middle, fast);

      // linear settling
      settle(fast, 0.01 * SMALL);
      small_step(SMALL, fast);
      settle(fast, 0.01 * SMALL);
      small_step(-SMALL, fast);
    end

    // mode changes
    mode = 1'b1;
    vin = middle;
    settle(1'b1, FINAL);
    idle_mode_change(1'b0);
    idle_mode_change(1'b1);
    vin = low;
    settle(1'b1, FINAL);
    slewing_mode_change(high, 1'b0);
    slewing_mode_change(low, 1'b1);
  endtask

  // ---- closed forms of tests/cases/model/slew.svh

  // Full drive of each mode and direction (A). The boost lets go where the class-AB share
  // across R_DC equals the error, 0.1 V before the target in both modes, and a step or two
  // later at the time step.
  localparam real SLEW_UP_FAST = 1.0e-3;
  localparam real SLEW_DOWN_FAST = 2.0e-3;
  localparam real SLEW_UP_ECO = 0.5e-3;
  localparam real SLEW_DOWN_ECO = 0.25e-3;
  localparam real SLEW_RELEASE = 0.1;
  localparam real SLEW_R_FAST = 1.0e3;
  localparam real SLEW_R_ECO = 2.0e3;
  localparam real SLEW_VOS_FAST = 5.0e-3;
  localparam real SLEW_VOS_ECO = -8.0e-3;
  localparam real SLEW_IQ_FAST = 10.0e-6;
  localparam real SLEW_IQ_ECO = 4.0e-6;

  function automatic real slew_current(input bit fast, input bit up);
    if (fast) return up ? SLEW_UP_FAST : SLEW_DOWN_FAST;
    return up ? SLEW_UP_ECO : SLEW_DOWN_ECO;
  endfunction

  function automatic real slew_tau(input bit fast);
    return (fast ? SLEW_R_FAST : SLEW_R_ECO) * CLOAD;
  endfunction

  // After the release the column closes the rest at R_TAIL CLOAD, each mode and direction its own.
  localparam real SLEW_TAIL_UP_FAST = 500.0;
  localparam real SLEW_TAIL_DOWN_FAST = 250.0;
  localparam real SLEW_TAIL_UP_ECO = 1000.0;
  localparam real SLEW_TAIL_DOWN_ECO = 500.0;

  function automatic real slew_tail(input bit fast, input bit up);
    if (fast) return (up ? SLEW_TAIL_UP_FAST : SLEW_TAIL_DOWN_FAST) * CLOAD;
    return (up ? SLEW_TAIL_UP_ECO : SLEW_TAIL_DOWN_ECO) * CLOAD;
  endfunction

  function automatic real slew_vos(input bit fast);
    return fast ? SLEW_VOS_FAST : SLEW_VOS_ECO;
  endfunction

  function automatic real slew_idle(input bit fast);
    return fast ? SLEW_IQ_FAST : SLEW_IQ_ECO;
  endfunction

  // 1 V step: a ramp at the full drive to 0.1 V short of the target, then the tail
  task automatic slew_step(input real to, input bit fast);
    bit up;
    string what;
    real from, sign, current, target, released, tail;
    from = vin;
    up = to > from;
    sign = up ? 1.0 : -1.0;
    what = {name(fast), up ? " 1 V rise" : " 1 V fall"};
    current = slew_current(fast, up);
    target = to + slew_vos(fast);
    released = (1.0 - SLEW_RELEASE) * CLOAD / current;
    apply(to);
    record(released + 9.0 * slew_tau(fast));
    expect_time({what, " to 0.5 V"}, crossing(from + slew_vos(fast) + sign * 0.5, up),
                0.5 * CLOAD / current);
    tail = 0.5 * SLEW_RELEASE;
    expect_time({what, " tail 1/e"}, crossing(target - sign * tail * $exp(-1.0), up) -
                crossing(target - sign * tail, up), slew_tail(fast, up));
    expect_final({what, " final"}, target);
    expect_current({what, " idle iq"}, iq, slew_idle(fast));
    if (up)
      expect_current({what, " peak iq"}, peak_iq(), slew_idle(fast) + current);
    else
      expect_current({what, " iq at 0.5 V"}, iq_at(crossing(from + slew_vos(fast) - 0.5, up)),
                     slew_idle(fast));
  endtask

  // The offset moves by 13 mV, below the slewing threshold, so the column follows
  // e^(-t / tau) of the new mode.
  task automatic slew_idle_mode_change(input bit fast);
    bit up;
    string what;
    real from, target, error;
    what = {name(!fast), " to ", name(fast), " at idle"};
    target = vin + slew_vos(fast);
    from = vcol;
    error = target - from;
    up = error > 0.0;
    apply(vin);
    mode = fast;
    record(9.0 * slew_tau(fast));
    expect_time({what, " 1/e"}, crossing(target - error * $exp(-1.0), up),
                slew_tau(fast));
    expect_final({what, " final"}, target);
    expect_current({what, " idle iq"}, iq, slew_idle(fast));
  endtask

  // The mode changes 0.3 V into a 1 V step, and the column goes on at the new drive.
  task automatic slew_mode_change(input real to, input bit fast);
    bit up;
    string what;
    real from, sign, target, changed;
    from = vin;
    up = to > from;
    sign = up ? 1.0 : -1.0;
    what = {name(!fast), " to ", name(fast), up ? " in a rise" : " in a fall"};
    target = to + slew_vos(fast);
    apply(to);
    record_until(from + slew_vos(!fast) + sign * 0.3, up, 0.3 * CLOAD / slew_current(!fast, up) +
                 10.0 * STEP);
    mode = fast;
    changed = trace_t[count - 1];
    record(9.0 * slew_tau(fast) + 9.0 * slew_tau(!fast));
    expect_time({what, " change at 0.3 V"}, changed, 0.3 * CLOAD / slew_current(!fast, up));
    expect_time({what, " to 0.5 V"}, crossing(from + slew_vos(!fast) + sign * 0.5, up),
                0.3 * CLOAD / slew_current(!fast, up) + 0.2 * CLOAD / slew_current(fast, up));
    expect_final({what, " final"}, target);
  endtask

  task automatic run_slew;
    for (int k = 0; k < 2; k++) begin
      bit fast;
      fast = k == 0;
      mode = fast;
      vin = 1.0;
      apply(1.0);
      record(9.0 * slew_tau(fast));
      slew_step(2.0, fast);
      slew_step(1.0, fast);
    end
    mode = 1'b1;
    apply(1.0);
    record(9.0 * slew_tau(1'b1));
    slew_idle_mode_change(1'b0);
    slew_idle_mode_change(1'b1);
    slew_mode_change(2.0, 1'b0);
    slew_mode_change(1.0, 1'b1);
  endtask

  // ---- closed forms of tests/cases/model/exponential.svh

  // No boost and a class-AB share above every error, so each step is e^(-t / R_LIN CLOAD).
  localparam real EXPONENTIAL_R_FAST = 1.0e3;
  localparam real EXPONENTIAL_R_ECO = 3.0e3;
  localparam real EXPONENTIAL_IQ_FAST = 10.0e-6;
  localparam real EXPONENTIAL_IQ_ECO = 4.0e-6;

  task automatic exponential_step(input real to, input bit fast);
    bit up;
    string what;
    real from, error, tau, idle_iq;
    from = vin;
    up = to > from;
    what = $sformatf("%s %.1f mV step", name(fast), (to - from) * 1.0e3);
    tau = (fast ? EXPONENTIAL_R_FAST : EXPONENTIAL_R_ECO) * CLOAD;
    idle_iq = fast ? EXPONENTIAL_IQ_FAST : EXPONENTIAL_IQ_ECO;
    apply(to);
    error = to - vcol;
    record(12.0 * tau);
    expect_time({what, " 1/e"}, crossing(to - error * $exp(-1.0), up), tau);
    expect_time({what, " 1/e^2"}, crossing(to - error * $exp(-2.0), up), 2.0 * tau);
    expect_final({what, " final"}, to);
    expect_current({what, " idle iq"}, iq, idle_iq);
    if (up) expect_current({what, " peak iq"}, peak_iq(), idle_iq + error * CLOAD / tau);
  endtask

  task automatic run_exponential;
    for (int k = 0; k < 2; k++) begin
      bit fast;
      fast = k == 0;
      mode = fast;
      vin = 1.0;
      apply(1.0);
      record(12.0 * (fast ? EXPONENTIAL_R_FAST : EXPONENTIAL_R_ECO) * CLOAD);
      exponential_step(2.0, fast);
      exponential_step(1.0, fast);
      exponential_step(1.0005, fast);
      exponential_step(1.0, fast);
    end
  endtask

  // ---- run

  always @(mode)
    if ($isunknown(mode)) abort($sformatf("mode is %b at %.4f us", mode, $realtime * 1.0e-3));

  string suite, inject;

  // Faults for the tests of this bench: an unknown mode or a NaN input 1 us into the run.
  initial
    if ($value$plusargs("inject=%s", inject)) begin
      #1000.5;
      if (inject == "mode_x") mode = 1'bx;
      else if (inject == "mode_z") mode = 1'bz;
      else if (inject == "vin_nan") vin = $sqrt(-1.0);
      else abort({"unknown fault ", inject});
    end

  initial begin
    #0.5;
    if (!$value$plusargs("check=%s", suite)) abort("needs +check=bounds, slew or exponential");

    // Icarus 13 matches a string case item wrongly, so the suite is chosen by if.
    if (suite == "bounds") run_bounds();
    else if (suite == "slew") run_slew();
    else if (suite == "exponential") run_exponential();
    else abort({"unknown check ", suite});
    done = 1'b1;
  end

endmodule

module tb_punbuf;
  bit heavy_done, light_done, heavy_broken, light_broken;
  int heavy_misses, light_misses;

  punbuf_check #(.CLOAD(1.0e-9), .LOAD("1 nF")) heavy (
    .done(heavy_done), .broken(heavy_broken), .misses(heavy_misses)
  );
  punbuf_check #(.CLOAD(100.0e-12), .LOAD("100 pF")) light (
    .done(light_done), .broken(light_broken), .misses(light_misses)
  );

  initial begin
    fork
      wait (heavy_done && light_done);
      wait (heavy_broken || light_broken);
      #10_000_000;
    join_any
    if (heavy_done && light_done && heavy_misses + light_misses == 0) begin
      $display("PASS");
    end else begin
      if (!(heavy_done && light_done || heavy_broken || light_broken))
        $display("error: the checks did not finish within 10 ms");
      $display("FAIL");
    end
    $finish(0);
  end
endmodule
