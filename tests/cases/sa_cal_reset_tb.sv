// ============================================================================
// sa_cal_reset_tb.sv
// Reset and clock-gate test of sa_cal in Icarus
// ============================================================================
`timescale 1ns / 1ps

module sa_cal_reset_tb;

  localparam int DONE_EDGE = 23;

  logic             clk   = 1'b0;
  logic             rst_n = 1'b1;
  logic [15:0]      dec   = 16'hace1;
  logic             cal;
  logic             cal_done;
  logic [15:0][3:0] trim_p;
  logic [15:0][3:0] trim_n;
  logic [15:0]      half_p;
  logic [15:0]      half_n;

  int failures    = 0;
  int gated_edges = 0;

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

  always @(posedge dut.gclk) gated_edges++;

  // Decisions from a fixed LFSR, changed after each edge like the SR latch
  always @(posedge clk)
    #2 dec <= {dec[14:0], dec[15] ^ dec[14] ^ dec[12] ^ dec[3]};

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------
  wire [161:0] outputs = {cal, cal_done, trim_p, trim_n, half_p, half_n};

  task automatic fail(string message);
    failures++;
    $display("FAIL at %t: %s", $realtime, message);
  endtask

  task automatic check_known(string where);
    if ($isunknown(outputs)) fail({where, ": unknown output"});
  endtask

  task automatic check_reset(string where);
    check_known(where);
    if (outputs !== {1'b1, 161'b0}) fail({where, ": outputs not cal alone in reset"});
  endtask

  task automatic check_sides(string where);
    for (int lane = 0; lane < 16; lane++)
      if (trim_p[lane] != 0 && trim_n[lane] != 0)
        fail($sformatf("%s: lane %0d trims on both sides", where, lane));
  endtask

  // Releases reset and counts edges until cal_done, checking every edge.
  task automatic calibrate(string where);
    int edges;
    edges = 0;
    @(negedge clk) rst_n = 1'b1;
    while (!cal_done && edges < 2 * DONE_EDGE) begin
      @(posedge clk) #1;
      edges++;
      check_known(where);
      check_sides(where);
      if (cal !== 1'b1)
        fail($sformatf("%s: cal %b after edge %0d", where, cal, edges));
      @(negedge clk) #1;
      if (cal !== (edges < DONE_EDGE))
        fail($sformatf("%s: cal %b after falling edge %0d", where, cal, edges));
      if (edges >= 7 && edges < DONE_EDGE) begin
        if ((half_p ^ half_n) !== 16'hffff)
          fail($sformatf("%s: not one half unit a lane after edge %0d", where, edges));
      end else if ((half_p | half_n) != 0)
        fail($sformatf("%s: half unit on after edge %0d", where, edges));
    end
    if (edges != DONE_EDGE)
      fail($sformatf("%s: cal_done after %0d edges, not %0d", where, edges, DONE_EDGE));
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------
  logic [161:0] settled;
  int           edges_at_done;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // reset at power-up, before and across clock edges
    #1 rst_n = 1'b0;
    #0.5 check_reset("power-up");
    repeat (3) @(posedge clk) #1 check_reset("held reset");

    calibrate("first run");
    settled = outputs;

    // clock gated and codes held once done
    edges_at_done = gated_edges;
    repeat (10) @(posedge clk) #1;
    if (gated_edges != edges_at_done) fail($sformatf("%0d gated edges after cal_done", gated_edges - edges_at_done));
    if (outputs !== settled) fail("outputs moved after cal_done");

    // asynchronous reset after calibration, away from any edge
    #3 rst_n = 1'b0;
    #0.5 check_reset("reset after done");
    repeat (2) @(posedge clk) #1 check_reset("held reset after done");

    // reset in the middle of the search
    @(negedge clk) rst_n = 1'b1;
    repeat (12) @(posedge clk);
    #3 rst_n = 1'b0;
    #0.5 check_reset("reset during search");
    @(posedge clk) #1 check_reset("held reset during search");

    calibrate("second run");

    $display("sa_cal_reset_tb: failures = %0d", failures);
    $finish;
  end

endmodule
