// Challenge of the wake, power and power-down benches, bit i of each word is
// twin i. G = 80002000b0008210 (twins 4 9 15 28 29 31 45 63),
// V = 052000010000140a (twins 1 3 10 12 32 53 56 58).
localparam logic [63:0] CHAL_G = 64'h80002000b0008210;
localparam logic [63:0] CHAL_V = 64'h052000010000140a;
