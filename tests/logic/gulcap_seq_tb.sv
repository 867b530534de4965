`timescale 1ns/1ps

module gulcap_seq_tb;

  localparam int HALF = 500;   // 1 MHz clock

  logic        CLK = 1'b1;
  logic        RST_N = 1'b1;
  logic        PD = 1'b1;
  logic        START = 1'b0;
  logic        ENROL = 1'b0;
  logic [63:0] CHAL_G = '0;
  logic [63:0] CHAL_V = '0;
  logic        SWAP = 1'b0;
  logic        DEC = 1'b0;
  logic        READY, BUSY, DONE, ERR, BIT, STABLE, EVAL;
  logic [3:0]  COUNT;
  logic [63:0] EN, D, EN_N, D_N;

  gulcap_seq dut (.*);

  int passed = 0;
  int failed = 0;
  int unknowns = 0;
  int dones = 0;
  bit reset_seen = 1'b0;

  // CLOCK AND ANALOG SIDE
  bit clock_on = 1'b1;
  bit phase_on = 1'b1;
  logic [14:0] decisions;
  int strobe;

  always #HALF if (clock_on) CLK = !CLK;

  always @(posedge CLK) if (phase_on) begin
    #50 SWAP = 1'b1;
  end

  always @(negedge CLK) if (phase_on) begin
    #5 SWAP = 1'b0;
  end

  // The comparator's SR latch holds DEC from one strobe to the next.
  always @(posedge CLK) if (EVAL) begin
    #250 DEC = decisions[strobe];
    strobe++;
  end

  // MONITORS
  // Icarus can return 1 from $isunknown on this 139-bit vector while every
  // bit is known, so the X test is a reduction XOR.
  always @(READY or BUSY or DONE or ERR or COUNT or BIT or STABLE or EVAL or EN or D or EN_N or D_N)
    if (reset_seen && (^{READY, BUSY, DONE, ERR, COUNT, BIT, STABLE, EVAL, EN, D, EN_N, D_N}) === 1'bx)
      unknowns++;

  // The units' drivers take the complements, which must never disagree with EN and D.
  int complement_errors = 0;
  always @(EN or D or EN_N or D_N)
    #0 if (reset_seen && (EN_N !== ~EN || D_N !== ~D))
      complement_errors++;

  always @(posedge DONE) dones++;

  // Over each half period no unit may see both EN and D change, and while
  // no challenge runs every plate must be driven to VSS.
  int drive_races = 0;
  int idle_errors = 0;
  logic [63:0] en_before, d_before;
  always @(CLK) if (reset_seen) begin
    en_before = EN;
    d_before = D;
    #(HALF - 10);
    if (((EN ^ en_before) & (D ^ d_before)) != '0)
      drive_races++;
    if (!BUSY && !(EN == '1 && D == '0))
      idle_errors++;
  end

  // HELPERS
  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0d ns: %s", $time, what);
    end
  endtask

  task automatic high_phase;
    @(posedge CLK) #100;
  endtask

  task automatic after_fall;
    @(negedge CLK) #1;
  endtask

  function automatic logic [14:0] pattern(input int ones);
    pattern = '0;
    for (int i = 0; i < ones; i++)
      pattern[(i * 7 + 3) % 15] = 1'b1;
  endfunction

  // Fixed LCG so that every run draws the same challenges.
  int unsigned lcg = 32'd12345;
  function automatic int unsigned draw(input int unsigned range);
    lcg = lcg * 32'd1103515245 + 32'd12345;
    draw = (lcg >> 8) % range;
  endfunction

  function automatic logic [63:0] lowest(input logic [63:0] word);
    lowest = word & (~word + 64'd1);
  endfunction

  task automatic challenge(output logic [63:0] g, output logic [63:0] v);
    int unit;
    g = '0;
    v = '0;
    for (int n = 0; n < 16; n++) begin
      do unit = draw(64); while (g[unit] || v[unit]);
      if (n < 8) g[unit] = 1'b1;
      else v[unit] = 1'b1;
    end
  endtask

  // One challenge of 15 evaluations. With wake set, PD is released together
  // with START, so the run starts at the first edge that sees PD low.
  task automatic run(input logic [63:0] g, input logic [63:0] v, input bit enrol,
                     input int ones, input bit wake, input string name);
    logic [14:0] bits;
    logic [5:0]  results;
    int          dones_before;
    bit          in_phase;
    bit          unchanged;
    logic        bit_expected, stable_expected;

    bits = pattern(ones);
    bit_expected = ones >= 8;
    stable_expected = enrol && (ones <= 1 || ones >= 14);

    high_phase;
    if (wake) PD = 1'b0;
    CHAL_G = g;
    CHAL_V = v;
    ENROL = enrol;
    START = 1'b1;
    decisions = bits;
    strobe = 0;
    DEC = !bits[14];
    results = {COUNT, BIT, STABLE};
    dones_before = dones;

    // launch
    after_fall;
    check(BUSY && EVAL && !READY && !DONE && !ERR, {name, ": launch"});
    check(EN == (g | v), {name, ": EN at launch"});
    #10;
    check(!SWAP && D == v, {name, ": D at launch"});
    START = 1'b0;
    CHAL_G = ~g;
    CHAL_V = '0;
    ENROL = !enrol;

    // evaluations
    in_phase = 1'b1;
    unchanged = 1'b1;
    for (int k = 0; k < 15; k++) begin
      high_phase;
      in_phase &= SWAP && EN == (g | v) && D == g;
      @(negedge CLK) #10;
      if (k < 14) begin
        in_phase &= !SWAP && EN == (g | v) && D == v;
        unchanged &= BUSY && EVAL && !READY && !DONE && {COUNT, BIT, STABLE} == results;
      end
    end
    check(in_phase, {name, ": EN and D follow SWAP on the selected units only"});
    check(unchanged, {name, ": busy with results held during the run"});

    // results
    check(!BUSY && !EVAL && DONE && READY, {name, ": end of run"});
    check(COUNT == 4'(ones), $sformatf("%s: COUNT %0d for %0d", name, COUNT, ones));
    check(BIT == bit_expected, {name, ": BIT"});
    check(STABLE == stable_expected, {name, ": STABLE"});
    check(EN == '1 && D == '0, {name, ": every plate parked at VSS"});
    check(strobe == 15, $sformatf("%s: %0d evaluations", name, strobe));
    results = {COUNT, BIT, STABLE};
    after_fall;
    check(!DONE && READY && {COUNT, BIT, STABLE} == results && dones == dones_before + 1,
          {name, ": DONE for one period"});
  endtask

  task automatic reject(input logic [63:0] g, input logic [63:0] v, input string name);
    logic [5:0] results;
    int         dones_before;
    bit         quiet;

    results = {COUNT, BIT, STABLE};
    dones_before = dones;
    high_phase;
    CHAL_G = g;
    CHAL_V = v;
    START = 1'b1;
    after_fall;
    check(ERR && !BUSY && !EVAL && READY, {name, ": ERR raised"});
    START = 1'b0;
    quiet = 1'b1;
    for (int k = 0; k < 3; k++) begin
      high_phase;
      quiet &= SWAP && EN == '1 && D == '0 && ERR;
      @(negedge CLK) #10;
      quiet &= !SWAP && EN == '1 && D == '0 && ERR && !BUSY && !EVAL;
    end
    check(quiet, {name, ": nothing driven, ERR held"});
    check({COUNT, BIT, STABLE} == results && dones == dones_before, {name, ": results unchanged"});
  endtask

  // PD rises after the given number of evaluations. A second START with
  // another challenge is given during the run and must be ignored.
  task automatic abort(input int evaluations, input string name);
    logic [63:0] g, v, g_other, v_other;
    logic [5:0]  results;
    int          dones_before;

    challenge(g, v);
    challenge(g_other, v_other);
    results = {COUNT, BIT, STABLE};
    dones_before = dones;
    high_phase;
    CHAL_G = g;
    CHAL_V = v;
    ENROL = 1'b1;
    START = 1'b1;
    decisions = pattern(15);
    strobe = 0;
    after_fall;
    CHAL_G = g_other;
    CHAL_V = v_other;
    repeat (evaluations) after_fall;
    check(BUSY && EN == (g | v), {name, ": START ignored during a run"});
    START = 1'b0;

    high_phase;
    PD = 1'b1;
    #1;
    check(EN == '1 && D == '0, {name, ": PD grounds every plate at once"});
    after_fall;
    check(!BUSY && !EVAL && !DONE && !READY, {name, ": run stopped"});
    repeat (17) after_fall;
    check(dones == dones_before && {COUNT, BIT, STABLE} == results && EN == '1 && D == '0,
          {name, ": no DONE, results unchanged"});
    wake_up({"wake after ", name});
  endtask

  task automatic wake_up(input string name);
    high_phase;
    PD = 1'b0;
    after_fall;
    check(!READY && EN == '1 && D == '0, {name, ": first edge with PD low, plates parked"});
    after_fall;
    check(READY, {name, ": READY one period later"});
  endtask

  // TESTS
  int          counts[8] = '{0, 1, 2, 7, 8, 13, 14, 15};
  logic [63:0] g, v;
  int          dones_before;
  bit          grounded;

  initial begin
    // RST_N starts high because an asynchronous reset acts only on an edge in simulation.
    #1 RST_N = 1'b0;
    #1 reset_seen = 1'b1;

    // reset
    #100;
    check(!READY && !BUSY && !DONE && !ERR && COUNT == 0 && !BIT && !STABLE && !EVAL,
          "reset: status and results low");
    check(EN == '1 && D == '0, "reset: every plate grounded");
    #100 RST_N = 1'b1;

    // asleep
    after_fall;
    after_fall;
    check(!READY && !BUSY && EN == '1 && D == '0, "power-down: READY low, plates grounded");

    // wake
    wake_up("wake");

    // valid runs
    for (int enrol = 1; enrol >= 0; enrol--) begin
      foreach (counts[i]) begin
        challenge(g, v);
        run(g, v, enrol[0], counts[i], 1'b0,
            $sformatf("%s count %0d", enrol ? "enrol" : "auth", counts[i]));
      end
    end

    // edge units
    run(64'h0000_0000_0000_00ff, 64'hff00_0000_0000_0000, 1'b1, 14, 1'b0, "edge units");

    // invalid challenges
    challenge(g, v);
    reject(g & (g - 1), v, "7 + 8");
    reject(g, v | lowest(~(g | v)), "8 + 9");
    reject(g, (v & (v - 1)) | lowest(g), "8 + 8 with one overlap");
    reject('0, '0, "all zero");
    run(g, v, 1'b1, 1, 1'b0, "valid after ERR");
    check(!ERR, "valid start clears ERR");

    // start at the first edge that sees PD low
    high_phase;
    PD = 1'b1;
    after_fall;
    after_fall;
    check(!READY, "asleep again");
    challenge(g, v);
    run(g, v, 1'b1, 15, 1'b1, "start with PD release");

    // abort by PD
    abort(5, "abort mid-run");
    abort(14, "abort in the last evaluation");

    // PD with the clock stopped
    challenge(g, v);
    dones_before = dones;
    high_phase;
    CHAL_G = g;
    CHAL_V = v;
    START = 1'b1;
    decisions = pattern(8);
    strobe = 0;
    after_fall;
    START = 1'b0;
    repeat (2) after_fall;
    clock_on = 1'b0;
    phase_on = 1'b0;
    #1000;
    grounded = 1'b1;
    for (int k = 0; k < 4; k++) begin
      SWAP = k[0];
      #1;
      grounded &= EN == (g | v) && D == (SWAP ? g : v);
      #100;
    end
    check(grounded, "stopped clock: D follows SWAP");
    SWAP = 1'b1;
    #100 PD = 1'b1;
    #1;
    check(EN == '1 && D == '0 && BUSY, "stopped clock: PD grounds every plate at once");
    SWAP = 1'b0;
    #1;
    check(EN == '1 && D == '0, "stopped clock: D held low with SWAP");
    #3000;
    clock_on = 1'b1;
    phase_on = 1'b1;
    after_fall;
    check(!BUSY && !EVAL && !DONE, "stopped clock: run aborted at the next edge");
    repeat (15) after_fall;
    check(dones == dones_before, "stopped clock: no DONE");
    wake_up("wake after stopped clock");
    run(g, v, 1'b0, 7, 1'b0, "run after stopped clock");

    // summary
    clock_on = 1'b0;
    phase_on = 1'b0;
    check(unknowns == 0, $sformatf("%0d unknown output events after reset", unknowns));
    check(complement_errors == 0, $sformatf("%0d events with EN_N or D_N not the complement", complement_errors));
    check(drive_races == 0, $sformatf("%0d half periods in which EN and D of one unit both changed", drive_races));
    check(idle_errors == 0, $sformatf("%0d idle half periods with a plate not parked at VSS", idle_errors));
    $display("failures = %0d", failed);
    $display("unknowns = %0d", unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $stop(0);
    $finish(0);
  end

endmodule
