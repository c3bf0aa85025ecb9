#!/usr/bin/env python3
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import Sheet

P = dict(wss='2u', rlen='325u', lss='10u', wcss='8.8u', wmc='24u', lmc='24u', lcl='40u',
         wst='0.3u', lst='16u', kickc='10u')
for kv in sys.argv[2:]:
    k, v = kv.split('='); P[k] = v
out = sys.argv[1]

s = Sheet()
s.pins([('iopin', 'VIN'), ('iopin', 'VSS'), ('ipin', 'pd'), ('ipin', 'pdb'), ('opin', 'SS'),
        ('iopin', 'ibn0'), ('iopin', 'ibn1'), ('iopin', 'ibp0'), ('iopin', 'ibp1')], -700, -900)

def n(d, g, s_, b='VSS'):
    return {'D': d, 'G': g, 'S': s_, 'B': b}
def p(d, g, s_, b='VIN'):
    return {'D': d, 'G': g, 'S': s_, 'B': b}

# CORE
s.text('BETA MULTIPLIER', 0, -1000)
s.mos('hvp', 'M11', 0, -900, '4u', '4u', p('pbias', 'pbias', 'VIN'), note='mirror unit, L 4u for matching')
s.mos('hvp', 'M12', 200, -900, '4u', '4u', p('core_p', 'pbias', 'VIN'), note='mirror, as M11')
s.mos('hvp', 'M13', 200, -760, '4u', '4u', p('nbias', 'pcasc', 'core_p'), note='cascode')
s.mos('hvn', 'M10', 0, -760, '4u', '4u', n('pbias', 'ncasc', 'core_n'), note='cascode')
s.text('The core mirrors are cascoded so that the current moves by well under 1% from 1.5 to 3.3 V.', 0, -1060)
s.mos('hvn', 'M1', 200, -620, '4u', '4u', n('nbias', 'nbias', 'VSS'), note='unit')
for i in range(8):
    s.mos('hvn', f'M{2 + i}', -760 + 160 * (i % 4), -620 + 140 * (i // 4), '4u', '4u', n('core_n', 'nbias', 'degen'), note='unit of K')
s.text('K = 8 units', -760, -680)
s.res('R1', -760, -300, '0.5u', P['rlen'], 'degen', 'VSS', 'VSS',
      note='169 kOhm, 1.0 uA per output at typical')

# CASCODE GATES
s.text('CASCODE GATES', 500, -1000)
s.mos('hvp', 'M14', 500, -900, '2u', '4u', p('ncasc', 'pbias', 'VIN'), note='half unit')
s.mos('hvn', 'M15', 500, -760, '2u', '4u', n('ncasc', 'ncasc', 'ncasc_mid'), note='diode, half unit')
s.mos('hvn', 'M16', 500, -620, '1u', '16u', n('ncasc_mid', 'ncasc', 'VSS'),
      note='triode, sets 0.2 V across the sinks')
s.mos('hvp', 'M19', 800, -900, '1u', '16u', p('pcasc_mid', 'pcasc', 'VIN'),
      note='triode, sets 0.25 V across the sources')
s.mos('hvp', 'M18', 800, -760, '2u', '4u', p('pcasc', 'pcasc', 'pcasc_mid'), note='diode, half unit')
s.mos('hvn', 'M17', 800, -620, '2u', '4u', n('pcasc', 'nbias', 'VSS'), note='half unit')

# OUTPUTS
s.text('OUTPUTS, 2 units each', 1200, -1000)
for k, (mid, out_) in enumerate([('sink0', 'ibn0'), ('sink1', 'ibn1')]):
    x = 1200 + 360 * k
    base = 20 + 4 * k
    s.mos('hvn', f'M{base + 2}', x, -900, '4u', '4u', n(out_, 'ncasc', mid), note='cascode unit')
    s.mos('hvn', f'M{base + 3}', x + 160, -900, '4u', '4u', n(out_, 'ncasc', mid), note='cascode unit')
    s.mos('hvn', f'M{base}', x, -760, '4u', '4u', n(mid, 'nbias', 'VSS'), note='mirror unit')
    s.mos('hvn', f'M{base + 1}', x + 160, -760, '4u', '4u', n(mid, 'nbias', 'VSS'), note='mirror unit')
for k, (mid, out_) in enumerate([('source0', 'ibp0'), ('source1', 'ibp1')]):
    x = 1200 + 360 * k
    base = 28 + 4 * k
    s.mos('hvp', f'M{base}', x, -560, '4u', '4u', p(mid, 'pbias', 'VIN'), note='mirror unit')
    s.mos('hvp', f'M{base + 1}', x + 160, -560, '4u', '4u', p(mid, 'pbias', 'VIN'), note='mirror unit')
    s.mos('hvp', f'M{base + 2}', x, -420, '4u', '4u', p(out_, 'pcasc', mid), note='cascode unit')
    s.mos('hvp', f'M{base + 3}', x + 160, -420, '4u', '4u', p(out_, 'pcasc', mid), note='cascode unit')
s.text('sinks into the ea diodes at VIN - 0.6 to 1.0 V', 1200, -980)
s.text('sources into the ea diodes at 0.5 to 0.9 V', 1200, -640)

# START-UP
s.text('START-UP', 0, -200)
s.text('kick is precharged to VIN in power-down and lifted by C1 as VIN ramps. It pulls the PMOS gates down until the core runs and M37 discharges it, and nothing conducts after that.', 0, -240)
s.cmim('C1', 0, -100, P['kickc'], P['kickc'], 'VIN', 'kick', note='150 fF, lifts kick with VIN')
s.mos('hvp', 'M36', 200, -100, '0.5u', '0.5u', p('kick', 'pdb', 'VIN'), note='precharge')
s.mos('hvn', 'M37', 400, -100, '4u', '1u', n('kick', 'nbias', 'VSS'), note='clears kick')
s.mos('hvn', 'M38', 0, 60, P['wst'], P['lst'], n('pbias', 'kick', 'kick_tail'), note='long, limits the kick at 3.3 V')
s.mos('hvn', 'M39', 200, 60, P['wst'], P['lst'], n('pcasc', 'kick', 'kick_tail'), note='frees the PMOS cascodes')
s.mos('hvn', 'M40', 100, 200, '1u', '0.6u', n('kick_tail', 'pdb', 'VSS'), note='open in power-down')
s.mos('hvn', 'M41', 400, 60, '0.5u', '0.6u', n('SS', 'kick', 'VSS'), note='holds SS during the kick')

s.text('DC start: with the core off, pcasc sits at VIN and SS at 0, so M55 and M56 lift kick to VIN less one threshold (1.0 V at ss_cold, 1.5 V) and M38 draws 69 nA (ss_cold, 1.5 V) to 3.5 uA (3.3 V) from pbias: the zero-current state is no DC solution. Running, pcasc is 1.2 to 1.35 V below VIN and SS is clamped, so M56 sees 0.3 to 0.65 V: 0.4 nA at ff_hot, 3.3 V, under 0.02 nA elsewhere. Before SS ramps M56 gives up to 0.45 uA, which M37 sinks with kick under 20 mV. In power-down M36 holds kick at VIN and dcs floats up to it: no path to VSS.', 0, 300)
s.mos('hvn', 'M55', 300, 200, '0.3u', '2u', n('VIN', 'pcasc', 'dcs'), note='follower on pcasc')
s.mos('hvp', 'M56', 500, 200, '0.3u', '4u', p('kick', 'SS', 'dcs', 'dcs'), note='off once SS clamps')

# POWER-DOWN
s.text('POWER-DOWN', 700, -200)
s.mos('hvn', 'M42', 700, -100, '0.5u', '0.6u', n('nbias', 'pd', 'VSS'), note='switch, minimum')
s.mos('hvn', 'M43', 850, -100, '0.5u', '0.6u', n('ncasc', 'pd', 'VSS'), note='switch, minimum')
s.mos('hvn', 'M46', 1000, -100, '0.5u', '0.6u', n('SS', 'pd', 'VSS'), note='discharges SS')
s.mos('hvp', 'M44', 700, 60, '0.5u', '0.5u', p('pbias', 'pdb', 'VIN'), note='switch, minimum')
s.mos('hvp', 'M45', 850, 60, '0.5u', '0.5u', p('pcasc', 'pdb', 'VIN'), note='switch, minimum')

# SOFT START
s.text('SOFT START', 1300, -200)
s.mos('hvp', 'M47', 1300, -100, P['wss'], P['lss'], p('ramp_mid', 'pbias', 'VIN'), note='a fifth of a core branch')
s.mos('hvp', 'M48', 1300, 40, P['wss'], '4u', p('SS', 'pcasc', 'ramp_mid'), note='cascode')
s.cmim('C2', 1300, 200, P['wcss'], P['wcss'], 'SS', 'VSS', note='116 fF')
s.mos('hvn', 'M49', 1500, 200, P['wmc'], P['lmc'], n('VSS', 'SS', 'VSS'), note='gate capacitor')
s.text('M49 adds the most charge where its threshold is lowest (fast, hot), which is where the PTAT ramp current is highest. A cmim alone spread the time to 0.6 V about 2.5 to 1 over the corners. With M49 it is 5.5 to 8.1 us from the enable edge into a 20 fF ea gate, and 15% longer if that gate is 160 fF.', 1300, 330)
s.mos('hvn', 'M50', 1700, 200, '0.5u', P['lcl'], n('SS', 'SS', 'VSS'), note='clamp, 1.0 to 1.1 V')

# WIRE LOADS
wires = [('pbias', 10, 100), ('nbias', 10, 100), ('pcasc', 8, 80), ('ncasc', 8, 80),
         ('degen', 2, 20), ('core_n', 3, 30), ('core_p', 2, 10), ('ncasc_mid', 2, 10),
         ('pcasc_mid', 2, 10), ('sink0', 2, 10), ('sink1', 2, 10), ('source0', 2, 10),
         ('source1', 2, 10), ('ibn0', 2, 10), ('ibn1', 2, 10), ('ibp0', 2, 10), ('ibp1', 2, 10),
         ('kick', 2, 20), ('kick_tail', 2, 10), ('dcs', 2, 10), ('ramp_mid', 2, 10), ('SS', 6, 60),
         ('pd', 6, 60), ('pdb', 6, 60)]
s.text('WIRE LOADS', 0, 500)
for i, (net, ff, um) in enumerate(wires):
    s.wire(net, 160 * (i % 8), 600 + 160 * (i // 8), ff, um, 'VSS')

s.write(out)
