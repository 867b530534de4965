`include "disciplines.vams"

module gulcap_step_guard(g);
  inout g;
  electrical g;

  parameter real vdd = 1.2;
  parameter real near_low = 0.05;   // approach window, as a fraction of vdd
  parameter real fine_low = 0.35;   // edge window
  parameter real fine_high = 0.95;  // the latch decides after the buffer has switched
  parameter real near_step = 200e-12 from (0:inf);
  parameter real fine_step = 25e-12 from (0:inf);
  parameter real after = 0 from [0:inf);  // the guard acts from this time on (past a supply ramp)

  // BOUND THE STEP
  // No branch is contributed, so the guard draws no current.
  analog begin
    if ($abstime >= after) begin
      if (V(g) > fine_low*vdd && V(g) < fine_high*vdd)
        $bound_step(fine_step);
      else if (V(g) > near_low*vdd && V(g) <= fine_low*vdd)
        $bound_step(near_step);
    end
  end

endmodule
