Notavo small-signal operating point for the hand loop table
.param iload=0 cload=0
.include src/notavo.spice

xdut vin 0 vout vsns vref pd notavo
vsense vout vsns 0

vsupply supply 0 {vdd}
rsupply supply vin 1
vreference reference 0 {vref}
rreference reference vref 10k
creference vref 0 10p
vpowerdown powerdown 0 0
rpowerdown powerdown pd 1k
bload vout 0 i={iload}*tanh(max(v(vout), 0)/0.05)
cload vout 0 {cload}

.control
set num_threads=1
* NO TRANSIENT FALLBACK
optran 0 1 1 0 10u 0
op
if $sim_status ne 0
  echo "loop_op: no operating point without the transient fallback, none printed"
  quit
end
let sense = v(vout)
if sense > 1.1 and sense < 1.3
  let rdiv = v(vsns) / i(vsense)
  let gm_m1 = @n.xdut.xea.xm1.nsg13_lv_pmos[gm]
  * The pair is undegenerated: its sources sit on tail
  let rdeg = 0
  let gds_m1 = @n.xdut.xea.xm1.nsg13_lv_pmos[gds]
  let gm_m6 = @n.xdut.xea.xm6.nsg13_hv_nmos[gm]
  let gds_m6 = @n.xdut.xea.xm6.nsg13_hv_nmos[gds]
  let cdd_m6 = @n.xdut.xea.xm6.nsg13_hv_nmos[cdd] + @n.xdut.xea.xm6.nsg13_hv_nmos[cgdol]
  let gds_m4 = @n.xdut.xea.xm4.nsg13_hv_nmos[gds]
  let gm_m10 = @n.xdut.xea.xm10.nsg13_hv_pmos[gm]
  let gds_m10 = @n.xdut.xea.xm10.nsg13_hv_pmos[gds]
  let cdd_m10 = @n.xdut.xea.xm10.nsg13_hv_pmos[cdd] + @n.xdut.xea.xm10.nsg13_hv_pmos[cgdol]
  let gds_m8 = @n.xdut.xea.xm8.nsg13_hv_pmos[gds]
  let gm_m12 = @n.xdut.xea.xm12.nsg13_hv_nmos[gm]
  let gds_m12 = @n.xdut.xea.xm12.nsg13_hv_nmos[gds]
  let cgg_m12 = @n.xdut.xea.xm12.nsg13_hv_nmos[cgg]
  let gds_m13 = @n.xdut.xea.xm13.nsg13_hv_pmos[gds]
  let gm_mf1 = @n.xdut.xea.xmf1.nsg13_hv_nmos[gm]
  let cgg_mf1 = @n.xdut.xea.xmf1.nsg13_hv_nmos[cgg]
  let gm_pass = @n.xdut.xpass.xm1.nsg13_hv_pmos[gm]
  let gds_pass = @n.xdut.xpass.xm1.nsg13_hv_pmos[gds]
  let cgs_pass = @n.xdut.xpass.xm1.nsg13_hv_pmos[cgs] + @n.xdut.xpass.xm1.nsg13_hv_pmos[cgsol]
  let cgd_pass = @n.xdut.xpass.xm1.nsg13_hv_pmos[cgd] + @n.xdut.xpass.xm1.nsg13_hv_pmos[cgdol]
  echo "gm_m1 = $&gm_m1"
  echo "rdeg = $&rdeg"
  echo "gds_m1 = $&gds_m1"
  echo "gm_m6 = $&gm_m6"
  echo "gds_m6 = $&gds_m6"
  echo "cdd_m6 = $&cdd_m6"
  echo "gds_m4 = $&gds_m4"
  echo "gm_m10 = $&gm_m10"
  echo "gds_m10 = $&gds_m10"
  echo "cdd_m10 = $&cdd_m10"
  echo "gds_m8 = $&gds_m8"
  echo "gm_m12 = $&gm_m12"
  echo "gds_m12 = $&gds_m12"
  echo "cgg_m12 = $&cgg_m12"
  echo "gds_m13 = $&gds_m13"
  echo "gm_mf1 = $&gm_mf1"
  echo "cgg_mf1 = $&cgg_mf1"
  echo "gm_pass = $&gm_pass"
  echo "gds_pass = $&gds_pass"
  echo "cgs_pass = $&cgs_pass"
  echo "cgd_pass = $&cgd_pass"
  echo "rdiv = $&rdiv"
else
  echo "loop_op: output at $&sense V does not regulate, no operating point printed"
end
.endc
.end
