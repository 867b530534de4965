`timescale 1ns/1ns

// ngspice's Verilator shim sets and reads each port with a 32-bit int shift
// counted from bit 0, so every port is at most 32 bits wide and declared
// [width-1:0]. Verilator sorts the ports by word size, which here keeps the
// order below: in_0 and out_6 to out_0, each MSB first. The deck
// therefore lists in[6] to in[0] and out[202] to out[0], and the build
// compares the built shim's port list with gulcap_seq_cosim.ports.
// The file ends in .v because vlnggen names its library after the first .v
// source. D is not brought out, since the units take its complement.
// The challenge is a constant of each library, read from the
// gulcap_seq_challenge.vh that the build copies from bench/cosim/challenge_*.vh:
// an A-device card of ngspice-45 with more than about 250 tokens overruns a
// static table of the front end, and the 128 challenge bits as ports would
// make this card that long (doc/robustness.md).
module gulcap_seq_cosim (
  input  logic [6:0]  in_0,   // in[6:0]
  output logic [10:0] out_6,  // out[202:192]
  output logic [31:0] out_5,  // out[191:160]
  output logic [31:0] out_4,  // out[159:128]
  output logic [31:0] out_3,  // out[127:96]
  output logic [31:0] out_2,  // out[95:64]
  output logic [31:0] out_1,  // out[63:32]
  output logic [31:0] out_0   // out[31:0]
);

`include "gulcap_seq_challenge.vh"

  logic [6:0]   in;
  logic [202:0] out;
  logic [63:0]  data;
  assign in = in_0;
  assign {out_6, out_5, out_4, out_3, out_2, out_1, out_0} = out;

  gulcap_seq seq (
    .CLK    (in[0]),
    .RST_N  (in[1]),
    .PD     (in[2]),
    .START  (in[3]),
    .ENROL  (in[4]),
    .SWAP   (in[5]),
    .DEC    (in[6]),
    .CHAL_G (CHAL_G),
    .CHAL_V (CHAL_V),
    .EN     (out[63:0]),
    .D_N    (out[127:64]),
    .EN_N   (out[191:128]),
    .D      (data),
    .EVAL   (out[192]),
    .READY  (out[193]),
    .BUSY   (out[194]),
    .DONE   (out[195]),
    .ERR    (out[196]),
    .COUNT  (out[200:197]),
    .BIT    (out[201]),
    .STABLE (out[202])
  );

endmodule
