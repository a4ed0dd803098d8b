import sys
from pathlib import Path

LVS = '@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps'
out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
label_count = [0]
def label(x, y, net, flip):
    label_count[0] += 1
    out.append(f'C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label_count[0]} sig_type=std_logic lab={net}}}')
def junction(w, nf):
    f = w / nf
    ad = int((nf + 1) // 2) * f * 0.29; as_ = int((nf + 2) // 2) * f * 0.29
    pd = 2 * int((nf + 1) // 2) * (f + 0.29); ps = 2 * int((nf + 2) // 2) * (f + 0.29)
    g = lambda v: f'{v:.4g}'
    return g(ad), g(as_), g(pd), g(ps)
def fet(kind, name, x, y, d, g, s, w, l=0.15, nf=1):
    ad, as_, pd, ps = junction(w, nf)
    bulk = 'vss' if kind == 'nfet' else 'vddd'
    model = 'nfet_01v8' if kind == 'nfet' else 'pfet_01v8_hvt'
    out.append(f'C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={l} W={w:g} nf={nf} mult=1 '
               f'ad={ad} as={as_} pd={pd} ps={ps} model={model} spiceprefix=X\nlvs_format="{LVS}"}}')
    top, bottom = (d, s) if kind == 'nfet' else (s, d)
    label(x + 20, y - 30, top, 1); label(x - 20, y, g, 0); label(x + 20, y + 30, bottom, 1); label(x + 20, y, bulk, 1)
def inverter(name, x, y, i, o, wn, wp, l=0.15):
    fet('pfet', name + '_up', x, y, o, i, 'vddd', wp, l)
    fet('nfet', name + '_down', x, y + 100, o, i, 'vss', wn, l)
def text(s, x, y, size=0.4):
    out.append(f'T {{{s}}} {x} {y} 0 0 {size} {size} {{}}')

# pins, in the order of the subcircuit line
for i, (sym, lab) in enumerate([('ipin', 'd'), ('ipin', 'clk'), ('ipin', 'off'), ('opin', 'sp'), ('opin', 'sn'),
                                 ('iopin', 'vddd'), ('iopin', 'vss')]):
    out.append(f'C {{devices/{sym}.sym}} -300 {-400 + 30 * i} 0 0 {{name=p{i + 1} lab={lab}}}')

text('CLOCK PHASES', 0, -480)
inverter('Mclock_n', 0, -400, 'clk', 'clk_n', 1.5, 3)
inverter('Mclock_p', 200, -400, 'clk_n', 'clk_p', 1.5, 3)

text('INPUT BUFFER', 0, -180)
inverter('Mdata_n', 0, -100, 'd', 'data_n', 0.5, 1)
inverter('Mdata_p', 200, -100, 'data_n', 'data_p', 0.5, 1)

text('MASTER LATCH, OPEN WHILE CLK IS LOW', 500, -480)
fet('nfet', 'Mmaster_a_pass_n', 500, -400, 'master_a', 'clk_n', 'data_p', 1)
fet('pfet', 'Mmaster_a_pass_p', 700, -400, 'master_a', 'clk_p', 'data_p', 1)
fet('nfet', 'Mmaster_b_pass_n', 500, -250, 'master_b', 'clk_n', 'data_n', 1)
fet('pfet', 'Mmaster_b_pass_p', 700, -250, 'master_b', 'clk_p', 'data_n', 1)
inverter('Mmaster_keep_a', 500, -100, 'master_a', 'master_b', 0.42, 0.42, 0.6)
inverter('Mmaster_keep_b', 700, -100, 'master_b', 'master_a', 0.42, 0.42, 0.6)
inverter('Mmaster_drive_a', 500, 100, 'master_b', 'pass_a', 2, 4)
inverter('Mmaster_drive_b', 700, 100, 'master_a', 'pass_b', 2, 4)

text('SLAVE LATCH, OPEN WHILE CLK IS HIGH', 1000, -480)
fet('nfet', 'Mslave_a_pass_n', 1000, -400, 'slave_a', 'clk_p', 'pass_a', 3)
fet('pfet', 'Mslave_a_pass_p', 1200, -400, 'slave_a', 'clk_n', 'pass_a', 4)
fet('nfet', 'Mslave_b_pass_n', 1000, -250, 'slave_b', 'clk_p', 'pass_b', 3)
fet('pfet', 'Mslave_b_pass_p', 1200, -250, 'slave_b', 'clk_n', 'pass_b', 4)
inverter('Mslave_keep_a', 1000, -100, 'slave_a', 'slave_b', 0.42, 0.42, 0.6)
inverter('Mslave_keep_b', 1200, -100, 'slave_b', 'slave_a', 0.42, 0.42, 0.6)

text('FORCE OFF', 0, 220)
inverter('Menable', 0, 300, 'off', 'enable', 0.42, 0.84)

def output(side, x, data, other_data, y0):
    other = 'n' if side == 'p' else 'p'
    out_net = 's' + side
    text(f'OUTPUT S{side.upper()}', x, y0 - 80)
    fet('pfet', f'Mup_{side}_enable', x, y0, f'pull_up_{side}', 'enable', 'vddd', 2)
    fet('pfet', f'Mup_{side}_release', x + 200, y0, f'up_{side}_series', f'release_{other}', 'vddd', 4)
    fet('pfet', f'Mup_{side}_data', x + 200, y0 + 100, f'pull_up_{side}', data, f'up_{side}_series', 4)
    fet('nfet', f'Mup_{side}_data_n', x, y0 + 250, f'pull_up_{side}', data, f'up_{side}_common', 6)
    fet('nfet', f'Mup_{side}_release_n', x + 200, y0 + 250, f'pull_up_{side}', f'release_{other}', f'up_{side}_common', 6)
    fet('nfet', f'Mup_{side}_enable_n', x + 100, y0 + 350, f'up_{side}_common', 'enable', 'vss', 6)
    fet('pfet', f'Mdrive_s{side}', x + 450, y0, out_net, f'pull_up_{side}', 'vddd', 48, nf=4)
    fet('nfet', f'Msense_s{side}', x + 450, y0 + 150, out_net, f'sense_{other}', f'stack_{side}', 4)
    fet('nfet', f'Mdata_s{side}', x + 450, y0 + 250, f'stack_{side}', other_data, 'vss', 4)
    fet('nfet', f'Moff_s{side}', x + 650, y0 + 150, out_net, 'off', 'vss', 2)
    inverter(f'Mrelease_{side}', x + 850, y0, out_net, f'release_{side}', 1.5, 3)
    inverter(f'Msense_{side}', x + 1050, y0, f'release_{side}', f'sense_{side}', 2, 4)
    return out_net

output('p', 1500, 'slave_a', 'slave_b', -400)
output('n', 1500, 'slave_b', 'slave_a', 200)

text('typed out by scripts/gen_driver_schematic.py, so edit the script and not this sheet', 0, 560, 0.3)
text('each output rises at once and falls only after the other output has risen,', 0, 620, 0.3)
text('so the switch gates cross near vddd and a cell never has both switches off', 0, 650, 0.3)
text('every PMOS is hvt, because the standard pfet at L=0.15 leaks about 50 nA/um at ff_085C_1v98', 0, 780, 0.3)
text('every device repeats the LVS format with ad, as, pd and ps, because the kit', 0, 700, 0.3)
text('symbol drops them there and ngspice would take zero junctions', 0, 730, 0.3)
text('4.5 um of gate on clk', 0, -450, 0.25)
text('minimum, not on the clock path', 0, -150, 0.25)
text('keepers at L=0.6 so that the pass gates overwrite them at ss', 500, -450, 0.25)
text('not L=0.5: the kit bin of pfet_01v8_hvt for L 0.25 to 0.5 and W 0.42 to 0.55 leaks 18 nA to 6 uA off at ss', 500, -430, 0.25)
text('2/4 um drive the slave pass gates', 500, 60, 0.25)
text('3/4 um pass gates set the slave rise', 1000, -450, 0.25)
text('minimum, off is not timed', 0, 250, 0.25)
for y0 in (-400, 200):
    text('6 um pull the 48 um gate down in 80 ps at ss', 1500, y0 - 50, 0.25)
    text('48 um in 4 fingers, MSB to LSB skew near 10 ps at ss', 1950, y0 - 50, 0.25)
    text('4 um stack falls in 100 ps', 1950, y0 + 300, 0.25)
    text('2 um holds 0 V while off', 2150, y0 + 100, 0.25)
    text('release trips near mid-supply', 2350, y0 - 50, 0.25)
target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / 'xschem' / 'vinca_driver.sch'
target.parent.mkdir(parents=True, exist_ok=True)
target.write_text('\n'.join(out) + '\n')
