// Gulcap sequencer, which repeats each challenge 15 times and drives both arrays.

`timescale 1ns/1ns

module gulcap_seq (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        PD,
  input  logic        START,
  input  logic        ENROL,
  input  logic [63:0] CHAL_G,
  input  logic [63:0] CHAL_V,
  input  logic        SWAP,
  input  logic        DEC,
  output logic        READY,
  output logic        BUSY,
  output logic        DONE,
  output logic        ERR,
  output logic [3:0]  COUNT,
  output logic        BIT,
  output logic        STABLE,
  output logic        EVAL,
  output logic [63:0] EN,
  output logic [63:0] D,
  output logic [63:0] EN_N,  // complements for the units' tri-state drivers
  output logic [63:0] D_N
);

  localparam int UNITS        = 64;
  localparam int SELECTED     = 8;   // units per group
  localparam int SAMPLES      = 15;
  localparam int WAKE_PERIODS = 1;
  localparam int BIT_MIN      = 8;
  localparam int STABLE_LOW   = 1;
  localparam int STABLE_HIGH  = 14;

  function automatic logic [6:0] ones(input logic [UNITS-1:0] word);
    ones = '0;
    for (int i = 0; i < UNITS; i++)
      ones = ones + 7'(word[i]);
  endfunction

  // STATE
  logic              pd_seen;
  logic [1:0]        wake;
  logic              running;
  logic              enrol;
  logic [3:0]        samples;
  logic [3:0]        tally;
  logic [UNITS-1:0]  select_g;
  logic [UNITS-1:0]  select_v;
  logic              done;
  logic              error;
  logic [3:0]        count;
  logic              response;
  logic              stable;

  // CHALLENGE CHECK
  logic valid;
  assign valid = (ones(CHAL_G) == 7'(SELECTED)) && (ones(CHAL_V) == 7'(SELECTED))
              && ((CHAL_G & CHAL_V) == '0);

  // RUN CONTROL
  logic launch, last, abort;
  logic [3:0] total;
  assign launch = !PD && START && !running;
  assign abort  = PD && running;
  assign last   = running && !PD && (samples == 4'(SAMPLES - 1));
  assign total  = tally + 4'(DEC);

  // Every register changes on the falling edge of CLK, where the analog
  // auto-zero starts.
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      pd_seen  <= 1'b1;   // asleep until PD is sampled low
      wake     <= '0;
      running  <= 1'b0;
      enrol    <= 1'b0;
      samples  <= '0;
      tally    <= '0;
      select_g <= '0;
      select_v <= '0;
      done     <= 1'b0;
      error    <= 1'b0;
      count    <= '0;
      response <= 1'b0;
      stable   <= 1'b0;
    end else begin
      pd_seen <= PD;
      done    <= 1'b0;

      // wake count
      if (PD)
        wake <= '0;
      else if (!pd_seen && wake != 2'(WAKE_PERIODS))
        wake <= wake + 2'd1;

      // start or reject
      if (launch) begin
        error   <= !valid;
        enrol   <= ENROL;
        samples <= '0;
        tally   <= '0;
        if (valid) begin
          running  <= 1'b1;
          select_g <= CHAL_G;
          select_v <= CHAL_V;
        end
      end

      // evaluations
      if (abort || last) begin
        running  <= 1'b0;
        select_g <= '0;
        select_v <= '0;
      end else if (running) begin
        samples <= samples + 4'd1;
        tally   <= total;
      end

      // results
      if (last) begin
        done     <= 1'b1;
        count    <= total;
        response <= total >= 4'(BIT_MIN);
        stable   <= enrol && (total <= 4'(STABLE_LOW) || total >= 4'(STABLE_HIGH));
      end
    end
  end

  // OUTPUTS
  assign READY  = !pd_seen && (wake == 2'(WAKE_PERIODS)) && !running;
  assign BUSY   = running;
  assign EVAL   = running;
  assign DONE   = done;
  assign ERR    = error;
  assign COUNT  = count;
  assign BIT    = response;
  assign STABLE = stable;

  // TWIN DRIVE
  // The PD pin acts without a clock so that the plates are grounded even
  // when CLK has been stopped before power-down.
  // Between challenges every plate is driven to VSS as in power-down. A
  // challenge then only lowers EN of its floating units and raises D of its
  // C_V units, so no edge changes EN and D of one unit together and no plate
  // is left floating at the level of the last evaluation.
  logic pd, idle;
  assign pd   = PD || pd_seen;
  assign idle = !running;
  assign EN = {UNITS{pd || idle}} | select_g | select_v;
  assign D  = {UNITS{!pd && !idle}} & ((select_g & {UNITS{SWAP}}) | (select_v & {UNITS{!SWAP}}));
  assign EN_N = ~EN;
  assign D_N  = ~D;

endmodule
