// Frame sequencer of the rimpix pixel channel: twenty 10 ns cycles a frame.
`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic test,     // injection strobe in every frame while high
    output logic rst,      // CSA reset and reference hold, also held while rst_n is low
    output logic fsh,      // FCF capacitor shorted
    output logic fpre,     // FCF capacitor pre-charged
    output logic s0,       // R_in to the summing node
    output logic pha,      // H-bridge orientation A
    output logic phb,      // H-bridge orientation B
    output logic inj,      // injection strobe
    output logic sar,      // SAR-DAC tracks
    output logic tclk      // tune loop's switched-capacitor clock, a quarter of clk
);

  localparam int unsigned FRAME = 20;

  // FRAME COUNTER
  logic [4:0] cycle;
  logic [4:0] cycle_next;
  logic       test_frame;
  logic       rst_frame;
  logic       fsh_frame;

  assign cycle_next = (cycle == FRAME - 1) ? '0 : cycle + 1'b1;

  // The test pin is taken once a frame so that a strobe is never cut short.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle      <= FRAME - 1;
      test_frame <= 1'b0;
    end else begin
      cycle <= cycle_next;
      if (cycle_next == 0) test_frame <= test;
    end
  end

  // PHASE DECODE
  // Outputs are registered on the cycle they belong to, so every phase edge sits on a clock edge.
  // The tune clock is high in cycles 1, 2, 5, 6 and so on, five periods a frame. It switches on the odd cycles,
  // which include 1, 7, 13 and 17, where the frame's own phases switch too.
  // The CSA reset starts as the SAR-DAC sample ends, 30 ns before the frame's own reset phase. Charge that
  // arrives after the sample is cleared in any case, and the amplifier needs the 50 ns to come back from a
  // 1000-photon frame before the baseline opens.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_frame <= 1'b1;
      fsh_frame <= 1'b1;
      {fpre, s0, pha, phb, inj, sar, tclk} <= '0;
    end else begin
      rst_frame <= cycle_next >= 17 || cycle_next <= 1;
      fsh_frame <= cycle_next == 0;
      fpre <= cycle_next == 1;
      s0   <= (cycle_next >= 2 && cycle_next <= 6) || (cycle_next >= 8 && cycle_next <= 12);
      pha  <= cycle_next >= 2 && cycle_next <= 6;
      phb  <= cycle_next >= 7;
      inj  <= (cycle_next == 6 || cycle_next == 7) && test_frame;
      sar  <= cycle_next >= 13 && cycle_next <= 16;
      tclk <= cycle_next[1] ^ cycle_next[0];
    end
  end

  // The CSA stays in reset, with its reference held on vcsa, from power-up until the first frame, so that the
  // held node never shares a stray charge with the vcsa line, whose string settles in microseconds.
  assign rst = rst_frame || !rst_n;

  // The FCF's plate short is held with it, so that its amplifier sits in unity gain at the operating point
  // instead of open loop on a floating summing node, whose first short kicked the vfcf and vtune lines.
  assign fsh = fsh_frame || !rst_n;

endmodule
