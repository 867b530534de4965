`timescale 1ns/1ns

// The precision is 1 ns because the Icarus bridge reports an error whenever ngspice steps back by more
// than one precision tick, which a rejected analog time step does.

// ngspice's Icarus bridge takes ports in declaration order, inputs first and
// each port MSB first, and it keeps a port's value in one 32-bit word. Wider
// ports hang the simulation, so both vectors are cut into ports of at most
// 32 bits, declared from the top down. The deck then lists in[134] to in[0]
// and out[202] to out[0]. D itself is not brought out, since the units take
// its complement.
module gulcap_seq_cosim (
  input  logic [134:128] in_4,
  input  logic [127:96]  in_3,
  input  logic [95:64]   in_2,
  input  logic [63:32]   in_1,
  input  logic [31:0]    in_0,
  output logic [202:192] out_6,
  output logic [191:160] out_5,
  output logic [159:128] out_4,
  output logic [127:96]  out_3,
  output logic [95:64]   out_2,
  output logic [63:32]   out_1,
  output logic [31:0]    out_0
);

  logic [134:0] in;
  logic [202:0] out;
  logic [63:0]  data;
  assign in = {in_4, in_3, in_2, in_1, in_0};
  assign {out_6, out_5, out_4, out_3, out_2, out_1, out_0} = out;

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
