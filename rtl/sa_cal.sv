// ============================================================================
// sa_cal.sv
// Power-up offset search for the 16 sense amplifiers
// ============================================================================

// ----------------------------------------------------------------------------
// Integrated clock gate
// ----------------------------------------------------------------------------
module sa_cal_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gclk
);

  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gclk = clk & enable_latched;

endmodule

// ----------------------------------------------------------------------------
// Search
// ----------------------------------------------------------------------------
// Amplifier 2k reads bit k of copy 1 and amplifier 2k+1 bit k of copy 2.
module sa_cal (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [15:0]      dec,
  output logic             cal,
  output logic             cal_done,
  output logic [15:0][3:0] trim_p,
  output logic [15:0][3:0] trim_n,
  output logic [15:0]      half_p,
  output logic [15:0]      half_n
);

  localparam int         LANES     = 16;
  localparam logic [4:0] LAST_EDGE = 5'd20;   // step start after the LSB step

  // reset synchroniser
  logic [1:0] sync;
  logic       reset_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign reset_sync_n = sync[1];

  // clock gate
  logic gclk;

  sa_cal_clock_gate clock_gate (
    .clk    (clk),
    .enable (!cal_done),
    .gclk   (gclk)
  );

  // sequencer
  // cycle counts gated edges from the start of the sign step. Each step is
  // four edges, and the first edge of a step changes the code. The count
  // stops with cal_done as well, so a clock that still runs cannot restart
  // the search.
  logic [4:0] cycle;
  logic [2:0] step;
  logic [1:0] phase;
  logic       search;

  assign step  = cycle[4:2];
  assign phase = cycle[1:0];

  always_ff @(posedge gclk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      cycle    <= '0;
      search   <= 1'b0;
      cal_done <= 1'b0;
    end else if (!cal_done) begin
      cycle <= cycle + 5'd1;
      if (cycle == 5'd4)      search <= 1'b1;
      if (cycle == LAST_EDGE) begin
        search   <= 1'b0;
        cal_done <= 1'b1;
      end
    end

  // cal is high from reset and falls only at a falling clk edge. The macro
  // gates its windows with cal, so it must never move while clk is high: a
  // late fall at the done edge would reopen the word line for part of a pulse.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) cal <= 1'b1;
    else        cal <= !cal_done;

  // magnitude bit under trial in each step
  function automatic logic [3:0] trial_bit(logic [2:0] number);
    case (number)
      3'd1:    return 4'b1000;
      3'd2:    return 4'b0100;
      3'd3:    return 4'b0010;
      3'd4:    return 4'b0001;
      default: return 4'b0000;
    endcase
  endfunction

  logic [3:0] decided;
  logic [3:0] trial;

  assign decided = trial_bit(step - 3'd1);
  assign trial   = trial_bit(step);

  // lanes
  logic [LANES-1:0]      sign_p;
  logic [LANES-1:0][3:0] magnitude;
  logic [LANES-1:0][1:0] votes;

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    logic keep;

    // The bit stays when the majority still leans the way of the sign.
    assign keep = votes[lane][1] == sign_p[lane];

    always_ff @(posedge gclk or negedge reset_sync_n)
      if (!reset_sync_n) begin
        sign_p[lane]    <= 1'b0;
        magnitude[lane] <= 4'b0000;
        votes[lane]     <= 2'b00;
      end else begin
        // The decision at a step start still belongs to the old code.
        if (phase == 2'd0) votes[lane] <= 2'b00;
        else               votes[lane] <= votes[lane] + {1'b0, dec[lane]};

        // The sign is taken with the third vote, one edge before the step
        // start, while the magnitude is still zero. A trim output then never
        // sees its sign and its first trial bit change together.
        if (cycle == 5'd3)
          sign_p[lane] <= votes[lane][1] | (votes[lane][0] & dec[lane]);

        if (phase == 2'd0)
          magnitude[lane] <= (magnitude[lane] & ~decided)
                           | (keep ? decided : 4'b0000)
                           | trial;
      end

    // outputs
    assign trim_p[lane] = sign_p[lane] ? magnitude[lane] : 4'b0000;
    assign trim_n[lane] = sign_p[lane] ? 4'b0000 : magnitude[lane];
    assign half_p[lane] = search & !sign_p[lane];
    assign half_n[lane] = search &  sign_p[lane];
  end

endmodule
