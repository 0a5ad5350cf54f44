"""Types out the wired bootstrap_switch schematic from the grid schematic that it replaced.

Run once as `python3 draw_switch.py GRID.sch GRID.spice OUT.sch`, with the
grid schematic of commit 5f923e8 and its xschem netlist. Device lines are
copied unchanged. The schematic has been edited by hand since.
"""
import re
import sys

from sheet import Sheet, NETS, ORIGINAL, DEVICES

OUT = sys.argv[3]
s = Sheet()


def inverter(p, n, x, y, vertical=True):
    """PMOS at (x, y) over NMOS at (x, y + 120), input node (x - 60, y + 60), output node (x + 20, y + 60)."""
    P = s.dev(p, x, y)
    N = s.dev(n, x, y + 120)
    s.rail(P['S'], 'vdd', -30)
    s.rail(N['S'], 'vss', 30)
    s.body(p)
    s.body(n)
    a, z = NETS[p][1], NETS[p][0]
    s.wire(z, P['D'], N['D'])
    if vertical:
        s.wire(a, (x - 60, y), (x - 60, y + 120))
    s.wire(a, (x - 60, y), P['G'])
    s.wire(a, (x - 60, y + 120), N['G'])
    return (x - 60, y + 60), (x + 20, y + 60)


def mos(name, x, y, gate=None, top=None, bottom=None):
    """Place a device with its body label, and optional labels or rails on gate, top and bottom pins."""
    places = s.dev(name, x, y)
    s.body(name)
    upper = 'S' if 'pmos' in DEVICES[name][0] else 'D'
    lower = 'D' if upper == 'S' else 'S'
    if gate:
        s.lab_pin(places['G'], NETS[name][1])
    for pin, label, dy in ((upper, top, -30), (lower, bottom, 30)):
        if label == 'rail':
            net = NETS[name]['DGSB'.index(pin)]
            s.rail(places[pin], net, dy)
        elif label == 'stub':
            net = NETS[name]['DGSB'.index(pin)]
            end = (places[pin][0], places[pin][1] + dy)
            s.wire(net, places[pin], end)
            s.lab_pin(end, net, flip=1)
    return places


# PORTS
for line in re.findall(r'^C \{[io]+pin\.sym\}.*$', ORIGINAL, re.M):
    s.raw(line)
    m = re.match(r'C \{\S+\} (\S+) (\S+) .*lab=(\w+)', line)
    s.pins.append((int(m[1]), int(m[2]), m[3], 'lab_pin', 'port'))
s.gap()

# lane between the clock rows, one y per line
LANE = {'ck': 440, 'ckb': 480, 'dummyd': 520, 'trackd': 560, 'holdc': 600, 'holdb': 640, 'holdn': 680}

# ---------------------------------------------------------------- CLOCK
s.text('CLOCK INPUT AND NON-OVERLAP', -200, -320, 0.4)

# input NAND
P1 = s.dev('Mi1p', 0, 0)
Q1 = s.dev('Mi1q', 160, 0)
N1 = s.dev('Mi1n', 0, 120)
M1 = s.dev('Mi1m', 0, 240)
for name in ('Mi1p', 'Mi1q', 'Mi1n', 'Mi1m'):
    s.body(name)
s.rail(P1['S'], 'vdd', -30)
s.rail(Q1['S'], 'vdd', -30)
s.rail(M1['S'], 'vss', 30)
s.wire('clkb', P1['D'], N1['D'])
s.wire('clkb', Q1['D'], (180, 60))
s.wire('clkb', (20, 60), (300, 60))
s.lab_wire((180, 60), 'clkb')
s.wire('clk', (-100, 60), (-60, 60))
s.lab_pin((-100, 60), 'clk')
s.wire('clk', (-60, 0), (-60, 120))
s.wire('clk', (-60, 0), P1['G'])
s.wire('clk', (-60, 120), N1['G'])
s.lab_pin(Q1['G'], 'ready')
s.lab_pin(M1['G'], 'ready')
s.wire('nand', N1['S'], M1['D'])
s.lab_wire((20, 180), 'nand')
s.text('input NAND, full-rail gate', -60, -100)
s.text('input NAND, holds clkb high until ready', 120, -130)
s.text('input NAND, series pair 2x wide', 90, 195)

# track NOR
p = s.dev('Mnor1p', 600, 0)
q = s.dev('Mnor1q', 600, 120)
n = s.dev('Mnor1n', 600, 240)
m = s.dev('Mnor1m', 760, 240)
for name in ('Mnor1p', 'Mnor1q', 'Mnor1n', 'Mnor1m'):
    s.body(name)
s.rail(p['S'], 'vdd', -30)
s.rail(n['S'], 'vss', 30)
s.rail(m['S'], 'vss', 30)
s.wire('nor1', p['D'], q['S'])
s.lab_wire((620, 60), 'nor1')
s.wire('track', q['D'], n['D'])
s.wire('track', (620, 180), (940, 180), (940, 120))
s.wire('track', m['D'], (780, 180))
s.lab_wire((860, 180), 'track')
s.wire('clkb', (300, 60), (540, 60))
s.wire('clkb', (540, 0), (540, 240))
s.wire('clkb', (540, 0), p['G'])
s.wire('clkb', (540, 240), n['G'])
s.wire('dummyd', (500, LANE['dummyd']), (500, 120), q['G'])
s.wire('dummyd', (700, LANE['dummyd']), (700, 240), m['G'])
s.text('track NOR, series pair 2x wide', 690, 50)
s.text('track NOR pull-down', 560, 330)
s.text('track NOR, waits for dummy off', 720, 330)

# track phase drivers
s.text('TRACK PHASE DRIVERS', 940, -320, 0.4)
chain = [('Mi3p', 'Mi3n', 'drives Mdischarge'), ('Mi4p', 'Mi4n', 'drives Mstart'),
         ('Mi5p', 'Mi5n', 'delay, long L'), ('Mi6p', 'Mi6n', 'delay, long L')]
for index, (pn, nn, note) in enumerate(chain):
    x = 1000 + 280 * index
    inverter(pn, nn, x, 0)
    s.text(note, x - 60, 210)
    if index < 3:
        net = NETS[pn][0]
        s.wire(net, (x + 20, 60), (x + 220, 60))
        s.lab_wire((x + 120, 60), net)
s.wire('trackd', (1860, 60), (1940, 60), (1940, LANE['trackd']), (480, LANE['trackd']))
s.lab_wire((1940, 60), 'trackd')

# dummy NOR and clock buffer, below the lane
YB = 900
s.wire('clkb', (300, 60), (300, YB + 120))
inverter('Mi2p', 'Mi2n', 360, YB, vertical=False)
s.text('buffers clk, full-rail gate', 300, YB + 210)
s.wire('clka', (380, YB + 60), (460, YB + 60))
s.lab_wire((460, YB + 60), 'clka')
p = s.dev('Mnor2p', 600, YB)
q = s.dev('Mnor2q', 600, YB + 120)
m = s.dev('Mnor2m', 600, YB + 240)
n = s.dev('Mnor2n', 760, YB + 240)
for name in ('Mnor2p', 'Mnor2q', 'Mnor2n', 'Mnor2m'):
    s.body(name)
s.rail(p['S'], 'vdd', -30)
s.rail(n['S'], 'vss', 30)
s.rail(m['S'], 'vss', 30)
s.wire('nor2', p['D'], q['S'])
s.lab_wire((620, YB + 60), 'nor2')
s.wire('hold', q['D'], m['D'])
s.wire('hold', (620, YB + 180), (940, YB + 180), (940, YB + 120))
s.wire('hold', n['D'], (780, YB + 180))
s.lab_wire((860, YB + 180), 'hold')
s.wire('clka', (460, YB + 60), (460, YB), p['G'])
s.wire('clka', (460, YB + 60), (460, YB + 340), (700, YB + 340), (700, YB + 240), n['G'])
s.wire('trackd', (480, LANE['trackd']), (480, YB + 180), (540, YB + 180))
s.wire('trackd', (540, YB + 120), (540, YB + 240))
s.wire('trackd', (540, YB + 120), q['G'])
s.wire('trackd', (540, YB + 240), m['G'])
s.text('dummy NOR, series pair 2x wide', 690, YB + 50)
s.text('dummy NOR, waits for switch off', 520, YB + 370)
s.text('dummy NOR pull-down', 740, YB + 370)

# dummy phase drivers
s.text('DUMMY PHASE DRIVERS', 1140, YB - 180, 0.4)
chain = [('Mi7p', 'Mi7n'), ('Mi8p', 'Mi8n'), ('Mi9p', 'Mi9n'), ('Mi10p', 'Mi10n')]
for index, (pn, nn) in enumerate(chain):
    x = 1000 + 280 * index
    inverter(pn, nn, x, YB)
    if index < 3:
        net = NETS[pn][0]
        s.wire(net, (x + 20, YB + 60), (x + 220, YB + 60))
        s.lab_wire((x + 120, YB + 60), net)
s.text('drives Mdummyp gate', 960, YB - 100)
s.text('drives i8', 960, YB + 210)
s.text('drives Mdummyn and Mground', 1240, YB + 210)
s.text('delay, long L', 1520, YB + 210)
s.text('delay, long L', 1800, YB + 210)
s.wire('dummyd', (1860, YB + 60), (2000, YB + 60), (2000, LANE['dummyd']))
s.lab_wire((2000, YB + 60), 'dummyd')
s.gap()

# ---------------------------------------------------------------- LANE
# Lines from the clock section to the cells on the right, one y each.
X0, Y0 = 2800, -500


def B(rx, ry):
    return (X0 + rx, Y0 + ry)


def lane(net, rx):
    """Point on a lane line below bootstrap column rx."""
    return B(rx, LANE[net] - Y0)


XC, YC = 6000, 1000
XD = 7200
s.wire('ck', (1400, 60), (1400, LANE['ck']), lane('ck', 760))
s.wire('ckb', (1120, 60), (1120, LANE['ckb']), (XC - 60, LANE['ckb']))
s.wire('holdb', (1120, YB + 60), (1120, LANE['holdb']), lane('holdb', 2640))
s.wire('holdc', (1400, YB + 60), (1400, LANE['holdc']), lane('holdc', 2360))
s.wire('dummyd', (500, LANE['dummyd']), (2000, LANE['dummyd']), lane('dummyd', -160))
s.gap()

# ---------------------------------------------------------------- BOOTSTRAP
s.text('BOOTSTRAP', *B(-200, -300), 0.4)
s.text('Top stays at the input plus the boost until Mground acts, so the gate must not fall to vss before then.',
       *B(-200, -260))
s.text('Cfloor takes the gate charge and stops the gate near 1.1 V, well below the opening of Ms, '
       'which keeps Mpass and Mlock within the supply.', *B(-200, -240))

# Mcharge with its own gate devices
c = s.dev('Mcharge', *B(100, -60))
s.rail(c['S'], 'vdd', -30)
s.tie('Mcharge', 'D')
s.wire('top', c['D'], B(120, 0))
s.text('charges Cboost in hold, well on top, gate on charge_gate so top stays put while Ms opens', *B(190, -75))
cl = s.dev('Mchargelock', *B(100, 60))
s.wire('top', B(120, 0), cl['S'])
s.tie('Mchargelock', 'S')
s.text('holds Mcharge off in track, gate on pgate like Mpass, 1 um to load top little', *B(190, 45))
s.wire('charge_gate', cl['D'], B(120, 110), B(-80, 110))
s.wire('charge_gate', B(40, 110), B(40, -60), c['G'])
s.lab_wire(B(120, 110), 'charge_gate')
cp = mos('Mchargeprotect', *B(-100, 140), gate=True)
s.text('keeps Mchargeon below VDD', *B(-10, 150))
s.wire('charge_pull', cp['S'], B(-80, 230))
s.lab_wire(B(-80, 200), 'charge_pull')
co = mos('Mchargeon', *B(-100, 260), bottom='rail')
s.text('turns Mcharge on once Mground has brought top back near VDD, small on the slow dummyd line', *B(-10, 265))
s.wire('dummyd', lane('dummyd', -160), B(-160, 260), co['G'])

# pgate, Ckick and the start devices
s.wire('pgate', B(60, 140), B(60, 60), cl['G'])
s.wire('pgate', B(60, 140), B(1600, 140))
s.lab_wire(B(320, 140), 'pgate')
k = s.dev('Ckick', *B(700, 220))
s.wire('pgate', B(700, 140), k['P'])
s.wire('ckb', k['M'], lane('ckb', 700))
s.text('lifts pgate to top at track end so Mpass opens first', *B(620, 195), flip=1)
s.text('8 um, so that pgate is within a threshold of top before the gate falls. At 5 um Mpass let top follow the gate down.',
       *B(620, 215), flip=1)
sc = mos('Mstartc', *B(820, 260), gate=True)
s.wire('pgate', B(840, 140), sc['D'])
s.text('keeps Mstart below VDD when Ckick lifts pgate', *B(910, 255))
s.wire('pst', sc['S'], B(840, 350))
s.lab_wire(B(840, 320), 'pst')
st = mos('Mstart', *B(820, 380))
s.wire('ck', lane('ck', 760), B(760, 380), st['G'])
s.text('pulls Mpass gate to bot in track, wider costs boost', *B(910, 375))

# Cboost, Mpass and Mlock
cb = s.dev('Cboost', *B(1300, 300))
s.wire('top', B(1300, 0), cb['P'])
s.text('boost capacitor, 3.2 V peak VGS at 3.6 V', *B(1400, 290))
pa = s.dev('Mpass', *B(1420, 60))
s.wire('top', pa['S'], B(1440, 0))
s.tie('Mpass', 'S')
s.wire('pgate', B(1380, 140), B(1380, 60), pa['G'])
s.text('top plate to switch gate in track', *B(1400, -40))
lo = s.dev('Mlock', *B(1580, 60))
s.wire('top', lo['S'], B(1600, 0))
s.tie('Mlock', 'S')
s.wire('pgate', lo['D'], B(1600, 140))
s.text('holds Mpass off in hold, weak vs Mstart', *B(1690, 45))
s.wire('boost', pa['D'], B(1440, 110), B(1520, 110), B(1520, 60), lo['G'])
s.wire('boost', B(1440, 110), B(1440, 200), B(2820, 200))
s.lab_wire(B(1600, 200), 'boost')
s.wire('top', B(120, 0), B(3000, 0))
s.lab_wire(B(400, 0), 'top')

# bottom plate
s.wire('bot', st['S'], B(840, 460), B(3000, 460))
s.wire('bot', cb['M'], B(1300, 460))
s.lab_wire(B(1100, 460), 'bot')
fo = mos('Mfollow', *B(1800, 380), top='stub')
s.wire('boost', B(1760, 200), B(1760, 380), fo['G'])
s.wire('bot', fo['S'], B(1820, 460))
s.text('input to bottom plate in track', *B(1890, 375))
gr = mos('Mground', *B(1800, 540), bottom='rail')
s.wire('bot', B(1820, 460), gr['D'])
s.wire('holdc', lane('holdc', 1740), B(1740, 540), gr['G'])
s.text('grounds bot in hold, after switch off', *B(1890, 535))

# gate discharge into Cfloor
pr = mos('Mprotect', *B(2200, 280), gate=True)
s.wire('boost', B(2220, 200), pr['D'])
s.text('keeps Mdischarge below VDD, as wide as Mdischarge', *B(2290, 275))
s.wire('dis', pr['S'], B(2220, 380), B(2220, 530))
s.lab_wire(B(2220, 380), 'dis')
di = mos('Mdischarge', *B(2200, 560))
s.wire('ckb', lane('ckb', 2160), B(2160, 560), di['G'])
s.text('gate discharge into Cfloor, 5 um keeps the opening near 0.85 ns with floor rising', *B(2290, 555))
s.wire('floor', di['S'], B(2220, 620), B(2440, 620), B(2440, 650))
s.lab_wire(B(2340, 620), 'floor')
cf = s.dev('Cfloor', *B(2220, 680))
s.wire('floor', B(2220, 620), cf['P'])
s.rail(cf['M'], 'vss', 30)
s.text('about 220 fF, gate stops at 1.0 to 1.4 V over the corners', *B(2130, 675), flip=1)
fr = mos('Mfloorreset', *B(2420, 680), bottom='rail')
s.wire('holdc', lane('holdc', 2360), B(2360, 680), fr['G'])
s.text('empties Cfloor and the gate, 1 um so that top falls with Mground before the gate does', *B(2510, 675))
s.gap()

# ---------------------------------------------------------------- SWITCH
s.text('SWITCH AND DUMMY LOAD', *B(2600, -300), 0.4)
cw = s.dev('Cwboost', *B(2700, 230))
s.rail(cw['M'], 'vss', 30)
s.text('estimated wire load on boost', *B(2640, 310))
ms = mos('Ms', *B(2840, 200), top='stub', bottom='stub')
s.text('sampling switch, L at the gate rating', *B(2930, 195))
ct = s.dev('Cwtop', *B(3000, 30))
s.rail(ct['M'], 'vss', 30)
s.text('estimated wire load on top', *B(3060, 25))
cbw = s.dev('Cwbot', *B(3000, 490))
s.rail(cbw['M'], 'vss', 30)
s.text('estimated wire load on bot', *B(3060, 485))

dp = mos('Mdummyp', *B(2700, 800), top='stub', bottom='stub')
s.wire('holdb', lane('holdb', 2640), B(2640, 800), dp['G'])
s.text('dummy switch, high inputs, L at the rating', *B(2790, 795))
dn = mos('Mdummyn', *B(3150, 800), top='stub', bottom='stub')
s.wire('holdn', lane('holdn', 3090), B(3090, 800), dn['G'])
s.text('dummy switch, low inputs, L at the rating', *B(3240, 795))
cd = s.dev('Cdummy', *B(3600, 830))
s.wire('dummy', cd['P'], B(3600, 770))
s.lab_pin(B(3600, 770), 'dummy', flip=1)
s.rail(cd['M'], 'vss', 30)
s.text('dummy load, 1 pF hold plus 0.2 pF ADC', *B(3740, 825))
s.gap()

# ---------------------------------------------------------------- POWER-UP HOLD
XP = 2700
E, Y3 = 5300, 900
YW = 1580
s.text('POWER-UP HOLD', XP - 300, 760, 0.4)
s.text('Keeps the cell in hold and the buffer output near one threshold above ground until vbn is near its final value.',
       XP - 300, 800)
s.text('Cwait lifts wait with the supply before the bias lines carry current.', XP - 300, 820)

# clamp NOR
p = mos('Mw2p', XP, 960, gate=True, top='rail')
q = mos('Mw2q', XP, 1080, gate=True)
n = mos('Mw2n', XP, 1200, gate=True, bottom='rail')
m = mos('Mw2m', XP + 160, 1200, gate=True, bottom='rail')
s.text('clamp NOR, series pair 2x wide', XP + 90, 1025)
s.text('clamp NOR pull-down', XP - 60, 1290)
s.text('clamp NOR, opens Mclamp and Mpreset in power-down', XP + 100, 1310)
s.wire('clampq', p['D'], q['S'])
s.lab_wire((XP + 20, 1020), 'clampq')
s.wire('clamp', q['D'], n['D'])
s.wire('clamp', (XP + 20, 1140), (XP + 440, 1140))
s.wire('clamp', m['D'], (XP + 180, 1140))
s.lab_wire((XP + 300, 1140), 'clamp')

# input clamp and preset
pre = mos('Mpreset', XP + 500, 1080, top='stub', bottom='stub')
s.text('brings out to in before release, small to keep hold leakage low', XP + 590, 1075)
cla = mos('Mclamp', XP + 500, 1260, top='stub')
s.text('connects Msink, drops under 0.2 V at 0.5 mA', XP + 590, 1255)
sink = mos('Msink', XP + 500, 1380, bottom='rail')
s.text("diode, takes a railing buffer's 0.5 mA well below 3.3 V", XP + 590, 1375)
s.wire('clamp', (XP + 440, 1080), (XP + 440, 1260))
s.wire('clamp', (XP + 440, 1080), pre['G'])
s.wire('clamp', (XP + 440, 1260), cla['G'])
s.wire('sink', cla['S'], sink['D'])
s.wire('sink', (XP + 520, 1320), (XP + 460, 1320), (XP + 460, 1380), sink['G'])
s.lab_wire((XP + 520, 1320), 'sink')

# lift
lf = mos('Mliftoff', XP + 1100, 1080, gate=True, top='rail')
s.text('cuts Mlift in power-down, 2x Mlift so it costs no lift', XP + 1190, 1075)
li = mos('Mlift', XP + 1100, 1200, gate=True, bottom='stub')
s.text('weak, lifts an idle in onto Msink', XP + 1190, 1195)
s.wire('lift', lf['D'], li['S'])
s.lab_wire((XP + 1120, 1140), 'lift')

# wait
cw = s.dev('Cwait', XP - 160, YW - 30)
s.rail(cw['P'], 'vdd', -30)
s.text('about 40 fF, several times the wait node', XP - 300, YW + 20)
wp = mos('Mwaitp', XP, YW - 60, gate=True, top='rail')
s.text('1/8 of the vbp diode, 5 uA', XP + 90, YW - 65)
wn = mos('Mwaitn', XP, YW + 60, gate=True, bottom='rail')
s.text('1/4 of the vbn diode, flips at half its final current', XP + 90, YW + 55)
s.wire('wait', wp['D'], (XP + 20, YW), wn['D'])
s.wire('wait', cw['M'], (XD + 220, YW))
s.lab_wire((XP - 60, YW), 'wait')
inp, out = inverter('Mw1p', 'Mw1n', XP + 500, YW + 120)
s.wire('wait', (XP + 440, YW), (XP + 440, YW + 120))
s.wire('biased', out, (XP + 600, YW + 180))
s.lab_pin((XP + 600, YW + 180), 'biased', flip=1)
s.text('squares up wait, full-rail gate', XP + 440, YW + 330)

# ready inverter and the Mdummyn gate NOR
inp, out = inverter('Mi12p', 'Mi12n', E - 400, Y3 - 60)
s.lab_pin(inp, 'ready')
s.text('ready inverter, full-rail gate', E - 460, Y3 + 150)
p = mos('Mnor3p', E, Y3, top='rail')
q = mos('Mnor3q', E, Y3 + 120)
n = mos('Mnor3n', E, Y3 + 240, bottom='rail')
m = mos('Mnor3m', E + 160, Y3 + 240, bottom='rail')
s.text('Mdummyn gate NOR, series pair 2x Mi8p', E + 90, Y3 + 55)
s.text('Mdummyn gate NOR, as Mi8n', E - 40, Y3 + 365)
s.text('opens Mdummyn until release', E + 130, Y3 + 385)
s.wire('readyb', out, p['G'])
s.lab_wire((E - 260, Y3), 'readyb')
s.wire('readyb', (E - 160, Y3), (E - 160, Y3 + 340), (E + 100, Y3 + 340), (E + 100, Y3 + 240), m['G'])
s.wire('nor3', p['D'], q['S'])
s.lab_wire((E + 20, Y3 + 60), 'nor3')
s.wire('holdn', q['D'], n['D'])
s.wire('holdn', (E + 20, Y3 + 180), (E + 340, Y3 + 180), (E + 340, LANE['holdn']), lane('holdn', 3090))
s.wire('holdn', m['D'], (E + 180, Y3 + 180))
s.lab_wire((E + 340, Y3 + 180), 'holdn')
s.wire('holdb', (E - 60, LANE['holdb']), (E - 60, Y3 + 120), q['G'])
s.wire('holdb', (E - 60, Y3 + 120), (E - 60, Y3 + 240), n['G'])
s.gap()

# ---------------------------------------------------------------- CANCELLATION
s.text('CHARGE CANCELLATION', XC - 40, YC - 240, 0.4)
s.text('Ccancel puts back on the hold node most of the charge that the gate of Ms takes from it while Ms opens.',
       XC - 40, YC - 200)
s.text("Two inverters after ckb time its edge with the gate fall. Without it the 2 pF mode loses about 10 dB of HD3, "
       "because the plate behind hold_extra's gate lags the kick.", XC - 40, YC - 180)
inverter('Mcancel1p', 'Mcancel1n', XC, YC)
s.wire('ckb', (XC - 60, LANE['ckb']), (XC - 60, YC))
s.text('delays ckb by one stage, full-rail gate', XC - 60, YC + 210)
inverter('Mcancel2p', 'Mcancel2n', XC + 280, YC)
s.text('drives Ccancel, full-rail gate', XC + 220, YC + 210)
s.wire('cancel_b', (XC + 20, YC + 60), (XC + 220, YC + 60))
s.lab_wire((XC + 120, YC + 60), 'cancel_b')
cc = s.dev('Ccancel', XC + 520, YC + 30)
s.wire('out', cc['P'], (XC + 520, YC - 30))
s.lab_pin((XC + 520, YC - 30), 'out', flip=1)
s.wire('cancel', (XC + 300, YC + 60), cc['M'])
s.lab_wire((XC + 420, YC + 60), 'cancel')
s.text('19 fF, one VDD step returns about the charge that Ms takes from the hold node', XC + 620, YC + 25)
s.gap()

# ---------------------------------------------------------------- POWER-DOWN
s.text('POWER-DOWN', XD, 760, 0.4)
s.text('pd re-arms the power-up hold, so wake-up follows the power-up path.', XD, 800)
s.text('The NMOS dummy switch stays open until release, because in power-down and at wake-up its channel sits at vss '
       'while its gate would be at vdd.', XD, 820)
notes = {'Mpdin': 'grounds the buffer output, long so it falls only after the dummy switch is in hold',
         'Mpdout': 'grounds the hold node, long for the same reason, small for hold leakage',
         'Mpddummy': 'grounds the dummy load, long for the same reason'}
for index, (name, note) in enumerate(notes.items()):
    y = 960 + 160 * index
    mos(name, XD + 200, y, gate=True, top='stub', bottom='rail')
    s.text(note, XD + 290, y - 5)
ra = mos('Mrearm', XD + 200, YW - 60, top='rail')
s.wire('wait', ra['D'], (XD + 220, YW))
s.text('forces wait high, beats Mwaitn while vbn decays', XD + 290, YW - 65)
inp, out = inverter('Mi11p', 'Mi11n', XD + 700, YW - 60)
s.lab_pin(inp, 'pd')
s.text('pd inverter, full-rail gate', XD + 640, YW + 150)
s.wire('pdb', out, (XD + 800, YW), (XD + 800, YW - 180), (XD + 140, YW - 180), (XD + 140, YW - 60), ra['G'])
s.lab_wire((XD + 800, YW), 'pdb')

if __name__ == '__main__':
    from sheet import layout_check
    errors, crossings = s.check()
    for c in crossings:
        print('crossing', c)
    for problem in layout_check(s):
        print('LAYOUT', problem)
    open(OUT, 'w').write(s.render())
