// Model column driven by a piecewise-linear input from a file, traced to a file.
`timescale 1ns / 1ps

module steps #(parameter real CLOAD = 1.0e-9);
  real vin, vcol, iq, stop, times [$], levels [$], at, level;
  logic mode;
  string pwl, trace;
  integer source, file, fields, point;

  punbuf #(.CLOAD(CLOAD)) dut (.vin(vin), .mode(mode), .vcol(vcol), .iq(iq));

  // input corners, one "time level" pair a line
  initial begin
    if (!$value$plusargs("pwl=%s", pwl) || !$value$plusargs("trace=%s", trace) ||
        !$value$plusargs("stop=%f", stop) || !$value$plusargs("mode=%b", mode))
      $fatal(1, "steps: needs +pwl, +trace, +stop and +mode");
    source = $fopen(pwl, "r");
    if (source == 0) $fatal(1, "steps: cannot read %s", pwl);
    while (!$feof(source)) begin
      fields = $fscanf(source, "%f %f\n", at, level);
      if (fields == 2) begin
        times.push_back(at);
        levels.push_back(level);
      end else if (!$feof(source))
        $fatal(1, "steps: %s: line %0d is not a time and a level", pwl, times.size() + 1);
    end
    $fclose(source);
    if (times.size() < 1) $fatal(1, "steps: %s holds no points", pwl);
    file = $fopen(trace, "w");
    if (file == 0) $fatal(1, "steps: cannot write %s", trace);
    point = 0;
    vin = levels[0];
  end

  always #1 begin
    real now;
    now = $realtime * 1.0e-9;
    while (point < times.size() - 1 && now >= times[point + 1]) point++;
    if (point == times.size() - 1 || now <= times[point])
      vin = levels[point];
    else
      vin = levels[point] + (levels[point + 1] - levels[point]) * (now - times[point]) /
            (times[point + 1] - times[point]);
    $fdisplay(file, "%.9e %.7e %.5e", now, vcol, iq);
    if (now >= stop) begin
      $fclose(file);
      $finish;
    end
  end
endmodule
