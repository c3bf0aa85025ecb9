Notavo supply rejection at 1 kHz
.param vdd=1.8 vref=0.6 iload=0.01 cload=1e-10
.include src/notavo.spice

* SUPPLY, REFERENCE AND ENABLE
* An AC bench has no power-down phase: PD is held low and the operating point is checked instead.
vsupply supply 0 dc {vdd} ac 1
rsupply supply vin 1
vreference reference 0 {vref}
rreference reference vref 10k
creference vref 0 10p
vpower_down pd_source 0 0
rpower_down pd_source pd 1k

xdut vin 0 vout vout vref pd notavo

* LOAD
* The sink fades out below 0.2 V, smoothly: a kink there stopped the solver on fast edges.
bload vout 0 i={iload}*tanh(max(v(vout), 0)/0.05)
cdecoupling vout 0 {cload}

.control
* NO TRANSIENT FALLBACK
* A zero step turns off ngspice's transient operating point, which is not a DC solution: an
* operating point that Newton, gmin and source stepping cannot find then fails the run.
optran 0 1 1 0 10u 0

op
if $sim_status ne 0
  echo "psrr: no operating point without the transient fallback"
  quit
end
let vout_op = v(vout)
if vout_op lt 1.188 or vout_op gt 1.212
  echo "psrr: output at $&vout_op V at the operating point, not within 1% of 1.2 V"
  quit
end

ac lin 1 1k 1k
if $sim_status ne 0
  echo "psrr: small-signal run failed"
  quit
end
let ratio = mag(v(vout)/v(vin))
if ratio gt 0
  let psrr_db = -20*log10(ratio)
  echo "psrr_db = $&psrr_db"
else
  echo "psrr: no ripple reaches the output, check the bench"
end

* Sweep for the datasheet (tools/datasheet.py), at the same operating point
ac dec 20 10 100meg
if $sim_status ne 0
  echo "psrr: small-signal sweep failed"
  quit
end
set wr_singlescale
set wr_vecnames
wrdata psrr_sweep.txt v(vout) v(vin)
.endc
.end
