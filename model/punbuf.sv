// Real-number model of the punbuf column buffer, for panel-level simulation.
// Small errors settle through the class-AB pair at R_LIN CLOAD and each boost's proportional range
// from the DC sweep. A large error slews the column at the full drive, less the slope lead, until a
// recovery time after OUT passes INP. From that release the column closes the rest of the error
// at R_TAIL CLOAD of its direction, until the input or the mode changes.

`timescale 1ns / 1ps

`define PB_TIME(name, value) \
  localparam real name = value; \
  initial if (!(name > 0.0)) \
    $fatal(1, "%s:%0d: %s must be a positive time, found %g", `__FILE__, `__LINE__, `"name`", name);

`define PB_POSITIVE(name, value) \
  localparam real name = value; \
  initial if (!(name > 0.0)) \
    $fatal(1, "%s:%0d: %s must be positive, found %g", `__FILE__, `__LINE__, `"name`", name);

`define PB_VALUE(name, value) \
  localparam real name = value; \
  initial if (name != name) \
    $fatal(1, "%s:%0d: %s is not a number", `__FILE__, `__LINE__, `"name`");

`define PB_TABLE_SIZE(drive_count, boost_count) \
  localparam int PB_DRIVE_COUNT = drive_count; \
  localparam int PB_BOOST_COUNT = boost_count; \
  initial if (PB_DRIVE_COUNT < 2 || PB_DRIVE_COUNT > PB_POINTS || PB_BOOST_COUNT < 2 || \
              PB_BOOST_COUNT > PB_POINTS) \
    $fatal(1, "%s:%0d: a table holds 2 to %0d points", `__FILE__, `__LINE__, PB_POINTS);

`define PB_DRIVE(curve, index, column, full, clamp) \
  initial begin \
    if (index < 0 || index >= PB_DRIVE_COUNT) \
      $fatal(1, "%s:%0d: drive point %0d is outside 0 to %0d", `__FILE__, `__LINE__, index, \
             PB_DRIVE_COUNT - 1); \
    if (!(full >= 0.0) || !(clamp >= 0.0)) \
      $fatal(1, "%s:%0d: drive point %0d has a negative current", `__FILE__, `__LINE__, index); \
    drive_v[curve][index] = column; \
    drive_full[curve][index] = full; \
    drive_clamp[curve][index] = clamp; \
    drive_seen[curve][index] = 1'b1; \
  end

`define PB_BOOST(curve, index, error, current) \
  initial begin \
    if (index < 0 || index >= PB_BOOST_COUNT) \
      $fatal(1, "%s:%0d: boost point %0d is outside 0 to %0d", `__FILE__, `__LINE__, index, \
             PB_BOOST_COUNT - 1); \
    if (!(current >= 0.0)) \
      $fatal(1, "%s:%0d: boost point %0d has a negative current", `__FILE__, `__LINE__, index); \
    boost_e[curve][index] = error; \
    boost_i[curve][index] = current; \
    boost_seen[curve][index] = 1'b1; \
  end

`ifndef PUNBUF_PARAMS
`define PUNBUF_PARAMS "params_tt.svh"
`endif

module punbuf #(
  parameter real CLOAD = 1.0e-9,
  parameter real STEP = 1.0e-9
) (
  input  real  vin,
  input  logic mode,
  output real  vcol,
  output real  iq
);

  // full drive against column voltage, boost against error
  localparam int PB_POINTS = 80;

  localparam int UP_FAST = 0, DOWN_FAST = 1, UP_ECO = 2, DOWN_ECO = 3;

  real drive_v [0:3][0:PB_POINTS-1];
  real drive_full [0:3][0:PB_POINTS-1];
  real drive_clamp [0:3][0:PB_POINTS-1];
  bit drive_seen [0:3][0:PB_POINTS-1];
  real boost_e [0:3][0:PB_POINTS-1];
  real boost_i [0:3][0:PB_POINTS-1];
  bit boost_seen [0:3][0:PB_POINTS-1];

  `include `PUNBUF_PARAMS

  // linear interpolation, flat past the ends
  function automatic real interpolate(input real x0, input real x1, input real y0,
                                      input real y1, input real x);
    if (x <= x0) return y0;
    if (x >= x1) return y1;
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  // interval k with v[k] <= column < v[k+1], by bisection
  function automatic int drive_interval(input int curve, input real column);
    int low, high, middle;
    low = 0;
    high = PB_DRIVE_COUNT - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (column < drive_v[curve][middle]) high = middle;
      else low = middle;
    end
    return low;
  endfunction

  function automatic real drive_at(input int curve, input real column, input bit clamp);
    int k;
    k = drive_interval(curve, column);
    if (clamp)
      return interpolate(drive_v[curve][k], drive_v[curve][k + 1], drive_clamp[curve][k],
                         drive_clamp[curve][k + 1], column);
    return interpolate(drive_v[curve][k], drive_v[curve][k + 1], drive_full[curve][k],
                       drive_full[curve][k + 1], column);
  endfunction

  // past the last point the boost keeps its last slope
  function automatic real boost_at(input int curve, input real error);
    int low, high, middle, last;
    last = PB_BOOST_COUNT - 1;
    if (error >= boost_e[curve][last])
      return boost_i[curve][last] + (error - boost_e[curve][last]) *
             (boost_i[curve][last] - boost_i[curve][last - 1]) /
             (boost_e[curve][last] - boost_e[curve][last - 1]);
    low = 0;
    high = last;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (error < boost_e[curve][middle]) high = middle;
      else low = middle;
    end
    return interpolate(boost_e[curve][low], boost_e[curve][high], boost_i[curve][low],
                       boost_i[curve][high], error);
  endfunction

  // slope lead
  // The lead capacitor feeds the comparator a current that grows with the column slope above
  // the knee, and the boost loses that current times the driver gain (the lead's c_lead).
  // It acts only once its node has charged to a diode drop, which takes a swing of v_on.
  function automatic real lead(input real class_ab, input real demand, input real c_lead,
                               input real knee, input bit active);
    real slope, boost;
    slope = (class_ab + demand) / CLOAD;
    if (!active || slope <= knee)
      return demand;
    slope = (class_ab + demand + c_lead * knee) / (CLOAD + c_lead);
    boost = demand - c_lead * (slope - knee);
    return boost > 0.0 ? boost : 0.0;
  endfunction

  // parameters of the present mode
  real r_lin, r_dc, t_loop_up, t_loop_down, vos, i_idle, t_hold_up, t_hold_down, t_boost_up, t_boost_down;
  real t_wind_up, t_wind_down;
  real c_lead_up, c_lead_down, knee_up, knee_down, v_on_up, v_on_down, t_rec_up, t_rec_down;
  real r_tail_up, r_tail_down;
  int table_up, table_down;

  // an unknown MODE keeps the last known mode, and is reported
  bit fast;

  task automatic select_mode();
    if (mode === 1'b1 || mode === 1'b0) fast = mode;
    if (fast) begin
      r_lin = R_LIN_FAST; r_dc = R_DC_FAST; t_loop_up = T_LOOP_UP_FAST;
      t_loop_down = T_LOOP_DOWN_FAST; vos = VOS_FAST;
      i_idle = IQ_FAST; t_hold_up = T_HOLD_UP_FAST; t_hold_down = T_HOLD_DOWN_FAST;
      t_boost_up = T_BOOST_UP_FAST; t_boost_down = T_BOOST_DOWN_FAST;
      t_wind_up = T_WIND_UP_FAST; t_wind_down = T_WIND_DOWN_FAST;
      c_lead_up = C_LEAD_UP_FAST; c_lead_down = C_LEAD_DOWN_FAST;
      knee_up = KNEE_UP_FAST; knee_down = KNEE_DOWN_FAST;
      v_on_up = V_ON_UP_FAST; v_on_down = V_ON_DOWN_FAST;
      t_rec_up = T_REC_UP_FAST; t_rec_down = T_REC_DOWN_FAST;
      r_tail_up = R_TAIL_UP_FAST; r_tail_down = R_TAIL_DOWN_FAST;
      table_up = UP_FAST; table_down = DOWN_FAST;
    end else begin
      r_lin = R_LIN_ECO; r_dc = R_DC_ECO; t_loop_up = T_LOOP_UP_ECO;
      t_loop_down = T_LOOP_DOWN_ECO; vos = VOS_ECO;
      i_idle = IQ_ECO; t_hold_up = T_HOLD_UP_ECO; t_hold_down = T_HOLD_DOWN_ECO;
      t_boost_up = T_BOOST_UP_ECO; t_boost_down = T_BOOST_DOWN_ECO;
      t_wind_up = T_WIND_UP_ECO; t_wind_down = T_WIND_DOWN_ECO;
      c_lead_up = C_LEAD_UP_ECO; c_lead_down = C_LEAD_DOWN_ECO;
      knee_up = KNEE_UP_ECO; knee_down = KNEE_DOWN_ECO;
      v_on_up = V_ON_UP_ECO; v_on_down = V_ON_DOWN_ECO;
      t_rec_up = T_REC_UP_ECO; t_rec_down = T_REC_DOWN_ECO;
      r_tail_up = R_TAIL_UP_ECO; r_tail_down = R_TAIL_DOWN_ECO;
      table_up = UP_ECO; table_down = DOWN_ECO;
    end
  endtask

  // curve checks
  initial begin
    #0;
    for (int curve = 0; curve < 4; curve++) begin
      for (int k = 0; k < PB_DRIVE_COUNT; k++) begin
        if (!drive_seen[curve][k])
          $fatal(1, "%s: drive table %0d has no point %0d", `PUNBUF_PARAMS, curve, k);
        if (k > 0 && !(drive_v[curve][k] > drive_v[curve][k - 1]))
          $fatal(1, "%s: drive table %0d does not rise at point %0d", `PUNBUF_PARAMS, curve, k);
      end
      for (int k = 0; k < PB_BOOST_COUNT; k++) begin
        if (!boost_seen[curve][k])
          $fatal(1, "%s: boost table %0d has no point %0d", `PUNBUF_PARAMS, curve, k);
        if (k > 0 && !(boost_e[curve][k] > boost_e[curve][k - 1]))
          $fatal(1, "%s: boost table %0d does not rise at point %0d", `PUNBUF_PARAMS, curve, k);
      end
    end
  end

  // column state
  int drive;          // +1 slewing up, -1 slewing down, 0 linear
  int tail;           // direction of the last release, 0 once the input or mode has changed
  bit passed;         // OUT has passed INP while slewing
  real passed_at, now, error, error_seen, class_ab, boost_up, boost_down, hold_up, hold_down;
  real clamp_up, clamp_down, full_up, full_down, column_current, slope, lead_up, lead_down;
  real last_up, last_down, tail_vin;
  bit wind_up, wind_down, tail_fast;
  bit started;

  initial begin
    drive = 0;
    tail = 0;
    passed = 0;
    fast = 1;
    hold_up = 0.0;
    hold_down = 0.0;
    started = 0;
    slope = 0.0;
    lead_up = 0.0;
    lead_down = 0.0;
    last_up = 0.0;
    last_down = 0.0;
    wind_up = 0;
    wind_down = 0;
    vcol = 0.0;
    iq = 0.0;
    forever begin
      #(STEP * 1.0e9);
      now = $realtime * 1.0e-9;
      if (mode !== 1'b0 && mode !== 1'b1)
        $error("punbuf: MODE is %b at %0t, the last mode is kept", mode, $realtime);
      select_mode();

      // settled start at the first input
      if (!started) begin
        vcol = vin + vos;
        error_seen = 0.0;
        started = 1;
      end

      // the tail ends once the input or the mode moves
      if (tail != 0 && (vin != tail_vin || fast != tail_fast)) tail = 0;

      // class-AB clamp and full boost at this column voltage
      clamp_up = drive_at(table_up, vcol, 1'b1);
      clamp_down = drive_at(table_down, vcol, 1'b1);
      full_up = drive_at(table_up, vcol, 1'b0) - clamp_up;
      full_down = drive_at(table_down, vcol, 1'b0) - clamp_down;
      if (full_up < 0.0) full_up = 0.0;
      if (full_down < 0.0) full_down = 0.0;

      // input stage
      // It integrates INP - OUT into the class-AB current over the response time of the side
      // that conducts, so the drop OUT - COL across Rc lags the column error. A comparator
      // held off while its error stood past threshold has wound up, and in the first burst
      // after the hold the drop lags by the wind-up time instead.
      error = vin + vos - vcol;
      if (drive == 1)
        error_seen = clamp_up * r_dc;
      else if (drive == -1)
        error_seen = -clamp_down * r_dc;
      else if (tail != 0)
        error_seen = error;
      else if (error_seen > 0.0)
        error_seen = lagged(error_seen, error, wind_up ? t_wind_up : t_loop_up);
      else
        error_seen = lagged(error_seen, error, wind_down ? t_wind_down : t_loop_down);

      // slewing starts once the class-AB pair alone would pass its clamp
      if (drive == 0 && tail == 0 && error_seen / r_lin > clamp_up && hold_up <= 0.0) begin
        drive = 1;
        passed = 0;
      end else if (drive == 0 && tail == 0 && -error_seen / r_lin > clamp_down &&
                   hold_down <= 0.0) begin
        drive = -1;
        passed = 0;
      end

      // While slewing, OUT sits ahead of the column by the drop of the clamp current across Rc.
      // Once it passes INP the input stage needs the recovery time to pull its gates off their
      // clamps.
      if (drive == 1 && !passed && error < error_seen) begin
        passed = 1;
        passed_at = now;
      end else if (drive == -1 && !passed && -error < -error_seen) begin
        passed = 1;
        passed_at = now;
      end
      // At the release OUT has come back to INP, and the tail of this direction begins.
      if (drive != 0 && passed && now - passed_at >= (drive == 1 ? t_rec_up : t_rec_down)) begin
        if (drive == 1) begin
          hold_down = t_hold_down;
          wind_down = 1;
        end else begin
          hold_up = t_hold_up;
          wind_up = 1;
        end
        tail = drive;
        tail_vin = vin;
        tail_fast = fast;
        drive = 0;
        error_seen = error;
      end

      // lead nodes charge with the column slope past the knee
      lead_up = lead_up + (slope - knee_up) * STEP;
      lead_up = lead_up < 0.0 ? 0.0 : lead_up > v_on_up ? v_on_up : lead_up;
      lead_down = lead_down + (-slope - knee_down) * STEP;
      lead_down = lead_down < 0.0 ? 0.0 : lead_down > v_on_down ? v_on_down : lead_down;

      // column current
      boost_up = 0.0;
      boost_down = 0.0;
      if (drive == 1) begin
        class_ab = clamp_up;
        boost_up = lead(class_ab, full_up, c_lead_up, knee_up, lead_up >= v_on_up);
      end else if (drive == -1) begin
        class_ab = -clamp_down;
        boost_down = lead(clamp_down, full_down, c_lead_down, knee_down, lead_down >= v_on_down);
      end else if (tail != 0) begin
        // The bursts and the Rc tail that follow a release are lumped into one exponential.
        class_ab = error / (tail == 1 ? r_tail_up : r_tail_down);
      end else begin
        class_ab = error_seen / r_lin;
        if (class_ab > clamp_up) class_ab = clamp_up;
        if (class_ab < -clamp_down) class_ab = -clamp_down;
        // each comparator's proportional range, from the DC sweep of column current, reached
        // through the comparator and driver's own lag
        if (hold_up <= 0.0 && error_seen > 0.0)
          boost_up = lead(class_ab, min_real(full_up, boost_at(table_up, error_seen)),
                          c_lead_up, knee_up, lead_up >= v_on_up);
        if (hold_down <= 0.0 && error_seen < 0.0)
          boost_down = lead(-class_ab, min_real(full_down, boost_at(table_down, -error_seen)),
                            c_lead_down, knee_down, lead_down >= v_on_down);
        boost_up = lagged(last_up, boost_up, t_boost_up);
        boost_down = lagged(last_down, boost_down, t_boost_down);
      end

      // wind-up ends with the burst
      if (wind_up && hold_up <= 0.0 && last_up > 1.0e-6 && boost_up <= 1.0e-6) wind_up = 0;
      if (wind_down && hold_down <= 0.0 && last_down > 1.0e-6 && boost_down <= 1.0e-6)
        wind_down = 0;
      last_up = drive == 0 ? boost_up : 0.0;
      last_down = drive == 0 ? boost_down : 0.0;
      column_current = class_ab + boost_up - boost_down;
      slope = column_current / CLOAD;
      vcol = vcol + slope * STEP;

      // refractory hold
      if (hold_up > 0.0) hold_up = hold_up - STEP;
      if (hold_down > 0.0) hold_down = hold_down - STEP;

      // supply current: idle plus what is sourced into the column
      iq = i_idle + (column_current > 0.0 ? column_current : 0.0);
    end
  end

  function automatic real lagged(input real last, input real target, input real lag);
    if (STEP >= lag) return target;
    return last + (target - last) * STEP / lag;
  endfunction

  function automatic real min_real(input real a, input real b);
    return a < b ? a : b;
  endfunction

endmodule
