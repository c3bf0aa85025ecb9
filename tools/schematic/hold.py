#!/usr/bin/env python3
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import Sheet

P = dict(wc='14.1u', wr='57.7u')
for kv in sys.argv[2:]:
    k, v = kv.split('='); P[k] = v
out = sys.argv[1]

s = Sheet()
s.pins([('iopin', 'VIN'), ('iopin', 'VSS'), ('ipin', 'pd'), ('ipin', 'pdb'), ('iopin', 'ibh'),
        ('iopin', 'ibr'), ('iopin', 'SS'), ('opin', 'eapd'), ('opin', 'eapdb')], -400, -300)

def n(d, g, s_, b='VSS'):
    return {'D': d, 'G': g, 'S': s_, 'B': b}
def p(d, g, s_, b='VIN'):
    return {'D': d, 'G': g, 'S': s_, 'B': b}

# BIAS READY
s.text('BIAS READY: ibh high holds ea in power-down. C1 lifts it with VIN while the bias is dead, M1 sets it in power-down,', -400, -460)
s.text('and the bias sink ibh (2 units, 1 uA) draws it to VSS once the bias runs, 0.3 pF x 2 V / 1 uA = 0.6 us at 3.3 V.', -400, -435)
s.cmim('C1', 0, -100, P['wc'], P['wc'], 'VIN', 'ibh', note='0.3 pF against about 20 fF on ibh: 0.94 VIN while the bias is dead')
s.mos('hvp', 'M1', 250, -100, '1u', '0.5u', p('ibh', 'pdb', 'VIN'), note='sets ibh to VIN in power-down')

# RAMP
s.text('RAMP: ibr high holds ea in power-down while VIN rises faster than Ibr/C2, 1 uA / 5 pF = 0.2 V/us, since GATE', -400, 420)
s.text('rises at most 0.2 to 0.5 V/us (Cm and the folding current). After the ramp, ibr falls from the clamp of M6 to the trip of M5', -400, 445)
s.text('in (0.2 to 0.4 V) x C2 / Ibr, 1 to 2 us. Once ea runs, M9 keeps ibr at VSS, so line steps do not hold it.', -400, 470)
s.cmim('C2', 0, 560, P['wr'], P['wr'], 'VIN', 'ibr', note='5 pF')
s.mos('hvn', 'M6', 250, 560, '0.5u', '16u', n('ibr', 'ibr', 'VSS'), note='clamp, narrow and long: a threshold plus 0.3 to 0.5 V at 0.3 to 2 uA, above the trip of M5')
s.mos('hvn', 'M8', 450, 560, '1u', '0.6u', n('ibr', 'pd', 'VSS'), note='clears ibr in power-down')
s.mos('hvn', 'M9', 650, 560, '1u', '0.6u', n('ibr', 'eapdb', 'VSS'), note='clears ibr while ea runs')

# RUN
s.text('run is high when ea may run: M2 lifts it unless PD, ibh or ibr pulls it down. M2 is off in power-down and carries', 500, -260)
s.text('its few microamperes only while the hold lasts. eapd and eapdb drive the gates of ea, about 1 pF each, as pdctl does.', 500, -235)
s.text('SS is held at VSS while ibr is high, so that ea starts on the soft-start ramp after a VIN ramp. The bias-ready hold is over before SS has risen 0.1 V.', 500, -210)
s.mos('hvp', 'M2', 500, -100, '1u', '8u', p('run', 'pd', 'VIN'), note='long: 20 uA at 3.3 V, so M3 and M5 trip 0.15 V above their threshold')
s.mos('hvn', 'M3', 500, 40, '8u', '0.6u', n('run', 'ibh', 'VSS'), note='trips near 0.7 V')
s.mos('hvn', 'M5', 700, 40, '8u', '0.6u', n('run', 'ibr', 'VSS'), note='as M3')
s.mos('hvn', 'M4', 900, 40, '1u', '0.6u', n('run', 'pd', 'VSS'), note='holds run low in power-down')
s.mos('hvp', 'M15', 700, -100, '1u', '2u', p('run', 'eapd', 'VIN'), note='snaps run up once ea is let go, so that its gates do not rest half on at a low VIN; M4 outweighs it')
s.mos('hvp', 'M10', 1100, -100, '4u', '0.5u', p('eapd', 'run', 'VIN'), note='as pdctl M3: under 20 ns into 1 pF at 1.5 V')
s.mos('hvn', 'M11', 1100, 40, '2u', '0.6u', n('eapd', 'run', 'VSS'), note='as pdctl M4')
s.mos('hvp', 'M12', 1300, -100, '4u', '0.5u', p('eapdb', 'eapd', 'VIN'), note='as M10')
s.mos('hvn', 'M13', 1300, 40, '2u', '0.6u', n('eapdb', 'eapd', 'VSS'), note='as M11')
s.mos('hvn', 'M14', 1500, 40, '1u', '0.6u', n('SS', 'ibr', 'VSS'), note='holds SS against its 0.2 uA ramp source while ibr is high')

s.text('Nothing conducts at rest: ibh and ibr sit at VSS with their sinks at VDS 0, and run at VIN.', -400, 700)
s.text('In power-down ibh is at VIN, ibr and run at VSS, M2 is off and the bias off.', -400, 725)
wires = [('ibh', 2, 20), ('ibr', 2, 20), ('run', 2, 20), ('eapd', 2, 20), ('eapdb', 2, 20)]
for i, (net, ff, um) in enumerate(wires):
    s.wire(net, 200 * i, 800, ff, um, 'VSS')
s.write(out)
