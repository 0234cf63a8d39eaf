// Sequencer with one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [2:0] pins,   // clk, rst_n, test
    output logic [8:0] phase   // rst_b fsh_b fpre s0 pha phb inj sar tclk, from bit 8 down
);

  logic rst, fsh;

  sequencer core (
      .clk  (pins[2]),
      .rst_n(pins[1]),
      .test (pins[0]),
      .rst  (rst),
      .fsh  (fsh),
      .fpre (phase[6]),
      .s0   (phase[5]),
      .pha  (phase[4]),
      .phb  (phase[3]),
      .inj  (phase[2]),
      .sar  (phase[1]),
      .tclk (phase[0])
  );

  // d_cosim presents every output as 0 at the operating point. rst and fsh leave inverted and are turned back by
  // XSPICE inverters in the deck, so the operating point sees the sequencer's reset state (both high).
  assign phase[8] = ~rst;
  assign phase[7] = ~fsh;

endmodule
