// ============================================================================
// sa_cal_bench.sv
// Self-checking bench of sa_cal with amplifier models
// ============================================================================
`timescale 1ns / 1ps

module sa_cal_bench;

  localparam int LANES       = 16;
  localparam int FULL_SCALE  = 15;
  localparam int DONE_EDGE   = 23;   // reset release to cal_done
  localparam int HALF_EDGE   = 7;    // first edge with the half units on
  localparam int AFTER_DONE  = 10;   // edges watched after cal_done
  localparam int RESET_EDGES = 3;
  localparam int MAX_ROWS    = 64;
  localparam int MAX_SHOWN   = 40;

  logic             clk   = 1'b0;
  logic             rst_n = 1'b0;
  logic [15:0]      dec   = '0;
  logic             cal;
  logic             cal_done;
  logic [15:0][3:0] trim_p;
  logic [15:0][3:0] trim_n;
  logic [15:0]      half_p;
  logic [15:0]      half_n;

  sa_cal dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .dec      (dec),
    .cal      (cal),
    .cal_done (cal_done),
    .trim_p   (trim_p),
    .trim_n   (trim_n),
    .half_p   (half_p),
    .half_n   (half_n)
  );

  always #5 clk = !clk;

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------
  int    file;
  real   lsb_mv;
  real   allowance_mv;
  int    case_count;
  int    rows;
  string label;
  int    exact;
  real   offset_mv [LANES];
  int    expected  [LANES];
  real   noise_mv  [MAX_ROWS][LANES];

  task automatic read_or_stop(int count, int wanted, string what);
    if (count != wanted) begin
      $display("stimulus error: %s", what);
      $fatal(1);
    end
  endtask

  // Icarus reads only into static variables, neither into array elements nor
  // into those of an automatic task, where it leaves them unchanged. Every
  // value read is summed, so the runner can compare it with the file.
  real value_read;
  int  code_read;
  real stimulus_sum = 0.0;

  task read_case();
    read_or_stop($fscanf(file, " case %s %d", label, exact), 2, "case line");
    for (int lane = 0; lane < LANES; lane++) begin
      read_or_stop($fscanf(file, " %f %d", value_read, code_read), 2, {label, " offsets"});
      offset_mv[lane] = value_read;
      expected[lane]  = code_read;
      stimulus_sum += value_read + code_read;
    end
    for (int row = 0; row < rows; row++)
      for (int lane = 0; lane < LANES; lane++) begin
        read_or_stop($fscanf(file, " %f", value_read), 1, {label, " noise"});
        noise_mv[row][lane] = value_read;
        stimulus_sum += value_read;
      end
  endtask

  // ----------------------------------------------------------------------------
  // Amplifiers
  // ----------------------------------------------------------------------------
  // Each decision is taken 2 ns after a rising edge from the codes then on the
  // outputs, and is sampled at the next edge, as the SR latch holds it.
  int row;
  int rows_short;

  function automatic real trim_shift_mv(int lane);
    return lsb_mv * (real'(trim_n[lane]) - real'(trim_p[lane])
                     + 0.5 * (real'(half_n[lane]) - real'(half_p[lane])));
  endfunction

  always @(posedge clk) begin
    #2;
    if (row >= rows) rows_short++;
    for (int lane = 0; lane < LANES; lane++)
      dec[lane] <= offset_mv[lane] + trim_shift_mv(lane)
                   + noise_mv[row < rows ? row : rows - 1][lane] > 0.0;
    row++;
  end

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------
  wire [159:0] codes   = {trim_p, trim_n, half_p, half_n};
  wire [161:0] outputs = {cal, cal_done, codes};

  int failures      = 0;
  int lanes_checked = 0;

  task automatic fail(string message);
    failures++;
    if (failures <= MAX_SHOWN) $display("FAIL %s at %t: %s", label, $realtime, message);
  endtask

  task automatic check_edge(int edges);
    if ($isunknown(outputs)) begin
      fail($sformatf("unknown output after edge %0d", edges));
      return;
    end
    if (cal_done !== (edges >= DONE_EDGE))
      fail($sformatf("cal_done %b after edge %0d", cal_done, edges));
    if (cal !== (edges <= DONE_EDGE))
      fail($sformatf("cal %b after rising edge %0d", cal, edges));

    for (int lane = 0; lane < LANES; lane++) begin
      if (trim_p[lane] != 0 && trim_n[lane] != 0)
        fail($sformatf("lane %0d trims on both sides after edge %0d", lane, edges));

      // The half unit sits opposite the trim while the search runs.
      if (edges >= HALF_EDGE && edges < DONE_EDGE) begin
        if (half_p[lane] == half_n[lane])
          fail($sformatf("lane %0d half_p %b half_n %b after edge %0d",
                         lane, half_p[lane], half_n[lane], edges));
        else if ((trim_p[lane] != 0 && !half_n[lane]) || (trim_n[lane] != 0 && !half_p[lane]))
          fail($sformatf("lane %0d half unit on the trim side after edge %0d", lane, edges));
      end else if (half_p[lane] || half_n[lane])
        fail($sformatf("lane %0d half unit on after edge %0d", lane, edges));
    end
  endtask

  // A noisy lane may end one code off where its offset lies near a rounding
  // threshold, so its residual is held to 0.5 LSB plus allowance_mv. A lane
  // at full scale with the residual still on the offset's side is saturated.
  task automatic check_code(int lane);
    int  code;
    real residual_mv;
    real bound_mv;

    code        = int'(trim_p[lane]) - int'(trim_n[lane]);
    residual_mv = offset_mv[lane] + trim_shift_mv(lane);
    bound_mv    = 0.5 * lsb_mv + allowance_mv;
    lanes_checked++;

    if (exact) begin
      if (code != expected[lane])
        fail($sformatf("lane %0d at %.3f LSB ends at %0d, not %0d",
                       lane, offset_mv[lane] / lsb_mv, code, expected[lane]));
    end else if (!(residual_mv <= bound_mv && residual_mv >= -bound_mv)
                 && !(code == FULL_SCALE && residual_mv > 0.0)
                 && !(code == -FULL_SCALE && residual_mv < 0.0))
      fail($sformatf("lane %0d at %.3f LSB ends at %0d, residual %.3f LSB",
                     lane, offset_mv[lane] / lsb_mv, code, residual_mv / lsb_mv));
  endtask

  // ----------------------------------------------------------------------------
  // Calibration runs
  // ----------------------------------------------------------------------------
  task automatic run_case();
    logic [159:0] settled;

    read_case();

    @(negedge clk) rst_n = 1'b0;
    row = 0;
    repeat (RESET_EDGES) @(posedge clk);
    #1 if (outputs !== {1'b1, 161'b0}) fail("outputs not cal alone in reset");

    @(negedge clk) rst_n = 1'b1;
    for (int edges = 1; edges <= DONE_EDGE + AFTER_DONE; edges++) begin
      @(posedge clk) #1;
      check_edge(edges);
      if (edges == DONE_EDGE) settled = codes;
      if (edges > DONE_EDGE && codes !== settled)
        fail($sformatf("codes moved at edge %0d after cal_done", edges));

      @(negedge clk) #1;
      if (cal !== (edges < DONE_EDGE))
        fail($sformatf("cal %b after falling edge %0d", cal, edges));
    end

    for (int lane = 0; lane < LANES; lane++) check_code(lane);
  endtask

  initial begin
    string path;

    $timeformat(-9, 1, " ns", 0);
    rows_short = 0;
    if (!$value$plusargs("stimulus=%s", path)) begin
      $display("stimulus error: no +stimulus=");
      $fatal(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("stimulus error: cannot open %s", path);
      $fatal(1);
    end
    read_or_stop($fscanf(file, " lsb_mv %f allowance_mv %f cases %d rows %d",
                         lsb_mv, allowance_mv, case_count, rows), 4, "header");
    if (rows < 1 || rows > MAX_ROWS) begin
      $display("stimulus error: %0d noise rows", rows);
      $fatal(1);
    end

    for (int number = 0; number < case_count; number++) run_case();
    $fclose(file);

    if (rows_short > 0) fail($sformatf("%0d decisions past the noise rows", rows_short));

    $display("cases = %0d", case_count);
    $display("stimulus_sum = %.6f", stimulus_sum);
    $display("lanes_checked = %0d", lanes_checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
