Notavo thin-oxide stress: input ramped and stepped with PD high
.param vdd=1.8 vref=0.6 iload=0 cload=1e-10
.include src/notavo.spice

* SUPPLY, REFERENCE AND POWER DOWN
* The bench sets the input itself: 0 to 3.3 V in 10 us, held, down to 1.5 V in 10 us and held until
* settled, then 1.5 to 3.3 V in 1 us. PD follows the input, high throughout.
vsupply supply 0 pwl(0 0 10u 3.3 30u 3.3 40u 1.5 70u 1.5 71u 3.3)
rsupply supply vin 1
vreference reference 0 {vref}
rreference reference vref 10k
creference vref 0 10p
vpower_down pd_source 0 pwl(0 0 10u 3.3 30u 3.3 40u 1.5 70u 1.5 71u 3.3)
rpower_down pd_source pd 1k

xdut vin 0 vout vout vref pd notavo

* LOAD
* The sink fades out below 0.2 V, smoothly: a kink there stopped the solver on fast edges.
bload vout 0 i={iload}*tanh(max(v(vout), 0)/0.05)
cdecoupling vout 0 {cload}

* THIN-OXIDE DEVICES
* The input pair of ea: M1 (f1, FB, tail), M2 (f2, VREF, tail), M3 (f2, SS, tail); the slew booster's pair:
* MB1 (xb1, FB, tb), MB2 (xb2, VREF, tb), MB3 (xb2, SS, tb). Each has its bulk on its source.
.save v(vin) v(vref) v(xdut.fb) v(xdut.ss) v(xdut.xea.f1) v(xdut.xea.f2) v(xdut.xea.tail)
+ v(xdut.xea.xb1) v(xdut.xea.xb2) v(xdut.xea.tb)

.control
* NO OPERATING POINT
* The run starts unpowered, with every node at 0 V (uic). An operating point at 0 V input has
* nodes held by leakage alone, which ngspice does not find at the cold corners.
tran 20n 90u 0 50n uic
if $sim_status ne 0
  echo "lv_stress: transient failed"
  quit
end
let length_time = length(time)
let time_end = time[length_time - 1]
if time_end lt 89.9e-6
  echo "lv_stress: transient stopped early at $&time_end s"
  quit
end

* LARGEST VOLTAGE ACROSS ANY TERMINAL PAIR
* Drain to gate, drain to source and gate to source of each device. A probe that names no node
* leaves the figure at its negative start, which ends the run without one.
let lv_max_v = -1
let stress_m1 = max(vecmax(abs(v(xdut.xea.f1) - v(xdut.fb))), max(vecmax(abs(v(xdut.xea.f1) - v(xdut.xea.tail))), vecmax(abs(v(xdut.fb) - v(xdut.xea.tail)))))
let stress_m2 = max(vecmax(abs(v(xdut.xea.f2) - v(vref))), max(vecmax(abs(v(xdut.xea.f2) - v(xdut.xea.tail))), vecmax(abs(v(vref) - v(xdut.xea.tail)))))
let stress_m3 = max(vecmax(abs(v(xdut.xea.f2) - v(xdut.ss))), max(vecmax(abs(v(xdut.xea.f2) - v(xdut.xea.tail))), vecmax(abs(v(xdut.ss) - v(xdut.xea.tail)))))
let stress_mb1 = max(vecmax(abs(v(xdut.xea.xb1) - v(xdut.fb))), max(vecmax(abs(v(xdut.xea.xb1) - v(xdut.xea.tb))), vecmax(abs(v(xdut.fb) - v(xdut.xea.tb)))))
let stress_mb2 = max(vecmax(abs(v(xdut.xea.xb2) - v(vref))), max(vecmax(abs(v(xdut.xea.xb2) - v(xdut.xea.tb))), vecmax(abs(v(vref) - v(xdut.xea.tb)))))
let stress_mb3 = max(vecmax(abs(v(xdut.xea.xb2) - v(xdut.ss))), max(vecmax(abs(v(xdut.xea.xb2) - v(xdut.xea.tb))), vecmax(abs(v(xdut.ss) - v(xdut.xea.tb)))))
echo "lv_stress: M1 $&stress_m1, M2 $&stress_m2, M3 $&stress_m3, MB1 $&stress_mb1, MB2 $&stress_mb2, MB3 $&stress_mb3 V"

let lv_max_v = max(max(max(stress_m1, stress_m2), max(stress_m3, stress_mb1)), max(stress_mb2, stress_mb3))
if lv_max_v lt 0
  echo "lv_stress: a thin-oxide device's terminals were not found, no figure"
  quit
end
echo "lv_max_v = $&lv_max_v"
.endc
.end
