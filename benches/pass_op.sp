Notavo pass device and error amplifier devices: small-signal figures against current for the loop model
* Defaults for a run of its own; signoff's .param lines come after these and win.
.param vdd=1.8

* PASS DEVICE
* VOUT is held at 1.2 V and VSG is stepped; the model interpolates against the printed current.
vsupply vin 0 {vdd}
xpass vin gate vout pass
vsourcegate vin gate dc 0.5
vload vout 0 dc 1.2

* EA DEVICE KINDS
* Each kind is diode-connected on its own sink or source: input pair lv PMOS 20/1, cascode hv NMOS 8/1,
* stage 2 and feedforward hv NMOS 4/1, sinks and tracking mirrors hv NMOS 48/4, mirrors and pull-up
* hv PMOS 16/2 (units in um).
xlvp dlvp dlvp vin vin sg13_lv_pmos w=20u l=1u ng=4
ilvp dlvp 0 dc 1u
xcasc dcasc dcasc 0 0 sg13_hv_nmos w=8u l=1u ng=4
icasc vin dcasc dc 1u
xstage dstage dstage 0 0 sg13_hv_nmos w=4u l=1u ng=2
istage vin dstage dc 1u
xsink dsink dsink 0 0 sg13_hv_nmos w=48u l=4u ng=12
isinkn vin dsink dc 1u
xmirror dmirror dmirror vin vin sg13_hv_pmos w=16u l=2u ng=8
imirror dmirror 0 dc 1u

.control
set num_threads=1
* NO TRANSIENT FALLBACK
* A zero step turns off ngspice's transient operating point, which is not a DC solution.
optran 0 1 1 0 10u 0

* PASS DEVICE SWEEP
* Gate levels below ground are left out: the regulator's GATE cannot go there.
let number = 0
foreach vsg 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.1 1.2 1.3 1.4 1.5
  alter vsourcegate dc = $vsg
  op
  if $sim_status ne 0
    echo "pass_op: no operating point at VSG $vsg V, no figures printed"
    quit
  end
  if v(gate) ge 0
    let gm = @n.xpass.xm1.nsg13_hv_pmos[gm]
    let gds = @n.xpass.xm1.nsg13_hv_pmos[gds]
    let cgs = @n.xpass.xm1.nsg13_hv_pmos[cgs] + @n.xpass.xm1.nsg13_hv_pmos[cgsol]
    let cgd = @n.xpass.xm1.nsg13_hv_pmos[cgd] + @n.xpass.xm1.nsg13_hv_pmos[cgdol]
    let cgb = @n.xpass.xm1.nsg13_hv_pmos[cgb]
    let ids = i(vload)
    echo "pass_vsg$&number = $vsg"
    echo "pass_ids$&number = $&ids"
    echo "pass_gm$&number = $&gm"
    echo "pass_gds$&number = $&gds"
    echo "pass_cgs$&number = $&cgs"
    echo "pass_cgd$&number = $&cgd"
    echo "pass_cgb$&number = $&cgb"
    let number = number + 1
  end
end

* EA DEVICE SWEEP
let number = 0
foreach current 5e-7 1e-6 2e-6 5e-6 1e-5 2e-5 5e-5 1e-4 2e-4 5e-4
  alter ilvp dc = $current
  alter icasc dc = $current
  alter istage dc = $current
  alter isinkn dc = $current
  alter imirror dc = $current
  op
  if $sim_status ne 0
    echo "pass_op: no operating point of the ea devices at $current A, no figures printed"
    quit
  end
  echo "ea_i$&number = $current"
  let gm = @n.xlvp.nsg13_lv_pmos[gm]
  let gds = @n.xlvp.nsg13_lv_pmos[gds]
  let cdd = @n.xlvp.nsg13_lv_pmos[cdd] + @n.xlvp.nsg13_lv_pmos[cgdol]
  echo "lvp_gm$&number = $&gm"
  echo "lvp_gds$&number = $&gds"
  echo "lvp_cdd$&number = $&cdd"
  let gm = @n.xcasc.nsg13_hv_nmos[gm]
  let gds = @n.xcasc.nsg13_hv_nmos[gds]
  let css = @n.xcasc.nsg13_hv_nmos[css] + @n.xcasc.nsg13_hv_nmos[cgsol]
  let cdd = @n.xcasc.nsg13_hv_nmos[cdd] + @n.xcasc.nsg13_hv_nmos[cgdol]
  echo "casc_gm$&number = $&gm"
  echo "casc_gds$&number = $&gds"
  echo "casc_css$&number = $&css"
  echo "casc_cdd$&number = $&cdd"
  let gm = @n.xstage.nsg13_hv_nmos[gm]
  let gds = @n.xstage.nsg13_hv_nmos[gds]
  let cgg = @n.xstage.nsg13_hv_nmos[cgg] + @n.xstage.nsg13_hv_nmos[cgsol] + @n.xstage.nsg13_hv_nmos[cgdol]
  let cgd = @n.xstage.nsg13_hv_nmos[cgd] + @n.xstage.nsg13_hv_nmos[cgdol]
  let cdd = @n.xstage.nsg13_hv_nmos[cdd] + @n.xstage.nsg13_hv_nmos[cgdol]
  echo "stage_gm$&number = $&gm"
  echo "stage_gds$&number = $&gds"
  echo "stage_cgg$&number = $&cgg"
  echo "stage_cgd$&number = $&cgd"
  echo "stage_cdd$&number = $&cdd"
  let gm = @n.xsink.nsg13_hv_nmos[gm]
  let gds = @n.xsink.nsg13_hv_nmos[gds]
  let cdd = @n.xsink.nsg13_hv_nmos[cdd] + @n.xsink.nsg13_hv_nmos[cgdol]
  echo "sink_gm$&number = $&gm"
  echo "sink_gds$&number = $&gds"
  echo "sink_cdd$&number = $&cdd"
  let gm = @n.xmirror.nsg13_hv_pmos[gm]
  let gds = @n.xmirror.nsg13_hv_pmos[gds]
  let cdd = @n.xmirror.nsg13_hv_pmos[cdd] + @n.xmirror.nsg13_hv_pmos[cgdol]
  echo "mirror_gm$&number = $&gm"
  echo "mirror_gds$&number = $&gds"
  echo "mirror_cdd$&number = $&cdd"
  let number = number + 1
end
.endc
.end
