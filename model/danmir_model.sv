// Real-number model of Danmir with its bench photodiode (1 pF, 100 MOhm).
// The output current is the gain A(i) times the photocurrent i, through one
// pole p(i) taken at the instantaneous current, plus a static second-order
// term k2 (i - Idc)^2. A, p, k2 and Idc come from a table that the fit
// writes from the block simulations of one corner.

`timescale 1ns / 1ps

module danmir_model #(
  parameter TABLE = "danmir_model.tab",
  parameter real STEP_NS = 1.0
) (
  input  real iin,    // photocurrent into in, A
  output real iout    // current sourced at out, A
);

  localparam integer MAX_POINTS = 64;
  localparam real TWO_PI = 6.283185307179586;

  real table_current [0:MAX_POINTS-1];
  real table_gain [0:MAX_POINTS-1];
  real table_pole [0:MAX_POINTS-1];
  integer points;
  real idc;
  real k2;

  bit table_ready = 1'b0;
  real state;    // A(i) i after the pole
  real current;
  real gain;
  real pole;

  // table: one title line, then "Idc k2 points", then "i A p" rows in rising i
  initial begin : read_table
    integer fd, count, row;
    string title;

    fd = $fopen(TABLE, "r");
    if (fd == 0) $fatal(1, "danmir_model: cannot open table %s", TABLE);
    count = $fgets(title, fd);
    if (count == 0) $fatal(1, "danmir_model: %s is empty", TABLE);
    count = $fscanf(fd, "%f %f %d", idc, k2, points);
    if (count != 3) $fatal(1, "danmir_model: %s: no 'Idc k2 points' line", TABLE);
    if (points < 2 || points > MAX_POINTS)
      $fatal(1, "danmir_model: %s: %0d points, need 2 to %0d", TABLE, points, MAX_POINTS);
    for (row = 0; row < points; row = row + 1) begin
      count = $fscanf(fd, "%f %f %f", table_current[row], table_gain[row], table_pole[row]);
      if (count != 3) $fatal(1, "danmir_model: %s: row %0d does not read as 'i A p'", TABLE, row + 1);
      if (table_current[row] <= 0.0 || table_gain[row] <= 0.0 || table_pole[row] <= 0.0)
        $fatal(1, "danmir_model: %s: row %0d holds a value that is not positive", TABLE, row + 1);
      if (row > 0 && table_current[row] <= table_current[row-1])
        $fatal(1, "danmir_model: %s: currents do not rise at row %0d", TABLE, row + 1);
    end
    $fclose(fd);
    table_ready = 1'b1;
  end

  // A and p at the current i: linear in ln(i) between rows, held at the end
  // rows outside the table
  task automatic look_up(input real i, output real gain_at, output real pole_at);
    integer row;
    real fraction;
    if (i <= table_current[0]) begin
      gain_at = table_gain[0];
      pole_at = table_pole[0];
    end else if (i >= table_current[points-1]) begin
      gain_at = table_gain[points-1];
      pole_at = table_pole[points-1];
    end else begin
      row = 0;
      while (table_current[row+1] < i) row = row + 1;
      fraction = $ln(i / table_current[row]) / $ln(table_current[row+1] / table_current[row]);
      gain_at = table_gain[row] + fraction * (table_gain[row+1] - table_gain[row]);
      pole_at = table_pole[row] + fraction * (table_pole[row+1] - table_pole[row]);
    end
  endtask

  // Start settled at the first input, then take one exact step of the pole
  // every STEP_NS with the input held over the step. The #0 reads the input
  // after a bench has driven it at the same time. A photodiode can't source
  // current, so a negative input counts as zero.
  initial begin
    #0;
    wait (table_ready);
    current = iin > 0.0 ? iin : 0.0;
    look_up(current, gain, pole);
    state = gain * current;
    iout = state + k2 * (current - idc) ** 2;
    forever begin
      #(STEP_NS);
      #0;
      if (iin != current) begin
        current = iin > 0.0 ? iin : 0.0;
        look_up(current, gain, pole);
      end
      state = state + (gain * current - state) * (1.0 - $exp(-TWO_PI * pole * STEP_NS * 1e-9));
      iout = state + k2 * (current - idc) ** 2;
    end
  end

endmodule
