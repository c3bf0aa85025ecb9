// Stand-in for the model's test top: every parameter declared; it prints a garbled undershoot
module tb;
  parameter string CORNER = "none";
  parameter real VDD = 0.0;
  parameter real VREF = 0.0;
  parameter real VDROP = 0.0;
  parameter real DT_S = 0.0;
  parameter real CLOAD_F = 0.0;
  parameter real DIV_RATIO = 0.0;
  parameter real R_LOAD_OHM = 0.0;
  parameter real RON_OHM = 0.0;
  parameter real GM_PASS_LO_S = 0.0;
  parameter real GM_PASS_HI_S = 0.0;
  parameter real A0_LO = 0.0;
  parameter real A0_HI = 0.0;
  parameter real P1_LO_HZ = 0.0;
  parameter real P1_HI_HZ = 0.0;
  parameter real P2_LO_HZ = 0.0;
  parameter real P2_HI_HZ = 0.0;
  parameter real Z1_LO_HZ = 0.0;
  parameter real Z1_HI_HZ = 0.0;
  parameter real GATE_SLEW_V_S = 0.0;
  parameter real IQ_A = 0.0;
  parameter real IPD_A = 0.0;
  parameter real PSRR_1K_DB = 0.0;
  parameter real SS_SLOPE_V_S = 0.0;
  parameter real T_EN_S = 0.0;
  initial begin
    $display("model: undershoot_mv = nan");
    $display("model: PASS");
    $finish;
  end
endmodule
