// Notavo: real-number model of the capacitor-less LDO, VIN 1.5 to 3.3 V in, 1.2 V out, 0 to 20 mA.
//
// Defaults are the typical corner's (tt, 1.8 V, 27 C). tests/model/corners.mk holds the other corners'
// sets and names the run that each figure comes from. VSS is the 0 V reference; VSNS is tied to VOUT.
//
// CONTINUOUS-TIME EQUATIONS
// Regulated output. The set point follows the lower of VREF and the soft-start ramp, as ea takes both:
//   vset  = min(DIV_RATIO*vref, vramp)                            volts at VOUT
//   vramp = 0 until T_EN_S after PD falls, then d(vramp)/dt = SS_SLOPE_V_S, held at DIV_RATIO*SS_CLAMP_V
//   vt    = vset + vr - (R_LOAD_OHM - R_LOOP)*iload               target of the loop
//   e     = vt - vout                                             error, at VOUT
// Loop, from the loop gain measured at the operating point,
//   T(s) = A0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)),  wp1 = 2 pi P1, wp2 = 2 pi P2, wz = 2 pi Z1,
// split into the output node and a controller that drives the pass current:
//   CLOAD_F d(vout)/dt = ipass - iload
//   ipass = K(s) e + go e,           go = wp2 CLOAD_F     (the output pole's conductance)
//   K(s)  = K0 (1 + s/wz)/(1 + s/wp1),  K0 = A0 go,  so that K/(s CLOAD_F + go) = T(s)
//   K(s) e = kz K0 e + (1 - kz) x,   kz = wp1/wz,   (1/wp1) dx/dt = K0 e - x
// At DC the loop leaves e = iload/(go (1 + A0)) = R_LOOP*iload, which the target takes back (a term in
// iload of a few mV at 20 mA, there only to hold the measured slope), so that
//   vout = DIV_RATIO*vref - R_LOAD_OHM*iload                      settled, out of dropout
// Every figure of T(s) and GM_PASS is interpolated linearly in the pass current (the load current once
// settled) between the sets at 0.1 mA (_LO) and 20 mA (_HI), and held at the nearer set outside them.
// Large signal. Outside the booster's dead zone, |e| > DIV_RATIO*BOOST_DEAD_FB_V, the pass current is
// driven towards the slope that would close the error within T_BOOST_S:
//   ipass -> ipass + CLOAD_F (e/T_BOOST_S - d(vout)/dt)
// and inside it the small-signal loop takes over from the pass current where the booster left it.
// In either region the pass current moves no faster than the gate's slew through the pass gm:
//   |d(ipass)/dt| <= GM_PASS*GATE_SLEW_V_S
// Dropout: the pass device is at most a resistor,
//   0 <= ipass <= (vin - vout)/RON_OHM, so vout -> vin - iload*RON_OHM when vin is too low
// and VOUT stays within 0..vin.
// Supply rejection: VIN's change reaches the target through a one-pole high-pass at the dominant pole P1,
//   (1/wp1) d(vr)/dt = -vr + (1/wp1) k d(vin)/dt,   k = 10^(-PSRR_1K_DB/20)
// so |vr/vin| is k above P1 (some hertz; 1 kHz sees k within 0.01%) and the DC line regulation is zero.
// Within the loop's bandwidth the loop carries vr to VOUT whole.
// Input current: iin = ipass + IQ_A while enabled, IPD_A with PD high.
// Power-down: ipass = 0, x = 0, vramp = 0, vr = 0; VOUT falls as the load drains CLOAD_F.
//
// FIXED STEP
// Every state advances once a rising edge of clk, by DT_S. The controller's lag x and the supply's
// high-pass vr are backward Euler (stable at any step). The output node is forward Euler: at the
// defaults its fastest rates are (go + kz K0)/CLOAD_F below 1e7 /s and the closed loop's poles below
// 2 pi x 1 MHz, so every rate times DT_S is below 0.01, far inside forward Euler's bound of 2. The booster
// closes the error over T_BOOST_S, 1590 steps, and its demand holds no state. The one fast rate, 1/(RON_OHM CLOAD_F) in dropout (about 1.4 ns at tt,
// 0.24 ns with no load capacitance), is taken backward Euler, so dropout is stable at any step.
// No delay (#) stands for a time constant: time is the count of steps.
//
// NOT MODELLED: noise, mismatch and offset, start-up of the bias from 0 V (the model is either powered
// down or biased), temperature except through a corner's parameter set, the loop's higher poles,
// rejection above the loop's crossover (the model's stays at k through the loop, the regulator's does
// not), the divider's current and a load at VOUT that is not iload.

module notavo_model #(
    parameter real DT_S          = 1e-9,     // integration step, s
    parameter real CLOAD_F       = 120e-12,  // the 100 pF load plus the cell's own 20 pF, F
    parameter real DIV_RATIO     = 2.0,      // VOUT/FB
    parameter real R_LOAD_OHM    = 0.0093,   // dVOUT/dIload at DC, ohm
    parameter real RON_OHM       = 12.1,     // pass device in dropout, ohm
    parameter real GM_PASS_LO_S  = 2.66e-3,  // pass gm at 0.1 mA, S
    parameter real GM_PASS_HI_S  = 82.8e-3,  // pass gm at 20 mA, S
    parameter real A0_LO         = 1.53e5,   // loop gain at 10 Hz, 0.1 mA, V/V
    parameter real A0_HI         = 3.40e4,   // loop gain at 10 Hz, 20 mA, V/V
    parameter real P1_LO_HZ      = 8.9,      // dominant pole, Hz
    parameter real P1_HI_HZ      = 10.0,
    parameter real P2_LO_HZ      = 35.5e3,   // second pole, Hz
    parameter real P2_HI_HZ      = 282e3,
    parameter real Z1_LO_HZ      = 891e3,    // zero, Hz
    parameter real Z1_HI_HZ      = 126e3,
    parameter real GATE_SLEW_V_S = 0.23e6,   // the slower of GATE's fall and rise, V/s
    parameter real IQ_A          = 69.1e-6,  // quiescent current at no load, A
    parameter real IPD_A         = 0.17e-6,  // power-down current, A
    parameter real PSRR_1K_DB    = 42.9,     // supply rejection at 1 kHz, dB
    parameter real SS_SLOPE_V_S  = 1.85e5,   // VOUT's slope in soft start, V/s
    parameter real T_EN_S        = 1.0e-6    // PD falling to the start of the ramp, s
) (
    input  real  vin,    // V
    input  real  vref,   // V
    input  real  iload,  // A, drawn from VOUT by the load
    input  logic pd,     // 1 powers down
    input  logic clk,    // integration clock, one step DT_S a rising edge
    output real  vout,   // V
    output real  iin     // A drawn from VIN
);

  // Fixed figures of the circuit, not of a corner (doc/design.md, "Large signal" and "Loop")
  localparam real PI             = 3.14159265358979;
  localparam real I_LO_A         = 1e-4;     // the step's lower end, where the _LO set was measured
  localparam real I_HI_A         = 2e-2;     // its upper end, the _HI set
  localparam real BOOST_DEAD_FB_V = 0.04;    // the slew booster carries nothing within 40 mV at FB
  localparam real T_BOOST_S      = 1.59e-6;  // FB sees VOUT's slope through Cff above its zero near 100 kHz
  localparam real SS_CLAMP_V     = 1.05;     // soft start's clamp inside bias

  // The loop's operating point, interpolated in the pass current
  function automatic real interp(input real lo, input real hi, input real frac);
    interp = lo + (hi - lo) * frac;
  endfunction

  function automatic real clamp(input real value, input real low, input real high);
    clamp = (value < low) ? low : ((value > high) ? high : value);
  endfunction

  // States; every one starts at 0 (initial block below)
  real  ipass;       // pass current into VOUT, A
  real  x;           // the controller's lag state, in amperes
  real  vramp;       // soft-start ramp, at VOUT, V
  real  vr;          // supply path's share of the target, V
  real  vin_last;    // VIN one step back, V
  real  t_enabled;   // time since PD fell, s
  real  v_node;      // VOUT, V
  logic ramping;     // the soft-start ramp has started

  // The loop's operating point, interpolated in the pass current
  real frac, gm_pass, a0, wp1, wp2, wz, go, k0, kz, r_loop, slew_a_s, k_supply, v_top;
  assign frac     = clamp((ipass - I_LO_A) / (I_HI_A - I_LO_A), 0.0, 1.0);
  assign gm_pass  = interp(GM_PASS_LO_S, GM_PASS_HI_S, frac);
  assign a0       = interp(A0_LO, A0_HI, frac);
  assign wp1      = 2.0 * PI * interp(P1_LO_HZ, P1_HI_HZ, frac);
  assign wp2      = 2.0 * PI * interp(P2_LO_HZ, P2_HI_HZ, frac);
  assign wz       = 2.0 * PI * interp(Z1_LO_HZ, Z1_HI_HZ, frac);
  assign go       = wp2 * CLOAD_F;                 // the output pole's conductance
  assign k0       = a0 * go;                       // the controller's DC transconductance
  assign kz       = wp1 / wz;                      // its high-frequency share, from the zero
  assign r_loop   = 1.0 / (go * (1.0 + a0));       // the loop's own DC droop
  assign slew_a_s = gm_pass * GATE_SLEW_V_S;       // fastest change of the pass current
  assign k_supply = 10.0 ** (-PSRR_1K_DB / 20.0);  // supply gain at 1 kHz
  assign v_top    = (vin > 0.0) ? vin : 0.0;       // VOUT stays within 0..VIN

  // Enable timing and soft start: the ramp starts T_EN_S after PD falls
  real  t_enabled_next, vramp_next;
  logic ramping_next;
  assign t_enabled_next = pd ? 0.0 : t_enabled + DT_S;
  assign ramping_next   = !pd && (ramping || (t_enabled_next >= T_EN_S));
  assign vramp_next     = ramping ? clamp(vramp + SS_SLOPE_V_S * DT_S, 0.0, DIV_RATIO * SS_CLAMP_V) : 0.0;

  // Supply rejection: the one-pole high-pass at P1, backward Euler
  real vr_next;
  assign vr_next = pd ? 0.0 : (vr + k_supply * (vin - vin_last)) / (1.0 + wp1 * DT_S);

  // Target and error at VOUT
  real vset, vt, e;
  assign vset = (DIV_RATIO * vref < vramp) ? DIV_RATIO * vref : vramp;
  assign vt   = vset + vr - (R_LOAD_OHM - r_loop) * iload;
  assign e    = vt - v_node;

  // Small signal: K(s) e + go e, with the lag x backward Euler
  real x_lin, i_lin;
  assign x_lin = (x + wp1 * DT_S * k0 * e) / (1.0 + wp1 * DT_S);
  assign i_lin = kz * k0 * e + (1.0 - kz) * x_lin + go * e;

  // Large signal: outside its dead zone the booster asks for the slope that closes e in T_BOOST_S
  real edge_v, dvdt_now, i_demand;
  logic boosting;
  assign edge_v   = DIV_RATIO * BOOST_DEAD_FB_V;
  assign dvdt_now = (ipass - iload) / CLOAD_F;
  assign boosting = (e > edge_v) || (e < -edge_v);
  assign i_demand = boosting ? ipass + CLOAD_F * (e / T_BOOST_S - dvdt_now) : i_lin;

  // Gate slew through the pass gm, and the pass device's range from off to its on-resistance
  real i_max, i_slewed;
  assign i_max    = (vin > v_node) ? (vin - v_node) / RON_OHM : 0.0;
  assign i_slewed = clamp(ipass + clamp(i_demand - ipass, -slew_a_s * DT_S, slew_a_s * DT_S), 0.0, i_max);

  // Output node, forward Euler; at the on-resistance limit backward Euler
  real v_drop, i_step, v_step;
  logic at_ron;
  assign v_drop = (v_node + DT_S * (vin / RON_OHM - iload) / CLOAD_F) / (1.0 + DT_S / (RON_OHM * CLOAD_F));
  assign at_ron = (vin > v_drop) && (i_slewed >= (vin - v_drop) / RON_OHM);
  assign i_step = at_ron ? (vin - v_drop) / RON_OHM : i_slewed;
  assign v_step = at_ron ? v_drop : v_node + DT_S * (i_step - iload) / CLOAD_F;

  // The next step. Power-down: every branch off, and the load drains VOUT. The lag follows the pass
  // current wherever the linear law did not set it, so that the return to the linear region is
  // bumpless and the lag does not wind up.
  real ipass_next, x_next, v_node_next;
  assign ipass_next  = pd ? 0.0 : i_step;
  assign v_node_next = pd ? clamp(v_node - DT_S * iload / CLOAD_F, 0.0, v_top) : clamp(v_step, 0.0, v_top);
  assign x_next      = pd ? 0.0
                     : (!boosting && i_step == i_lin) ? x_lin : (i_step - (kz * k0 + go) * e) / (1.0 - kz);

  always @(posedge clk) begin
    ipass     <= ipass_next;
    x         <= x_next;
    vramp     <= vramp_next;
    vr        <= vr_next;
    vin_last  <= vin;
    t_enabled <= t_enabled_next;
    v_node    <= v_node_next;
    ramping   <= ramping_next;
  end

  assign vout = v_node;
  assign iin  = pd ? IPD_A : ipass + IQ_A;

  initial begin
    ipass     = 0.0;
    x         = 0.0;
    vramp     = 0.0;
    vr        = 0.0;
    vin_last  = 0.0;
    t_enabled = 0.0;
    v_node    = 0.0;
    ramping   = 1'b0;
  end

endmodule
