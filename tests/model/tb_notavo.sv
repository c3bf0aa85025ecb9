// Notavo: self-checking bench of the real-number model (src/notavo_model.sv).
//
// The model's parameters are this module's, forwarded, so that `iverilog -P tb.NAME=value` and
// `verilator -GNAME=value` set them; CORNER names the set in messages and VDD is the corner's input.
// Sequence, in the load-step bench's times (benches/load_step.sp):
//   0 to 0.5 us    VIN ramps from 0 to VDD, PD high; at 0.9 us iin must be IPD_A
//   1 us           PD falls; 0.1 mA load; VOUT must settle within 2% of 1.2 V within the enable row's
//                  20 us (signoff/notavo.limits.toml) and stay there until the step
//   30 to 31 us    0.1 to 20 mA, held to 50 us: the undershoot is finite and positive, and VOUT is back
//                  within 2% of its settled value by 49 us (regulated, or VDD - 20 mA RON_OHM where the
//                  corner's VDD leaves 20 mA in dropout, as at ss_hot; the bench says so)
//   50 to 51 us    release to 0.1 mA: VOUT back within 2% of its settled value by 64 us (from VIN at the
//                  ff corners, drained by 0.1 mA and rung down by the light-load loop)
//   65 to 85 us    20 mA, VIN down to VDROP from 70 to 75 us: by 83 us VOUT must follow VIN - I RON_OHM,
//                  in dropout
//   85 to 95 us    VIN back to VDD, 0.1 mA
//   95 us          PD high: iin must be IPD_A, and VOUT must fall through the load by 105 us
// The load is an ideal current, and the model's clamp holds VOUT at 0 V when it collapses. The transistor
// benches fade their load out below 0.2 V (I tanh(VOUT / 50 mV)); through this bench that fade would be an
// explicit feedback of 20 mA / 50 mV on 120 pF, a 0.3 ns time constant against the 1 ns step.
// Any X or Z on PD or the model's enable logic, and any NaN or infinite output, fails the run.
// It prints "model: undershoot_mv = <number>" and "model: PASS", or "model: FAIL ..." and stops with $fatal.

/* verilator lint_off DECLFILENAME */  // the model bench reads this file by its name, module tb
module tb #(
    parameter string CORNER        = "tt",
    parameter real   VDD           = 1.8,      // the corner's input, V
    parameter real   VREF          = 0.6,
    parameter real   VDROP         = 1.3,      // input of the dropout check, V
    parameter real   PD_X_AT_S     = -1.0,     // drive PD to X for 1 us from here (the bench's own test); never if negative
    parameter real   DT_S          = 1e-9,
    parameter real   CLOAD_F       = 120e-12,
    parameter real   DIV_RATIO     = 2.0,
    parameter real   R_LOAD_OHM    = 0.0093,
    parameter real   RON_OHM       = 12.1,
    parameter real   GM_PASS_LO_S  = 2.66e-3,
    parameter real   GM_PASS_HI_S  = 82.8e-3,
    parameter real   A0_LO         = 1.53e5,
    parameter real   A0_HI         = 3.40e4,
    parameter real   P1_LO_HZ      = 8.9,
    parameter real   P1_HI_HZ      = 10.0,
    parameter real   P2_LO_HZ      = 35.5e3,
    parameter real   P2_HI_HZ      = 282e3,
    parameter real   Z1_LO_HZ      = 891e3,
    parameter real   Z1_HI_HZ      = 126e3,
    parameter real   GATE_SLEW_V_S = 0.23e6,
    parameter real   IQ_A          = 69.1e-6,
    parameter real   IPD_A         = 0.17e-6,
    parameter real   PSRR_1K_DB    = 42.9,
    parameter real   SS_SLOPE_V_S  = 1.85e5,
    parameter real   T_EN_S        = 1.0e-6
);

  localparam real VNOM      = 1.2;       // the specification's output, V
  localparam real BAND      = 0.02;      // settled within 2%
  localparam real I_LIGHT_A = 1e-4;
  localparam real I_HEAVY_A = 2e-2;
  localparam real T_END_S   = 105e-6;

  logic clk;
  initial clk = 1'b0;
  logic pd  = 1'b1;
  real  vin = 0.0, iload = 0.0, vout, iin, vref_in;
  real  t = 0.0, i_profile = I_LIGHT_A;

  notavo_model #(
      .DT_S(DT_S), .CLOAD_F(CLOAD_F), .DIV_RATIO(DIV_RATIO), .R_LOAD_OHM(R_LOAD_OHM), .RON_OHM(RON_OHM),
      .GM_PASS_LO_S(GM_PASS_LO_S), .GM_PASS_HI_S(GM_PASS_HI_S), .A0_LO(A0_LO), .A0_HI(A0_HI),
      .P1_LO_HZ(P1_LO_HZ), .P1_HI_HZ(P1_HI_HZ), .P2_LO_HZ(P2_LO_HZ), .P2_HI_HZ(P2_HI_HZ),
      .Z1_LO_HZ(Z1_LO_HZ), .Z1_HI_HZ(Z1_HI_HZ), .GATE_SLEW_V_S(GATE_SLEW_V_S), .IQ_A(IQ_A),
      .IPD_A(IPD_A), .PSRR_1K_DB(PSRR_1K_DB), .SS_SLOPE_V_S(SS_SLOPE_V_S), .T_EN_S(T_EN_S)
  ) dut (
      .vin(vin), .vref(vref_in), .iload(iload), .pd(pd), .clk(clk), .vout(vout), .iin(iin)
  );

  function automatic real ramp(input real time_s, input real t0, input real t1, input real v0, input real v1);
    if (time_s <= t0) ramp = v0;
    else if (time_s >= t1) ramp = v1;
    else ramp = v0 + (v1 - v0) * (time_s - t0) / (t1 - t0);
  endfunction

  function automatic logic bad_real(input real value);
    bad_real = (value != value) || (value > 1e30) || (value < -1e30);
  endfunction

  // The value VOUT settles to at VDD and a load current: regulated, or in dropout where VDD is too low
  function automatic real final_v(input real current);
    real regulated, dropped;
    regulated = DIV_RATIO * VREF - R_LOAD_OHM * current;
    dropped   = VDD - current * RON_OHM;
    final_v   = (dropped < regulated) ? dropped : regulated;
  endfunction

  function automatic real absr(input real value);
    absr = (value < 0.0) ? -value : value;
  endfunction

  // Measurements
  real settled_sum = 0.0, settled = 0.0, lowest = 1e9, highest_release = -1e9;
  real last_outside = 0.0, undershoot_mv = 0.0, expect_drop = 0.0;
  integer settled_n = 0;
  logic failed = 1'b0;
  string why = "";

  task automatic fail(input string reason);
    if (!failed) begin
      failed = 1'b1;
      why    = reason;
    end
  endtask

  // The clock is the model's step; simulation time carries no unit, t counts DT_S
  always #1 clk = ~clk;

  // Stimulus, on the falling edge after the checks, half a step before the model samples it
  initial forever begin
    @(negedge clk);
    checks();
    t         = t + DT_S;
    vref_in   = VREF;
    vin       = (t < 65e-6) ? ramp(t, 0.0, 0.5e-6, 0.0, VDD)
              : (t < 85e-6) ? ramp(t, 70e-6, 75e-6, VDD, VDROP) : ramp(t, 85e-6, 90e-6, VDROP, VDD);
    pd        = (t < 1e-6) || (t >= 95e-6);
    if (PD_X_AT_S >= 0.0 && t >= PD_X_AT_S && t < PD_X_AT_S + 1e-6) pd = 1'bx;
    i_profile = (t < 50e-6) ? ramp(t, 30e-6, 31e-6, I_LIGHT_A, I_HEAVY_A)
              : (t < 65e-6) ? ramp(t, 50e-6, 51e-6, I_HEAVY_A, I_LIGHT_A)
              : (t < 90e-6) ? ramp(t, 65e-6, 66e-6, I_LIGHT_A, I_HEAVY_A) : ramp(t, 90e-6, 91e-6, I_HEAVY_A, I_LIGHT_A);
    iload     = i_profile;
  end

  // Checks, on the falling edge before the stimulus moves: they see the model's last step
  // The enable row's limit, 20 us from PD falling: the model is held to what the regulator is held to.
  // A margin over the ramp's own time (T_EN_S + 1.2 V / SS_SLOPE_V_S + 6 us) failed parameter sets taken
  // from the transistors, whose loop settles more slowly after the ramp than that margin allowed.
  localparam real T_SETTLE_ALLOWED = 1e-6 + 20e-6;

  task automatic checks();
    if ($isunknown(pd) || $isunknown(dut.ramping)) fail("X or Z on PD or the enable logic");
    if (bad_real(vout) || bad_real(iin)) fail("NaN or infinite output");

    // Power-down current, VIN settled and PD high
    if (t > 0.89e-6 && t < 0.91e-6 && absr(iin - IPD_A) > 1e-3 * IPD_A + 1e-15)
      fail($sformatf("iin %g A with PD high, not IPD_A %g A", iin, IPD_A));

    // Enable: the last time outside the band before the step
    if (t > 1e-6 && t < 30e-6 && absr(vout - VNOM) > BAND * VNOM) last_outside = t;
    if (t > 28e-6 && t < 30e-6) begin
      settled_sum = settled_sum + vout;
      settled_n   = settled_n + 1;
    end

    // Load step
    if (t > 30e-6 && t < 50e-6 && vout < lowest) lowest = vout;
    if (t > 49e-6 && t < 50e-6 && absr(vout - final_v(I_HEAVY_A)) > BAND * VNOM)
      fail($sformatf("VOUT %g V at 49 to 50 us, settled value %g V: not recovered from the step", vout,
                     final_v(I_HEAVY_A)));
    if (t > 50e-6 && t < 65e-6 && vout > highest_release) highest_release = vout;
    if (t > 64e-6 && t < 65e-6 && absr(vout - final_v(I_LIGHT_A)) > BAND * VNOM)
      fail($sformatf("VOUT %g V at 64 to 65 us, settled value %g V: not recovered from the release", vout,
                     final_v(I_LIGHT_A)));

    // Dropout
    if (t > 83e-6 && t < 85e-6) begin
      expect_drop = vin - iload * RON_OHM;
      if (expect_drop > (1.0 - 0.01) * DIV_RATIO * VREF)
        fail($sformatf("VIN %g V with %g A is not in dropout", vin, iload));
      else if (absr(vout - expect_drop) > 1e-3)
        fail($sformatf("dropout: VOUT %g V, VIN - I RON %g V", vout, expect_drop));
    end

    // Power-down
    if (t > 103e-6 && t < 104e-6 && absr(iin - IPD_A) > 1e-3 * IPD_A + 1e-15)
      fail($sformatf("iin %g A with PD high, not IPD_A %g A", iin, IPD_A));

    if (t >= T_END_S) begin
      if (vout > 0.1 * VNOM) fail($sformatf("VOUT %g V 10 us after PD rose: not drained", vout));
      if (last_outside - 1e-6 > T_SETTLE_ALLOWED - 1e-6)
        fail($sformatf("enable settled %g us after PD fell, allowed %g us", (last_outside - 1e-6) * 1e6,
                       (T_SETTLE_ALLOWED - 1e-6) * 1e6));
      if (T_SETTLE_ALLOWED > 28e-6) fail("the enable's allowed time runs into the load step");
      settled = (settled_n > 0) ? settled_sum / settled_n : 0.0;
      undershoot_mv = (settled - lowest) * 1000.0;
      if (bad_real(undershoot_mv) || undershoot_mv <= 0.0)
        fail($sformatf("undershoot %g mV is not finite and positive", undershoot_mv));
      $display("model: corner %s, VDD %g V, settled %.5f V, enable %.2f us, release peak %.4f V", CORNER, VDD,
               settled, (last_outside - 1e-6) * 1e6, highest_release);
      if (final_v(I_HEAVY_A) < DIV_RATIO * VREF - R_LOAD_OHM * I_HEAVY_A)
        $display("model: %s at %g V is in dropout at 20 mA: VOUT settles at %.4f V", CORNER, VDD,
                 final_v(I_HEAVY_A));
      $display("model: undershoot_mv = %.3f", undershoot_mv);
      if (failed) begin
        $display("model: FAIL %s: %s", CORNER, why);
        $fatal(1, "model: FAIL");
      end
      $display("model: PASS");
      $finish;
    end
  endtask

endmodule
