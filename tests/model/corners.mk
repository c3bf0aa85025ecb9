# Notavo real-number model: one parameter set a corner, for the self-checking bench tests/model/tb_notavo.sv
# (make model-test). Every value is NAME=value as tb takes it (iverilog -P tb.NAME=value, verilator
# -GNAME=value); a name left out keeps the model's default, which is the tt set below.
#
# The figures are typed by hand from the runs named here, until the model bench generates them from
# block simulations at each corner. Every run simulated the extracted ea and the other cells from
# their schematics.
#   The sign-off run that README's "Results" and signoff/pending report: dropout at 20 mA gives
#     RON_OHM = dropout / 20 mA; GATE_SLEW_V_S is the slower of the gate_slew_down and gate_slew_up rows
#     (the rise at every corner); quiescent current (69.1 to 69.6 uA over 1.5 to 3.3 V, 69.1 taken),
#     power-down current and supply rejection at 1.8 V.
#   make looptable (bench pass_op, doc/looptable.md): the pass device's gm at 0.1 and 20 mA.
#   make typical, loop bench at tt, 100 pF, 0.1 and 20 mA (build/typical-loop): A0 is the loop gain at
#     10 Hz (103.7 and 90.6 dB); P1, P2 and Z1 are a least-squares fit of one zero over two poles to
#     the measured loop gain up to ten times its crossover, which gives 23 and 102 deg of margin
#     against the bench's 29.2 and 101.2 deg.
#   make typical, function bench at tt, 1.8 V (build/typical): VOUT 1.200080 V at 1 mA and 1.199904 V
#     at 20 mA, so R_LOAD_OHM = 0.0093 ohm.
#   doc/design.md, "Large signal": SS passes 0.6 V 5.5 to 8 us after the bias starts, so VOUT rises
#     1.2 V in about 6.5 us (SS_SLOPE_V_S = 1.85e5); T_EN_S = 1 us is a hand figure that no bench
#     measures, set so that the model's enable at tt (12.3 us) is near the enable row's 11.4 us.
# MODEL_SET_<corner> lists what differs from tt; the Makefile lays it over MODEL_PARAMS_tt.
# Where a corner has no figure of its own, it takes tt's and says so. No corner has its own loop
# figures yet (the loop at ss_cold and ss_hot has no regulating operating point at 1.5 V), nor its own
# load regulation, quiescent current, soft-start slope or enable delay; the power-down row gives
# 0.10 to 0.32 uA over the other corners without naming them, so every corner takes tt's.

MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

# tt, 1.8 V, 27 C: the model's defaults, and the base of every other corner. GATE 0.33 V/us down and
# 0.23 up; psrr 42.9 dB; power-down 0.17 uA.
MODEL_PARAMS_tt := VDD=1.8 CLOAD_F=120e-12 R_LOAD_OHM=0.0093 RON_OHM=12.1 \
  GM_PASS_LO_S=2.66e-3 GM_PASS_HI_S=82.8e-3 A0_LO=1.53e5 A0_HI=3.40e4 P1_LO_HZ=8.9 P1_HI_HZ=10.0 \
  P2_LO_HZ=35.5e3 P2_HI_HZ=282e3 Z1_LO_HZ=891e3 Z1_HI_HZ=126e3 GATE_SLEW_V_S=0.23e6 IQ_A=69.1e-6 \
  IPD_A=0.17e-6 PSRR_1K_DB=42.9 SS_SLOPE_V_S=1.85e5 T_EN_S=1.0e-6

# ss_cold, 1.5 V, -40 C: dropout 214 mV; GATE 0.17 to 0.18 V/us down and 0.11 up; psrr has no
# operating point at 1.8 V cold, so tt's.
MODEL_SET_ss_cold := VDD=1.5 RON_OHM=10.7 GM_PASS_LO_S=3.24e-3 GM_PASS_HI_S=76.9e-3 GATE_SLEW_V_S=0.11e6

# ss_hot, 1.5 V, 105 C: dropout 338 mV, so 20 mA at 1.5 V is in dropout; GATE 0.29 V/us down and 0.21
# up; psrr 39.4 dB at 1.8 V.
MODEL_SET_ss_hot := VDD=1.5 RON_OHM=16.9 GM_PASS_LO_S=2.11e-3 GM_PASS_HI_S=70.0e-3 GATE_SLEW_V_S=0.21e6 \
  PSRR_1K_DB=39.4

# ff_cold, 3.3 V, -40 C: dropout 178 mV; GATE 0.30 V/us down and 0.22 to 0.24 up (the lower taken);
# psrr has no operating point at 1.8 V cold, so tt's.
MODEL_SET_ff_cold := VDD=3.3 RON_OHM=8.9 GM_PASS_LO_S=3.33e-3 GM_PASS_HI_S=98.4e-3 GATE_SLEW_V_S=0.22e6

# ff_hot, 3.3 V, 105 C: dropout 316 mV; GATE 0.63 to 0.68 V/us down and 0.51 to 0.52 up. The loop
# table has no ff_hot column, so the pass gm is ff_cold's; psrr is not given by corner, so tt's.
MODEL_SET_ff_hot := VDD=3.3 RON_OHM=15.8 GM_PASS_LO_S=3.33e-3 GM_PASS_HI_S=98.4e-3 GATE_SLEW_V_S=0.51e6
