// ============================================================================
// sa_cal_cosim.sv
// sa_cal with flat ports for d_cosim
// ============================================================================
// vlnggen lists the ports in the order of the Verilated header, which groups
// them by C type, so the pins are packed here into vectors. A d_cosim node
// list starts at the MSB of each vector.
//
// The shim of vlnggen tests a port bit with (1 << i) on an int and passes a
// port to a four-argument macro. It therefore handles ports of at most 32 bits
// (VL_IN, VL_OUT). A wider port is Verilated as VL_OUT64 or VL_OUTW, which
// reads wrong bits or fails to compile. The 162 output bits are therefore
// split into six words of 27 bits. Verilator keeps declaration order within
// one C type, so the words follow one another as declared.

module sa_cal_cosim (
  input  logic [17:0] pins_in,
  output logic [26:0] word0,
  output logic [26:0] word1,
  output logic [26:0] word2,
  output logic [26:0] word3,
  output logic [26:0] word4,
  output logic [26:0] word5
);

  logic             clk;
  logic             rst_n;
  logic [15:0]      dec;
  logic             cal;
  logic             cal_done;
  logic [15:0][3:0] trim_p;
  logic [15:0][3:0] trim_n;
  logic [15:0]      half_p;
  logic [15:0]      half_n;
  logic [161:0]     pins_out;

  sa_cal logic_core (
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

  // inputs: clk rst_n dec0 ... dec15
  assign clk   = pins_in[17];
  assign rst_n = pins_in[16];
  for (genvar lane = 0; lane < 16; lane++) begin : inputs
    assign dec[lane] = pins_in[15 - lane];
  end

  // outputs: cal cal_done trim_p0_0 ... trim_p15_3 trim_n0_0 ... trim_n15_3
  // half_p0 ... half_p15 half_n0 ... half_n15
  assign pins_out[161] = cal;
  assign pins_out[160] = cal_done;
  for (genvar lane = 0; lane < 16; lane++) begin : outputs
    for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : bits
      assign pins_out[159 - 4*lane - bit_index] = trim_p[lane][bit_index];
      assign pins_out[95 - 4*lane - bit_index]  = trim_n[lane][bit_index];
    end
    assign pins_out[31 - lane] = half_p[lane];
    assign pins_out[15 - lane] = half_n[lane];
  end

  assign {word0, word1, word2, word3, word4, word5} = pins_out;

endmodule
