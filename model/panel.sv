// 480 columns of the punbuf model behind a 10-bit gamma ladder, for panel-level run times.
`timescale 1ns / 1ps

module panel #(
  parameter int COLUMNS = 480,
  parameter real CLOAD = 1.0e-9,
  parameter real STEP = 1.0e-9
);
  real vin [0:COLUMNS-1];
  real vcol [0:COLUMNS-1];
  real iq [0:COLUMNS-1];
  logic [9:0] code [0:COLUMNS-1];
  logic [9:0] previous [0:COLUMNS-1];
  logic mode;

  for (genvar c = 0; c < COLUMNS; c++) begin : column
    punbuf #(.CLOAD(CLOAD), .STEP(STEP)) dut (.vin(vin[c]), .mode(mode), .vcol(vcol[c]),
                                             .iq(iq[c]));
  end

  // Resistor-string DAC shared by the columns. The taps follow an example gamma of 2.2
  // between 0.2 V and VDD - 0.2 V, not the curve of any product.
  real tap [0:1023];

  initial
    for (int level = 0; level < 1024; level++)
      tap[level] = 0.2 + (column[0].dut.VDD - 0.4) * (level / 1023.0) ** 2.2;

  integer seed = 1;
  integer lines, worst_column;
  real line_time, error, worst;

  // Every eighth column swings between the ends of the ladder on every line, half of
  // them up and half down, and the others take random grey codes.
  task automatic next_codes(input int line);
    for (int c = 0; c < COLUMNS; c++) begin
      previous[c] = code[c];
      if (c % 8 == 0)
        code[c] = ((c / 8 + line) % 2) ? 10'd1023 : 10'd0;
      else
        code[c] = $unsigned($random(seed)) % 1024;
      vin[c] = tap[code[c]];
    end
  endtask

  initial begin
    if (!$value$plusargs("mode=%b", mode) || !$value$plusargs("line_time=%f", line_time) ||
        !$value$plusargs("lines=%d", lines))
      $fatal(1, "panel: needs +mode, +line_time and +lines");
    if (mode !== 1'b0 && mode !== 1'b1) $fatal(1, "panel: mode is %b", mode);
    if (!(line_time > 10.0 * STEP)) $fatal(1, "panel: line time %g s is too short", line_time);

    // The model starts settled on the first input it sees, so the preset codes are held
    // over its first step. Lines begin half a nanosecond off the model's steps to avoid a
    // race between a new code and the step that reads it.
    #0.5;
    next_codes(0);
    #(STEP * 1.0e9);
    $display("start");
    $fflush;

    for (int line = 1; line <= lines; line++) begin
      next_codes(line);
      #(line_time * 1.0e9);

      // worst column at line end
      worst = -1.0;
      for (int c = 0; c < COLUMNS; c++) begin
        if (!(vcol[c] - vcol[c] == 0.0))
          $fatal(1, "panel: column %0d is %g at line %0d", c, vcol[c], line);
        error = vcol[c] > vin[c] ? vcol[c] - vin[c] : vin[c] - vcol[c];
        if (error > worst) begin
          worst = error;
          worst_column = c;
        end
      end
      if (mode !== 1'b0 && mode !== 1'b1) $fatal(1, "panel: mode is %b", mode);
      $display("line %0d worst %.4f mV column %0d code %0d to %0d", line, worst * 1.0e3,
               worst_column, previous[worst_column], code[worst_column]);
      $fflush;
    end
    $finish;
  end
endmodule
