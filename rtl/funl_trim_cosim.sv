// funl_trim_cosim: funl_trim with one input vector and one output vector, for ngspice's d_cosim. The library
// is built by ngspice's vlnggen script, which reorders scalar ports, so the top has exactly one of each.
//
// Bit order. d_cosim takes a vector's bits most significant first: the first node in the instance's input
// list is din[6], the first in its output list is dout[6].
//   din[6] TCLK    din[5] RST_N   din[4] ENCAL   din[3] TC[2]   din[2] TC[1]   din[1] TC[0]   din[0] CMP
//   dout[6] CODE[2]  dout[5] CODE[1]  dout[4] CODE[0]  dout[3] DONE  dout[2] SAMPLE  dout[1] SWAP  dout[0] STROBE
// So an instance reads:
//   a_trim [tclk rst_n encal tc2 tc1 tc0 cmp] [code2 code1 code0 done sample swap strobe] funl_trim_cosim

module funl_trim_cosim (
    input  logic [6:0] din,   // {TCLK, RST_N, ENCAL, TC[2:0], CMP}
    output logic [6:0] dout   // {CODE[2:0], DONE, SAMPLE, SWAP, STROBE}
);

  funl_trim u_trim (
      .TCLK  (din[6]),
      .RST_N (din[5]),
      .ENCAL (din[4]),
      .TC    (din[3:1]),
      .CMP   (din[0]),
      .CODE  (dout[6:4]),
      .DONE  (dout[3]),
      .SAMPLE(dout[2]),
      .SWAP  (dout[1]),
      .STROBE(dout[0])
  );

endmodule
