Notavo bias start-up, power-down and soft start, pdctl and bias alone
.param vdd=1.8 vref=0.6 iload=0 cload=0

* SUPPLY AND POWER DOWN
* Ramps in 10 us and runs, is powered down from 50 us to 80 us, and is enabled again at 80 us.
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vpower_down pd_source 0 pwl(0 0 50u 0 50.01u {vdd} 80u {vdd} 80.01u 0)
rpower_down pd_source pd_pin 1k
vsupply_level supply_level 0 {vdd}

* The cells' own supply current is read before the ea loads take theirs.
vcell vin vin_cell 0
xpdctl vin_cell 0 pd_pin pd pdb pdctl
xbias vin_cell 0 pd pdb ss ibn0 ibn1 ibp0 ibp1 bias

* EA LOADS
* Each sink pin sees a diode-connected PMOS at VIN, each source pin a diode-connected NMOS.
xsink_load0 ibn0 ibn0 sink_top0 sink_top0 sg13_hv_pmos w=2u l=2u ng=1
vsink_probe0 vin sink_top0 0
xsink_load1 ibn1 ibn1 sink_top1 sink_top1 sg13_hv_pmos w=2u l=2u ng=1
vsink_probe1 vin sink_top1 0
xsource_load0 ibp0 ibp0 source_bottom0 0 sg13_hv_nmos w=2u l=2u ng=1
vsource_probe0 source_bottom0 0 0
xsource_load1 ibp1 ibp1 source_bottom1 0 sg13_hv_nmos w=2u l=2u ng=1
vsource_probe1 source_bottom1 0 0
* ea gates on pd, pdb and SS
xpd_load pd 0 cap_cmim w=25.8u l=25.8u
xpdb_load pdb 0 cap_cmim w=25.8u l=25.8u
xss_load ss 0 cap_cmim w=3.65u l=3.65u

.save v(vin) v(pd_pin) v(ss) v(supply_level) i(vcell) i(vsource_probe0) i(vsource_probe1) i(vsink_probe0)

.control
* NO OPERATING POINT
* The run starts unpowered, with every node at 0 V (uic). An operating point at 0 V input has
* nodes held by leakage alone, which ngspice does not find at the cold corners.
tran 10n 100u 0 50n uic
if $sim_status ne 0
  echo "bias_start: transient failed"
  quit
end
let length_time = length(time)
let time_end = time[length_time - 1]
if time_end lt 99.9e-6
  echo "bias_start: transient stopped early at $&time_end s"
  quit
end
let vdd_level = v(supply_level)[length_time - 1]

* RUN, FIRST ENABLE
meas tran source0_run avg i(vsource_probe0) from=46u to=50u
meas tran source1_run avg i(vsource_probe1) from=46u to=50u
meas tran sink0_run avg i(vsink_probe0) from=46u to=50u
meas tran cell_run avg i(vcell) from=46u to=50u
meas tran ss_run avg v(ss) from=46u to=50u
* The sinks take their current from VIN through the loads, the sources through vcell, so only
* the sources are taken off the cells' own current.
let ibias_ua = source0_run*1e6
let ibn_ua = sink0_run*1e6
let ss_v = ss_run
let run_ua = (cell_run - source0_run - source1_run)*1e6
echo "ibias_ua = $&ibias_ua"
echo "ibn_ua = $&ibn_ua"
echo "ss_v = $&ss_v"
echo "run_ua = $&run_ua"

* The start is timed only once the bias runs, since a threshold of 90% of nothing is crossed by noise.
* The last rising crossing is taken, past the start-up kick; a bias already running when VIN
* reaches 90% counts as a start time of 0.
if source0_run gt 0.1e-6
  let supply_high = 0.9*vdd_level
  let current_high = 0.9*source0_run
  let supply_reached = 0
  let bias_reached = 0
  meas tran supply_reached when v(vin)=$&supply_high rise=1
  meas tran bias_reached when i(vsource_probe0)=$&current_high rise=last to=50u
  if supply_reached gt 0 and bias_reached gt 0
    let start_us = max(0, (bias_reached - supply_reached)*1e6)
    echo "start_us = $&start_us"
  end
end

* POWER DOWN
meas tran cell_down avg i(vcell) from=76u to=80u
let pd_ua = cell_down*1e6
echo "pd_ua = $&pd_ua"

* SECOND ENABLE
if source0_run gt 0.1e-6
  let pd_half = 0.5*vdd_level
  let enabled = 0
  let ss_ready = 0
  meas tran enabled when v(pd_pin)=$&pd_half fall=1 from=70u
  meas tran ss_ready when v(ss)=0.6 rise=1 from=80u
  if enabled gt 0 and ss_ready gt 0
    let ss_ramp_us = (ss_ready - enabled)*1e6
    echo "ss_ramp_us = $&ss_ramp_us"
  end
end
.endc
.end
