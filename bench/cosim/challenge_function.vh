// Challenge of the function bench, bit i of each word is twin i.
// G = 0000841510200100 (twins 8 21 28 32 34 36 42 47), V = 6600000002040880
// (twins 7 11 18 25 57 58 61 62). On the extracted array the top-plate step of
// this challenge is about +2.8 mV in the first fixed mismatch sample and about
// -2.9 mV in the second (bench/function.sp says how it was chosen).
localparam logic [63:0] CHAL_G = 64'h0000841510200100;
localparam logic [63:0] CHAL_V = 64'h6600000002040880;
