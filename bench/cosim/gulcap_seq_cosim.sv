`timescale 1ns/1ns

// The precision is 1 ns because the Icarus bridge reports an error whenever ngspice steps back by more
// than one precision tick, which a rejected analog time step does.

// ngspice's Icarus bridge takes ports in declaration order, inputs first and
// each port MSB first, and it keeps a port's value in one 32-bit word. Wider
// ports hang the simulation, so both vectors are cut into ports of at most
// 32 bits, declared from the top down. The deck then lists in[134] to in[0]
// and out[138] to out[0].
module gulcap_seq_cosim (
  input  logic [134:128] in_4,
  input  logic [127:96]  in_3,
  input  logic [95:64]   in_2,
  input  logic [63:32]   in_1,
  input  logic [31:0]    in_0,
  output logic [138:128] out_4,
  output logic [127:96]  out_3,
  output logic [95:64]   out_2,
  output logic [63:32]   out_1,
  output logic [31:0]    out_0
);

  logic [134:0] in;
  logic [138:0] out;
  assign in = {in_4, in_3, in_2, in_1, in_0};
  assign {out_4, out_3, out_2, out_1, out_0} = out;

  gulcap_seq seq (
    .CLK    (in[0]),
    .RST_N  (in[1]),
    .PD     (in[2]),
    .START  (in[3]),
    .ENROL  (in[4]),
    .SWAP   (in[5]),
    .DEC    (in[6]),
    .CHAL_G (in[70:7]),
    .CHAL_V (in[134:71]),
    .EN     (out[63:0]),
    .D      (out[127:64]),
    .EVAL   (out[128]),
    .READY  (out[129]),
    .BUSY   (out[130]),
    .DONE   (out[131]),
    .ERR    (out[132]),
    .COUNT  (out[136:133]),
    .BIT    (out[137]),
    .STABLE (out[138])
  );

endmodule
