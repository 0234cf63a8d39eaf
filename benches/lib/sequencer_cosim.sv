// Sequencer with one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [2:0] pins,   // clk, rst_n, test
    output logic [7:0] phase   // rst_b fsh fpre s0 pha phb inj sar, from bit 7 down
);

  logic rst;

  sequencer core (
      .clk  (pins[2]),
      .rst_n(pins[1]),
      .test (pins[0]),
      .rst  (rst),
      .fsh  (phase[6]),
      .fpre (phase[5]),
      .s0   (phase[4]),
      .pha  (phase[3]),
      .phb  (phase[2]),
      .inj  (phase[1]),
      .sar  (phase[0])
  );

  // d_cosim presents every output as 0 at the operating point. rst leaves inverted and is turned back by an
  // XSPICE inverter in the deck, so the operating point sees the sequencer's reset state (rst high).
  assign phase[7] = ~rst;

endmodule
