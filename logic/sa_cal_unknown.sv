// ============================================================================
// sa_cal_unknown.sv
// Unknown outputs of sa_cal after reset in Icarus
// ============================================================================
`timescale 1ns / 1ps

module sa_cal_unknown;

  localparam int DONE_EDGE = 23;

  logic             clk   = 1'b0;
  logic             rst_n = 1'bx;
  logic [15:0]      dec   = 'x;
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

  // clock
  logic running = 1'b0;

  always #5 if (running) clk = !clk;

  // Decisions are unknown while reset is low, as the amplifiers are not
  // enabled yet, and come from a fixed LFSR after its release.
  logic [15:0] lfsr = 16'hace1;

  always @(posedge clk)
    #2 if (rst_n === 1'b1) begin
      lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[14] ^ lfsr[12] ^ lfsr[3]};
      dec  <= lfsr;
    end else
      dec <= 'x;

  // ----------------------------------------------------------------------------
  // Sampling
  // ----------------------------------------------------------------------------
  // Every output bit seen unknown at any sample once reset was first asserted
  // is counted once.
  wire [161:0] outputs = {cal, cal_done, trim_p, trim_n, half_p, half_n};

  logic [161:0] unknown = '0;
  logic         armed   = 1'b0;
  int           samples = 0;

  task automatic sample(string where);
    logic [161:0] now;

    for (int bit_index = 0; bit_index < 162; bit_index++)
      now[bit_index] = $isunknown(outputs[bit_index]);
    if ((now & ~unknown) != 0)
      $display("unknown at %t (%s): %b", $realtime, where, now);
    unknown |= now;
    samples++;
  endtask

  always @(clk) if (armed) #1 sample("clock edge");

  function automatic int count_ones(logic [161:0] value);
    int total = 0;
    for (int bit_index = 0; bit_index < 162; bit_index++) total += value[bit_index];
    return total;
  endfunction

  task automatic wait_done();
    int edges = 0;
    while (cal_done !== 1'b1 && edges < 2 * DONE_EDGE) begin
      @(posedge clk);
      edges++;
    end
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------
  initial begin
    $timeformat(-9, 1, " ns", 0);

    // power-up reset with the clock stopped low
    #2 rst_n = 1'b0;
    armed = 1'b1;
    #0.5 sample("power-up reset, no clock");
    #20 sample("held reset, no clock");

    // clock started in reset, then calibration
    running = 1'b1;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    wait_done();
    repeat (10) @(posedge clk);

    // reset after calibration, away from any edge
    #3 rst_n = 1'b0;
    #0.5 sample("reset after done");
    repeat (2) @(posedge clk);

    // reset in the middle of the search, while clk is high
    @(negedge clk) rst_n = 1'b1;
    repeat (12) @(posedge clk);
    #1 rst_n = 1'b0;
    #0.5 sample("reset during search");
    repeat (2) @(posedge clk);

    // reset released on a rising edge
    @(posedge clk) rst_n = 1'b1;
    wait_done();
    repeat (4) @(posedge clk);

    // reset with the clock stopped high
    @(posedge clk) running = 1'b0;
    #2 rst_n = 1'b0;
    #0.5 sample("reset, clock stopped high");
    #20 running = 1'b1;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    wait_done();
    repeat (4) @(posedge clk);
    #1;

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", count_ones(unknown));
    $finish;
  end

endmodule
