Notavo error amplifier gain from FB to GATE, ea alone in a loop of plain elements
* Defaults for a run of its own; signoff's .param lines come after these and win.
* 1 mA: the pass device is in strong inversion (gmPT 14 to 17 mS in the loop table), so GATE sits
* well inside its range at every corner's input, away from the no-load end, where GATE rests a
* threshold below VIN, and from dropout's 30 mV floor at 20 mA. The load capacitance does not enter
* at 10 Hz; 100 pF, the loop grid's largest, is what the load-step rows use.
.param vdd=1.8 vref=0.6 iload=1e-3 cload=1e-10

* The cell ea is the only cell here (signoff supplies it, extracted). Its next stage and its
* surroundings are the regulator's, written out as deck elements: a bench on ea with FB fixed put
* GATE at a rail and the bias cell in its zero-current state, so the loop stays closed, and the
* bias cell's outputs are ideal sources that have no such state.

* SUPPLY, REFERENCE AND ENABLE
vsupply supply 0 {vdd}
rsupply supply vin 1
vreference reference 0 dc {vref} ac 1
rreference reference vref 10k
creference vref 0 10p
* Enabled: pd low, pdb at VIN, as the power-down control drives them in use.
vpower_down pd 0 0
vpower_up pdb vin 0

* BIAS, HELD FIXED OVER THE CORNERS
* The bias cell's outputs at tt, read in a scratch run of the whole regulator's operating point
* (src/notavo.spice, 1.8 V, 1 mA, ea extracted): it sinks 1.003 uA out of each of ea's ibn pins and
* sources 1.034 uA into each ibp pin, its "1.0 uA per output at typical". The same run at ss_hot,
* ff_cold and ff_hot gave 1.09, 0.95 and 1.41 uA; the bench keeps the tt values at every corner, so
* its rows show ea's own spread and not the bias cell's.
isink0 ibn0 0 dc 1.003u
isink1 ibn1 0 dc 1.003u
isource0 vin ibp0 dc 1.034u
isource1 vin ibp1 dc 1.034u
* Soft start over: the bias cell clamps SS at 1.05 V in that tt run (its clamp holds 1.0 to 1.1 V),
* far above VREF, so the pair's VREF side alone sets the reference. Fixed over the corners as well.
vsoft_start ss 0 dc 1.05

* ERROR AMPLIFIER
xdut vin 0 vref fb ss gate vout pd pdb ibn0 ibn1 ibp0 ibp1 ea

* PASS DEVICE, as cells/pass.sch draws it: W 3 mm in 400 fingers of 7.5 um, L 0.5 um; its wire
* loads are left out, as they do not enter at 10 Hz.
xmpass vout gate vin vin sg13_hv_pmos w=3000u l=0.5u ng=400

* OUTPUT CAPACITOR, as cells/cout.sch: two 10 pF MIM squares, 20 pF from VOUT to ground.
xcout1 vout 0 cap_cmim w=81.65e-6 l=81.65e-6
xcout2 vout 0 cap_cmim w=81.65e-6 l=81.65e-6

* DIVIDER, as cells/divider.sch at typical sheet resistance: each half is three 25.8 kOhm strips,
* 77.4 kOhm, so FB is VSNS/2 and 7.75 uA flows at 1.2 V. Only the equal halves matter at 10 Hz; its
* 20 pF feedforward capacitor across the upper half is left out, as its zero is at 100 kHz.
rupper vsns fb 77.4k
rlower fb 0 77.4k

* Sense tied to the output as in use; the 0 V source keeps both nets named.
vsense vout vsns 0

* LOAD
* The sink fades out below 0.2 V, smoothly: a kink there stopped the solver on fast edges.
bload vsns 0 i={iload}*tanh(max(v(vsns), 0)/0.05)
cdecoupling vsns 0 {cload}
* The second injection's small signal, a load current with no DC part
iinject vsns 0 dc 0 ac 0

.control
set num_threads=1

* NO TRANSIENT FALLBACK
* A zero step turns off ngspice's transient operating point, which is not a DC solution: an
* operating point that Newton, gmin and source stepping cannot find then fails the run.
optran 0 1 1 0 10u 0

op
if $sim_status ne 0
  echo "ea_gain: no operating point without the transient fallback, no figure"
  quit
end

* REGULATION AT THE OPERATING POINT
* Within 1% of 1.2 V: outside it the loop is not regulating and ea is not where its row names it.
let sense = v(vsns)
if sense lt 1.188 or sense gt 1.212
  echo "ea_gain: sense node at $&sense V, not within 1% of 1.2 V, no figure"
  quit
end
echo "ea_gain: sense node at $&sense V"

* TWO INJECTIONS
* GATE = Ad (FB - VREF) + Acm (FB + VREF)/2. With the signal on VREF the loop holds FB - VREF to
* the reference's signal over the loop gain, while the common mode is the whole signal: GATE over
* FB - VREF alone then reads Ad plus Acm times the loop gain, 26 to 36 dB too low at the ff corners
* (doc/failures.md). A second run with the signal in the load current moves FB against a quiet
* VREF, and the two runs together give Ad and Acm apart. 10 Hz is each sweep's first point.
ac dec 50 10 1g
if $sim_status ne 0
  echo "ea_gain: small-signal run with the signal on VREF failed, no figure"
  quit
end
set reference_plot = $curplot
let g1 = v(gate)
let d1 = v(fb) - v(vref)
let c1 = (v(fb) + v(vref))/2

alter @vreference[acmag] = 0
alter @iinject[acmag] = 1
ac dec 50 10 1g
if $sim_status ne 0
  echo "ea_gain: small-signal run with the signal in the load failed, no figure"
  quit
end

* A probe that names no node leaves the gain at its zero start, which ends the run without a figure.
let ea = 0*frequency
let ea_cm = 0*frequency
let g2 = v(gate)
let d2 = v(fb) - v(vref)
let c2 = (v(fb) + v(vref))/2
let ea = ({$reference_plot}.g1*c2 - g2*{$reference_plot}.c1)/({$reference_plot}.d1*c2 - d2*{$reference_plot}.c1)
let ea_cm = ({$reference_plot}.g1*d2 - g2*{$reference_plot}.d1)/({$reference_plot}.c1*d2 - c2*{$reference_plot}.d1)
let ea_mag_10 = mag(ea[0])
if ea_mag_10 le 0
  echo "ea_gain: GATE or FB of ea not found, or no signal between FB and VREF, no figure"
  quit
end
let ea_cm_db_10 = db(ea_cm[0])
echo "ea_gain: common-mode gain at 10 Hz $&ea_cm_db_10 dB"

* SIGN
* The pass device is a PMOS: GATE must rise with FB, so the gain's real part is positive at 10 Hz,
* its phase within 90 degrees of zero. An inverted ea sits within 90 degrees of 180. ea's own pole
* puts the phase on the extracted ea at -79 to -82 degrees at tt and ff_hot (near 2 Hz) and at -31 to
* -36 degrees at ss (near 15 Hz); one pole cannot pass -90.
let ea_phase_10 = 180/pi*ph(ea[0])
echo "ea_gain: phase at 10 Hz $&ea_phase_10 deg"
if abs(ea_phase_10) ge 90
  echo "ea_gain: GATE falls as FB rises at 10 Hz (phase $&ea_phase_10 deg), the loop's sign is wrong, no figure"
  quit
end

let ea_gain_db = 20*log10(ea_mag_10)
echo "ea_gain_db = $&ea_gain_db"

* UNITY-GAIN FREQUENCY
* The first fall of ea's gain through 1, interpolated in log frequency; none in the sweep, no figure.
let ea_db = db(ea)
let n = length(ea_db)
let i = 1
let ea_ugf_hz = 0
while i lt n
  if ea_db[i - 1] ge 0 and ea_db[i] lt 0
    let fraction = ea_db[i - 1]/(ea_db[i - 1] - ea_db[i])
    let ea_ugf_hz = 10^(log10(real(frequency[i - 1])) + fraction*(log10(real(frequency[i])) - log10(real(frequency[i - 1]))))
    break
  end
  let i = i + 1
end
if ea_ugf_hz gt 0
  echo "ea_ugf_hz = $&ea_ugf_hz"
else
  echo "ea_gain: ea's gain does not fall through 1 between 10 Hz and 1 GHz, no unity-gain frequency"
end
.endc
.end
