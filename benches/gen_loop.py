#!/usr/bin/env python3
# ------------------------------------------------------------------------
# gen_loop.py   writes the three hold-loop decks
# ------------------------------------------------------------------------
"""Writes benches/s1_loop.sp, s2_loop.sp and s3_loop.sp, which share their
probed stage copies, operating states and figures. Edit this script and
run it again, never the decks. The decks also call it while they run,
with `devices` and `seed`, for the starting points of their operating
points."""
import os
import sys
import textwrap
from pathlib import Path

ROOT = str(Path(__file__).resolve().parent.parent) + '/'

# WARMUP conversions at D = 0 come first, and each conversion after them
# gives one operating state, from its decision and its differential input.
WARMUP = 1
DECISION = [0] * WARMUP + [0, 1, -1, 0, 0, 0, 0, 0, 0]
INPUT = [0] * WARMUP + [0, 0, 0, 0.15, -0.15, 0.225, -0.225, 0.275, -0.275]
STATES = len(DECISION) - WARMUP
MARGIN_STATES = 3

# Largest transient step, and the sweep of the return-ratio runs
TMAX = '5n'
SWEEP = 'dec 20 1meg 1g'


def steps(values, offset, level):
    """PWL of one value per conversion, changing offset after each conversion starts."""
    points = [f'0 {level(values[0])}']
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = 200 * k + offset
            points.append(f'{t}n {level(values[k - 1])} {t + 1}n {level(values[k])}')
    return 'pwl(' + ' '.join(points) + ')'


def timing(odd):
    """Phases, hold ends and drive waveforms of a stage that samples on p1 (odd) or p2."""
    shift = 0 if odd else 100
    high = [1 if d == 1 else 0 for d in DECISION]
    low = [0 if d == -1 else 1 for d in DECISION]
    logic = lambda v: '{vlogic}' if v else '0'
    return dict(
        ps='p1 p1b p1e' if odd else 'p2 p2b p2e',
        pseb='p1eb' if odd else 'p2eb',
        ph='p2 p2b' if odd else 'p1 p1b',
        phn='p2' if odd else 'p1',
        t=[f'{200 * (WARMUP + j) + 199 + shift}n' for j in range(STATES)],
        dh=steps(high, 50 + shift, logic),
        dl=steps(low, 50 + shift, logic),
        inp=steps(INPUT, shift - 50, lambda v: f'{0.9 + v / 2:.5g}'),
        inn=steps(INPUT, shift - 50, lambda v: f'{0.9 - v / 2:.5g}'),
        state_dh=[logic(h).strip('{}') for h in high[WARMUP:]],
        state_dl=[logic(v).strip('{}') for v in low[WARMUP:]],
        tstop=f'{200 * len(DECISION) + shift}n')


ODD = timing(True)
EVEN = timing(False)

NET = {
    1: 'cw=15.66 nin=10 nfb=3 nref=2 nsh=2 wtop=4 wtoph=2',
    2: 'cw=11.03 nin=3 nfb=2 nref=1 nsh=1 wtop=2 wtoph=1',
    3: 'cw=7.76 nin=2 nfb=1 nref=1 nsh=1 wtop=1 wtoph=0.5',
}
WIRE = {1: ('20f', '5f'), 2: ('15f', '4f'), 3: ('10f', '3f')}
OTA = {1: 'ota_fc_s1', 2: 'ota_fc_s2', 3: 'ota_fc_s3'}
BOOSTERS = ('XBN1', 'XBP1')


def open_ota(size):
    """The OTA netlist with the outputs of two boosters brought out to pins.

    The copy is read from the netlist that `make netlists` writes, so run
    that first. Each booster output and its cascode gate become two pins,
    which the testbench joins through the loop break."""
    cell = OTA[size]
    text = open(ROOT + f'build/xschem/{cell}.spice').read()
    lines = text.replace('\n+', ' ').split('\n')
    out = []
    pins = []
    for line in lines:
        words = line.split()
        if words and words[0] in BOOSTERS:
            drive = words[0].lower()[1:] + '_out'
            pins += [drive, words[3]]
            words[3] = drive
            line = ' '.join(words)
        out.append(line)
    out[0] = out[0].replace(f'.subckt {cell} ', f'.subckt {cell}_open ') + ' ' + ' '.join(pins)
    out = [line for line in out if line and not line.startswith('*')]
    return ['* ' + '-' * 64 + f' {cell} with its boosters opened, copied from its netlist'] + out + ['']


def copy_block(name, size, timing, ibias, load, label):
    """A probed stage copy named by suffix `name`."""
    c = name
    p = timing
    out = []
    out.append('* ' + '-' * 64 + ' ' + label)
    out.append(f'vdh_{c} dh_{c}_src 0 dc {{dhdc_{c}}} {p["dh"]}')
    out.append(f'rdh_{c} dh_{c}_src dh_{c} 50')
    out.append(f'vdl_{c} dl_{c}_src 0 dc {{dldc_{c}}} {p["dl"]}')
    out.append(f'rdl_{c} dl_{c}_src dl_{c} 50')
    ctl = ' '.join(f'{s}_{c}' for s in
                   'a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb'.split())
    out.append(f'xctl_{c} {p["phn"]} vddd dh_{c} dl_{c} {ctl}')
    out.append('+ vddd vss mdac_ctrl')
    if size == 1:
        # the extracted core, opened by s1_loop.tcl, with its wiring drawn
        out.append(f'xcore_{c} in_{c}p in_{c}n op_{c} on_{c} refp refn vcm vcmi {ibias} {p["ps"]} {p["ph"]}')
        out.append(f'+ {ctl} vdda vss')
        out.append(f'+ sp_{c} sn_{c} cm_{c} vbn_{c} bn_{c}_out bp_{c}_out')
        out.append(f'+ gp_{c} gn_{c} cg_{c} bn_{c}_gate bp_{c}_gate s1_core_open')
    else:
        out += copy_cells(c, size, p, ibias, ctl)
    out += breaks(c)
    out.extend(load)
    if any(' lm_' in line for line in load):
        for (r, node, off) in (('lp', 'lp', 'olp'), ('ln', 'ln', 'oln')):
            out.append(f'r{r}_{c} {node}_{c} s{r}_{c} {{rservo}}')
            out.append(f'l{r}_{c} s{r}_{c} t{r}_{c} 1e12')
            out.append(f'v{r}_{c} t{r}_{c} lm_{c} {{{off}_{c}}}')
    return out


def copy_cells(c, size, p, ibias, ctl):
    """A stage copy built from its cells, with the OTA's boosters opened."""
    out = []
    out.append(f'xnet_{c} in_{c}p in_{c}n op_{c} on_{c} sp_{c} sn_{c} refp refn vcm vcmi {p["ps"]} {p["ph"]}')
    out.append(f'+ {ctl} vdda vss')
    out.append(f'+ mdac_net {NET[size]}')
    out.append(f'xota_{c} gn_{c} gp_{c} op_{c} on_{c} cg_{c} vbn_{c} {ibias} vdda vss')
    out.append(f'+ bn_{c}_out bn_{c}_gate bp_{c}_out bp_{c}_gate {OTA[size]}_open')
    ph_pair = p['ph']
    ps_pair = ' '.join(p['ps'].split()[:2])
    out.append(f'xcmfb_{c} op_{c} on_{c} vcm vbn_{c} cm_{c} {ps_pair} {ph_pair} vdda vss cmfb_sc')
    wo, ws = WIRE[size]
    out.append(f'cwop_{c} op_{c} vss {wo}')
    out.append(f'cwon_{c} on_{c} vss {wo}')
    out.append(f'cwsp_{c} sp_{c} vss {ws}')
    out.append(f'cwsn_{c} sn_{c} vss {ws}')
    return out


def breaks(c):
    """Loop-break sources and the servo paths of the hold state."""
    out = []
    out.append(f'vdp_{c} gp_{c} sp_{c} dc 0 ac 0')
    out.append(f'vdn_{c} gn_{c} sn_{c} dc 0 ac 0')
    out.append(f'idp_{c} 0 sp_{c} dc 0 ac 0')
    out.append(f'idn_{c} 0 sn_{c} dc 0 ac 0')
    out.append(f'vcb_{c} cg_{c} cm_{c} dc 0 ac 0')
    out.append(f'icb_{c} 0 cm_{c} dc 0 ac 0')
    for b in ('bn', 'bp'):
        out.append(f'v{b}r_{c} {b}_{c}_gate {b}_{c}_out dc 0 ac 0')
        out.append(f'i{b}r_{c} 0 {b}_{c}_out dc 0 ac 0')
    for (r, node, ref, off) in (('sp', 'op', 'sp', 'osp'), ('sn', 'on', 'sn', 'osn'),
                                ('cp', 'op', 'cm', 'ocp'), ('cn', 'on', 'cm', 'ocn')):
        out.append(f'r{r}_{c} {node}_{c} s{r}_{c} {{rservo}}')
        out.append(f'l{r}_{c} s{r}_{c} t{r}_{c} 1e12')
        out.append(f'v{r}_{c} t{r}_{c} {ref}_{c} {{{off}_{c}}}')
    return out


def open_core(core):
    """The core of a load stage with its CMFB node brought out to a pin."""
    text = open(ROOT + 'spice/mdac_core.spice').read()
    a = text.index(f'.subckt {core} ')
    b = text.index(f'.ends {core}', a)
    lines = [line for line in text[a:b].split('\n') if line and not line.startswith('*')]
    k = max(i for i, line in enumerate(lines[:3]) if line.startswith(('.subckt', '+')))
    lines[k] += ' cmfb'
    lines[0] = lines[0].replace(f'.subckt {core} ', f'.subckt {core}_open ')
    return ['* ' + '-' * 64 + f' {core} with its CMFB node as a pin, copied from mdac_core.spice'] + lines + [
        f'.ends {core}_open', '']


def stage_load(c, kind, ibias):
    """Next-stage load on op_c/on_c."""
    if kind == 's2':
        return [
            f'xload_{c} op_{c} on_{c} lp_{c} ln_{c} refp refn vcm vcmi {ibias} p2 p2b p2e p1 p1b',
            f'+ p1 p1b vss vddd vss vddd vss vddd vss vddd vss vddd p1 p1b vss vddd vdda vss lm_{c} s2_core_open',
            f'xkh_{c} op_{c} on_{c} t75p t75n p2eb kh_{c} khn_{c} vdda vss strongarm',
            f'xkl_{c} op_{c} on_{c} t75n t75p p2eb kl_{c} kln_{c} vdda vss strongarm',
            f'cwlp_{c} op_{c} vss 10f',
            f'cwln_{c} on_{c} vss 10f',
        ]
    if kind == 's3odd':
        return [
            f'xload_{c} op_{c} on_{c} lp_{c} ln_{c} refp refn vcm vcmi {ibias} p1 p1b p1e p2 p2b',
            f'+ p2 p2b vss vddd vss vddd vss vddd vss vddd vss vddd p2 p2b vss vddd vdda vss lm_{c} s3_core_open',
            f'xkh_{c} op_{c} on_{c} t75p t75n p1eb kh_{c} khn_{c} vdda vss strongarm',
            f'xkl_{c} op_{c} on_{c} t75n t75p p1eb kl_{c} kln_{c} vdda vss strongarm',
            f'cwlp_{c} op_{c} vss 10f',
            f'cwln_{c} on_{c} vss 10f',
        ]
    if kind == 's3even':
        return [
            f'xload_{c} op_{c} on_{c} lp_{c} ln_{c} refp refn vcm vcmi {ibias} p2 p2b p2e p1 p1b',
            f'+ p1 p1b vss vddd vss vddd vss vddd vss vddd vss vddd p1 p1b vss vddd vdda vss lm_{c} s3_core_open',
            f'xkh_{c} op_{c} on_{c} t75p t75n p2eb kh_{c} khn_{c} vdda vss strongarm',
            f'xkl_{c} op_{c} on_{c} t75n t75p p2eb kl_{c} kln_{c} vdda vss strongarm',
            f'cwlp_{c} op_{c} vss 10f',
            f'cwln_{c} on_{c} vss 10f',
        ]
    if kind == 'flash':
        return [
            f'xload_{c} op_{c} on_{c} t150p tmid t150n refp refn vcm vcmi',
            f'+ p1 p1b p1e p1eb p2 p2b ft1_{c} ft2_{c} ft3_{c} vdda vss flash2',
            f'cwlp_{c} op_{c} vss 10f',
            f'cwln_{c} on_{c} vss 10f',
        ]
    raise ValueError(kind)


CONTROL_STATE = r'''
* ---- settled hold states of copy {c}
let dh_state_{c} = vector({n})
let dl_state_{c} = vector({n})
let osp_{c} = vector({n})
let osn_{c} = vector({n})
let ocp_{c} = vector({n})
let ocn_{c} = vector({n})
let olp_{c} = vector({n})
let oln_{c} = vector({n})
let cm_tran_{c} = vector({n})
let vod_{c} = vector({n})
let tstate = vector({n})
{assign}
let i = 0
while i < {n}
  let t = tstate[i]
  meas tran op_t find v(op_{c}) at=$&t
  meas tran on_t find v(on_{c}) at=$&t
  meas tran sp_t find v(sp_{c}) at=$&t
  meas tran sn_t find v(sn_{c}) at=$&t
  meas tran cm_t find v(cm_{c}) at=$&t
  let osp_{c}[i] = op_t - sp_t
  let osn_{c}[i] = on_t - sn_t
  let ocp_{c}[i] = op_t - cm_t
  let ocn_{c}[i] = on_t - cm_t
  {loadstate}
  let cm_tran_{c}[i] = cm_t
  let vod_{c}[i] = op_t - on_t
  let i = i + 1
end
'''

RETURN_RATIO = r'''
  alter {vsrc} acmag = {mag}
  {vneg}
  ac {sweep}
  let tv = -({ret})/({inj})
  set vplot = $curplot
  {last}
  set vop = $before
  alter {vsrc} acmag = 0
  {vneg0}
  alter {isrc} acmag = {mag}
  {ineg}
  ac {sweep}
  let y = {cur}
  {last}
  set iop = $before
  set iplot = $curplot
  let ti = -(1 + y)/y
  let tv = {{$vplot}}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
{measure}
  alter {isrc} acmag = 0
  {ineg0}
  setplot $tranplot
  destroy $vop $vplot $iop $iplot
'''


# The newest plot and the one before it, which is the operating point that
# option keepopinfo keeps for each AC run
LAST_PLOTS = 'set last = none\n  foreach name $plots\n    set before = $last\n    set last = $name\n  end'


MEASURE = r'''  meas ac ugf_{tag} when loop_db=0 fall=1
  meas ac phase_{tag} find loop_ph at=ugf_{tag}
  let x = 180 + phase_{tag}
  set pm_{tag} = "$&x"
  set ugf_{tag} = "$&ugf_{tag}"'''

# A booster loop whose gain stays under 0 dB, as with a cascode out of
# saturation, has no crossover. Its state then gets a margin of NO_CROSSING
# and a crossover of 1 THz, which the lowest figures pass over, and it is
# counted in booster_no_crossover.
NO_CROSSING = 1000
GUARDED = r'''  let crossing = 0
  if vecmax(loop_db) > 0
    if vecmin(loop_db) < 0
      let crossing = 1
    end
  end
  if crossing > 0
  {measure}
  else
    set pm_{tag} = "{none}"
    set ugf_{tag} = "1e12"
  end'''


def return_ratio(tag, vsrc, isrc, ret, inj, cur, pair=None, guarded=False):
    # pair: the second source of a differential injection, driven in antiphase
    v2, i2 = pair if pair else (None, None)
    measure = MEASURE.format(tag=tag)
    if guarded:
        measure = GUARDED.format(tag=tag, none=NO_CROSSING, measure=measure.strip())
    return RETURN_RATIO.format(
        tag=tag, sweep=SWEEP, last=LAST_PLOTS, vsrc=vsrc, isrc=isrc, ret=ret, inj=inj, cur=cur,
        measure=measure,
        mag='0.5' if pair else '1',
        vneg=f'alter {v2} acmag = -0.5' if pair else '',
        vneg0=f'alter {v2} acmag = 0' if pair else '',
        ineg=f'alter {i2} acmag = -0.5' if pair else '',
        ineg0=f'alter {i2} acmag = 0' if pair else '')


SERVO_ON = r'''
* ---- servo paths on for the operating points
* The hold state of each operating point is set with alter, which needs
* no reset and no second reading of the netlist. Without a reset the
* transient's save list would hold on, so it is deleted first.
delete all
foreach r {servos}
  alter $r = 1
end

* ---- starting points of the operating points
* Every MOSFET of the flattened deck gets its starting point (ic) from
* the operating point of the current plot, written out and turned into
* alter commands by gen_loop.py. The next operating point then takes a
* few Newton steps, where gmin stepping from the default start takes
* about 600 or more.
set filetype=ascii
listing e > loop_listing.txt
shell python3 $ROOT/benches/gen_loop.py devices loop_listing.txt loop_devices.txt
'''


SEED = '''
  write loop_op.raw
  shell python3 $ROOT/benches/gen_loop.py seed loop_devices.txt loop_op.raw loop_seed.ngs
  source loop_seed.ngs
'''


def servo_resistors(copies):
    names = []
    for (c, _, _, _, kind, _) in copies:
        for r in ('sp', 'sn', 'cp', 'cn') + (() if kind == 'flash' else ('lp', 'ln')):
            names.append(f'r{r}_{c}')
    return names


def chains():
    """The states in the order of their operating points, 0 V and rising, then falling."""
    residue = [2 * INPUT[WARMUP + j] - 0.6 * DECISION[WARMUP + j] for j in range(STATES)]
    rising = sorted((j for j in range(STATES) if residue[j] >= 0), key=lambda j: residue[j])
    falling = sorted((j for j in range(STATES) if residue[j] < 0), key=lambda j: -residue[j])
    return rising, falling


def control_ac(c, hold, load_servo):
    servo = []
    for r in ('sp', 'sn', 'cp', 'cn') + (('lp', 'ln') if load_servo else ()):
        servo += [f'  let x = o{r}_{c}[i]', f'  alter v{r}_{c} dc = $&x']
    servo = '\n'.join(servo)
    loops = (return_ratio('dm', f'vdp_{c}', f'idp_{c}', f'v(sp_{c}) - v(sn_{c})', f'v(gp_{c}) - v(gn_{c})',
                          f'i(vdp_{c}) - i(vdn_{c})', (f'vdn_{c}', f'idn_{c}'))
             + return_ratio('cm', f'vcb_{c}', f'icb_{c}', f'v(cm_{c})', f'v(cg_{c})', f'i(vcb_{c})')
             + return_ratio('bn', f'vbnr_{c}', f'ibnr_{c}', f'v(bn_{c}_out)', f'v(bn_{c}_gate)', f'i(vbnr_{c})',
                            guarded=True)
             + return_ratio('bp', f'vbpr_{c}', f'ibpr_{c}', f'v(bp_{c}_out)', f'v(bp_{c}_gate)', f'i(vbpr_{c})',
                            guarded=True))
    loops = '\n'.join('  ' + line.strip() for line in loops.split('\n') if line.strip())
    rising, falling = chains()
    chain = rising + falling
    restart = len(rising)
    order = [f'let order[{k}] = {j}' for k, j in enumerate(chain)]
    for k, j in enumerate(chain):
        start = None if k == 0 else chain[0] if k == restart else chain[k - 1]
        if start is None or DECISION[WARMUP + j] != DECISION[WARMUP + start]:
            order.append(f'let fresh[{k}] = 1')
    order = '\n'.join(order)
    seed = SEED.strip('\n')
    reseed = '\n'.join('  ' + line for line in seed.split('\n'))
    return f'''
* ---- A0 in every state, return ratios in the first {MARGIN_STATES}, copy {c}
* The states run from 0 V up to the highest residue and then, restarted
* from the 0 V operating point, down to the lowest, so that each operating
* point starts from its neighbour's. The first one of each copy, and one
* whose decision differs from its neighbour's, take gmin stepping, since
* Newton failed from there even with 500 iterations.
let pm_{c} = vector({MARGIN_STATES})
let cm_pm_{c} = vector({MARGIN_STATES})
let ugf_{c} = vector({MARGIN_STATES})
let bn_pm_{c} = vector({MARGIN_STATES})
let bp_pm_{c} = vector({MARGIN_STATES})
let bn_ugf_{c} = vector({MARGIN_STATES})
let bp_ugf_{c} = vector({MARGIN_STATES})
let a0_{c} = vector({STATES})
let cm_op_{c} = vector({STATES})
let order = vector({STATES})
let fresh = vector({STATES})
{order}
let k = 0
while k < {STATES}
  let i = order[k]
  if k = {restart}
    setplot $zeroplot_{c}
{reseed}
  end
  setplot $tranplot
{servo}
  let x = dh_state_{c}[i]
  alter vdh_{c} dc = $&x
  let x = dl_state_{c}[i]
  alter vdl_{c} dc = $&x
  alter vclk dc = {hold}
  if fresh[k] = 1
    option noopiter
  end

* OTA gain at 1 Hz, output over input, and the CMFB node from the same
* operating point
  alter vdp_{c} acmag = 0.5
  alter vdn_{c} acmag = -0.5
  ac lin 1 1 1
  let a_ota = (v(op_{c}) - v(on_{c}))/(v(gn_{c}) - v(gp_{c}))
  let x = db(mag(a_ota))
  set a0 = "$&x"
  set last = none
  foreach name $plots
    set opplot = $last
    set last = $name
  end
  set a0plot = $last
  setplot $opplot
  let x = v(cm_{c})
  set cm_op = "$&x"
{seed}
  option noopiter=0
  alter vdp_{c} acmag = 0
  alter vdn_{c} acmag = 0

  setplot $tranplot
  destroy $a0plot
  if k = 0
    set zeroplot_{c} = $opplot
  else
    destroy $opplot
  end
  let a0_{c}[i] = $a0
  let cm_op_{c}[i] = $cm_op
  let x = cm_tran_{c}[i]
  let y = vod_{c}[i]
  echo {c} state $&i vod $&y a0_db $a0 cmfb op $cm_op tran $&x

  if i < {MARGIN_STATES}
* differential, common-mode and booster loops, voltage then current injection
{loops}
    setplot $tranplot
    let pm_{c}[i] = $pm_dm
    let cm_pm_{c}[i] = $pm_cm
    let ugf_{c}[i] = $ugf_dm
    let bn_pm_{c}[i] = $pm_bn
    let bp_pm_{c}[i] = $pm_bp
    let bn_ugf_{c}[i] = $ugf_bn
    let bp_ugf_{c}[i] = $ugf_bp
    echo {c} state $&i pm $pm_dm cm_pm $pm_cm ugf $ugf_dm booster_n pm $pm_bn ugf $ugf_bn booster_p pm $pm_bp ugf $ugf_bp
  end
  let k = k + 1
end
'''


def deck(bench, title, banner, copies, extra, twin_lines, figures):
    tstop = max(int(timing['tstop'][:-1]) for (_, _, timing, _, _, _) in copies)
    sized = [c for (c, _, _, _, _, _) in copies]
    drawn = [c for (c, size, _, _, _, _) in copies if size == 1]
    lines = []
    lines.append(f'{bench} {title}')
    lines.append('* ' + '-' * 72)
    lines.append(f'* {bench}.sp   {banner}')
    lines.append('* ' + '-' * 72)
    lines.append('* Written by benches/gen_loop.py. Edit the script, not this deck.')
    lines.append('.include spice/mdac_core.spice')
    lines.append('.include spice/refladder.spice')
    if any(k == 'flash' for (_, _, _, _, k, _) in copies):
        lines.append('.include spice/flash2.spice')
    lines.append('')
    lines.append('* Every node gets 1 Tohm to ground, so that the floating nodes of the')
    lines.append('* loads and of the cores that sample have a DC path and the operating')
    lines.append('* point converges. It moves a summing node by under 1 uV in a hold.')
    lines.append('.options klu rshunt=1e12')
    lines.append('')
    lines.append('* The operating points before the first seeds go straight to gmin')
    lines.append('* stepping, since the plain Newton start never converged here. The')
    lines.append('* control block clears noopiter once the MOSFETs carry starting points.')
    lines.append('.options noopiter')
    lines.append('')
    lines.append('* Each AC run keeps its operating point as a plot of its own, the one')
    lines.append('* made just before the AC plot, which gives the CMFB node without a')
    lines.append('* separate operating point. An option set in the control block would')
    lines.append('* be lost at each reset.')
    lines.append('.options keepopinfo')
    lines.append('')
    lines.append('* ' + '-' * 64 + ' operating states')
    lines += extra
    lines.append(f'.param tstop  = {tstop}n')
    lines.append('.param vlogic = {vddd}')
    lines.append('.param clkdc  = 0')
    lines.append('.param rservo = 1e15')
    lines.append('.param cmic   = 0.65')
    if drawn:
        lines.append('.param sumic  = 0.5')
    for c in sized:
        lines.append(f'.param dhdc_{c} = 0 dldc_{c} = {{vddd}}')
        lines.append(f'.param osp_{c} = 0 osn_{c} = 0 ocp_{c} = 0 ocn_{c} = 0 olp_{c} = 0 oln_{c} = 0')
    lines.append('.csparam tstop  = {tstop}')
    lines.append('.csparam vlogic = {vlogic}')
    lines.append('')
    lines.append('* ' + '-' * 64 + ' supplies')
    lines.append('vdda vdda 0 {vdd}')
    lines.append('vddd vddd 0 {vddd}')
    lines.append('vss  vss  0 0')
    lines.append('')
    lines.append('* ' + '-' * 64 + ' references')
    lines.append('* 50 pF of MIM on each reference and on vcm')
    lines.append('vrefp  refp_src  0     1.2')
    lines.append('rrefp  refp_src  refp  50')
    lines.append('xdrefp refp vss sky130_fd_pr__cap_mim_m3_1 W=158 L=158 MF=1 m=1')
    lines.append('vrefn  refn_src  0     0.6')
    lines.append('rrefn  refn_src  refn  50')
    lines.append('xdrefn refn vss sky130_fd_pr__cap_mim_m3_1 W=158 L=158 MF=1 m=1')
    lines.append('vvcm   vcm_src   0     0.9')
    lines.append('rvcm   vcm_src   vcm   50')
    lines.append('xdvcm  vcm  vss sky130_fd_pr__cap_mim_m3_1 W=158 L=158 MF=1 m=1')
    lines.append('xlad refp refn t150p t75p tmid t75n t150n vss refladder')
    lines.append('')
    lines.append('* ' + '-' * 64 + ' clock')
    lines.append('* The DC level of every driven logic input sets the hold state for the')
    lines.append('* AC operating point, and the transient uses the waveforms.')
    lines.append('vclk clk_src 0 dc {clkdc} pulse(0 {vlogic} 0 1n 1n 99n 200n)')
    lines.append('rclk clk_src clk 50')
    lines.append('xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb dclk vddd vss clkgen')
    lines.append('')
    lines.append('* ' + '-' * 64 + ' bias')
    lines.append('xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi vdda vss bias_beta')
    used = set()
    for (_, _, _, ib, _, lib) in copies:
        used.add(ib)
        used.add(lib)
    for line in twin_lines:
        used |= {w for w in line.split() if w.startswith('ib')}
    for k in range(1, 9):
        if f'ib{k}' not in used:
            lines.append(f'vib{k} ib{k} vdda 0')
    lines.append('')
    lines.append('* ' + '-' * 64 + ' stage input')
    lines.append('* Mid-scale through the warm-up and the full-scale states, then the')
    lines.append('* inputs that give the intermediate residues with D = 0.')
    for (c, _, timing, _, _, _) in copies:
        lines.append(f'vin_{c}p in_{c}p_src 0 {timing["inp"]}')
        lines.append(f'rin_{c}p in_{c}p_src in_{c}p 50')
        lines.append(f'vin_{c}n in_{c}n_src 0 {timing["inn"]}')
        lines.append(f'rin_{c}n in_{c}n_src in_{c}n 50')
    lines.append('')
    lines += twin_lines
    for size in sorted({size for (_, size, _, _, _, _) in copies} - {1}):
        lines += open_ota(size)
    kinds = {kind for (_, _, _, _, kind, _) in copies}
    if 's2' in kinds:
        lines += open_core('s2_core')
    if kinds & {'s3odd', 's3even'}:
        lines += open_core('s3_core')
    lines.append('* ' + '-' * 64 + ' probed copies')
    if any(size == 1 for (_, size, _, _, _, _) in copies):
        opening = ('Stage 1 is its extracted core, opened at the gates of its input pair, '
                   'its CMFB devices and two of its cascodes.')
    else:
        opening = 'Each copy is built from the cells of its core, with the loops opened in the testbench.'
    lines += ['* ' + line for line in textwrap.wrap(
        opening + ' vdp and vdn sit between the summing nodes and the OTA inputs, vcb between '
        'the CMFB capacitors and the CMFB gate, vbn and vbp between a booster output and its '
        'cascode gate, and the current sources inject on the driving side. A voltage run and '
        "a current run give Middlebrook's return ratio, which holds whatever the impedances "
        'at the break.', 70)]
    lines.append('*')
    lines.append('* The summing nodes and the CMFB node hold charge in hold, so they have')
    lines.append('* no DC level of their own. Each gets a path from its output through')
    lines.append('* rservo, 1e12 H and a source at the settled difference, which restores')
    lines.append('* that charge exactly in the operating point. The inductor keeps the')
    lines.append('* path off the OTA output down to 1 Hz, where A0 is read. rservo is 1 ohm')
    lines.append('* for the operating point and 1e15 ohm during the transient. The CMFB')
    lines.append('* node of the load stage gets the same path. Left floating, it drifts to')
    lines.append('* a rail in the operating point, and the railed load leaks into the')
    lines.append('* outputs of the copy (A0 read 78 dB for 90 dB at ff, 85 C).')
    for (c, size, timing, ib, kind, lib) in copies:
        lines += copy_block(c, size, timing, ib, stage_load(c, kind, lib), f'copy {c}')
        lines.append('')
    lines.append('* ' + '-' * 64 + ' CMFB start')
    lines.append('* The CMFB capacitors of every stage start charged to vcm less vbn, the')
    lines.append('* charge that the refresh capacitors settle them to, and the control')
    lines.append('* block reads vbn from an operating point first. The common mode then')
    lines.append('* settles within the warm-up.')
    ics = []
    for (c, _, _, _, kind, _) in copies:
        ics.append(f'.ic v(op_{c})=0.9 v(on_{c})=0.9 v(cm_{c})={{cmic}}')
        if kind != 'flash':
            ics.append(f'.ic v(lp_{c})=0.9 v(ln_{c})=0.9 v(lm_{c})={{cmic}}')
    if twin_lines:
        ics.append('.ic v(outp)=0.9 v(outn)=0.9 v(xdut.cmfb)={cmic}')
        ics.append('.ic v(rlp)=0.9 v(rln)=0.9 v(xtl.cmfb)={cmic}')
    lines += ics
    if drawn:
        lines.append('')
        lines.append('* ' + '-' * 64 + ' summing-node start')
        lines.append('* The transient starts in hold, where the summing nodes of the extracted')
        lines.append('* core float. At -40 C their top-plate switches leak so little that')
        lines.append('* rshunt pulled them to 0 V in the first operating point, and the first')
        lines.append('* time step failed. They start at vcmi, where sampling leaves them,')
        lines.append('* and the control block reads vcmi from an operating point first.')
        lines += [f'.ic v(sp_{c})={{sumic}} v(sn_{c})={{sumic}}' for c in drawn]
    lines.append('')
    lines.append('.control')
    lines.append('set num_threads=1')
    lines.append('op')
    lines.append(f'let x = v(vbn_{sized[0]})')
    lines.append('alterparam cmic = $&x')
    if drawn:
        lines.append('let x = v(vcmi)')
        lines.append('alterparam sumic = $&x')
    lines.append('reset')
    save = []
    for (c, _, _, _, kind, _) in copies:
        save += [f'v(op_{c})', f'v(on_{c})', f'v(sp_{c})', f'v(sn_{c})', f'v(cm_{c})']
        if kind != 'flash':
            save += [f'v(lp_{c})', f'v(ln_{c})', f'v(lm_{c})']
    if twin_lines:
        save += ['v(outp)', 'v(outn)', 'v(xdut.cmfb)']
    lines.append('save ' + ' '.join(save))
    lines.append(f'tran 0.1n $&tstop 0 {TMAX}')
    lines.append('set tranplot = $curplot')
    ctl = []
    for (c, size, timing, ib, kind, lib) in copies:
        assign = []
        for j in range(STATES):
            assign.append(f'let tstate[{j}] = {timing["t"][j]}')
            if timing['state_dh'][j] != '0':
                assign.append(f'let dh_state_{c}[{j}] = {timing["state_dh"][j]}')
            if timing['state_dl'][j] != '0':
                assign.append(f'let dl_state_{c}[{j}] = {timing["state_dl"][j]}')
        loadstate = '' if kind == 'flash' else '\n'.join([
            'meas tran lp_t find v(lp_{c}) at=$&t',
            '  meas tran ln_t find v(ln_{c}) at=$&t',
            '  meas tran lm_t find v(lm_{c}) at=$&t',
            '  let olp_{c}[i] = lp_t - lm_t',
            '  let oln_{c}[i] = ln_t - lm_t'])
        ctl.append(CONTROL_STATE.replace('{loadstate}', loadstate).replace('{c}', c).replace('{n}', str(STATES))
                   .replace('{assign}', '\n'.join(assign)))
    ctl.append(SERVO_ON.format(servos=' '.join(servo_resistors(copies))))
    for (c, size, timing, ib, kind, lib) in copies:
        hold = '0' if timing is ODD else '$&vlogic'
        ctl.append(control_ac(c, hold, kind != 'flash'))
    lines += ''.join(ctl).split('\n')
    lines += figures
    lines += ['', '* CPU of this run, for the CI summary', 'shell tclsh $ROOT/benches/cpu_time.tcl']
    lines.append('.endc')
    lines.append('.end')
    return '\n'.join(lines) + '\n'


# Residue of each state, in the order of DECISION and INPUT after the warm-up
RESIDUES = [('0', 0), ('m060', 1), ('p060', 2), ('p030', 3), ('m030', 4),
            ('p045', 5), ('m045', 6), ('p055', 7), ('m055', 8)]
INNER = [0, 3, 4, 5, 6, 7, 8]
EDGE = [1, 2]


def lowest(name, vectors, index=None, scale=''):
    """Lines that set name to the lowest entry of the vectors, or of their entries at index."""
    out = []
    terms = []
    for v in vectors:
        if index is None:
            terms.append(f'vecmin({v})')
        else:
            for j in index:
                terms.append(f'{v}[{j}]')
    out.append(f'let pick = vector({len(terms)})')
    for k, t in enumerate(terms):
        out.append(f'let pick[{k}] = {t}')
    out.append(f'let {name} = {scale}vecmin(pick)')
    return out


def figures(cs):
    out = ['* ---- figures' + (', the lower of the copies' if len(cs) > 1 else '')]
    out += lowest('pm_deg', [f'pm_{c}' for c in cs])
    out += lowest('cm_pm_deg', [f'cm_pm_{c}' for c in cs])
    out += lowest('ugf_hz', [f'ugf_{c}' for c in cs])
    out.append('let ugf_mhz = ugf_hz/1e6')
    out += lowest('booster_pm_deg', [f'b{t}_pm_{c}' for c in cs for t in 'np'])
    out.append(f'let booster_no_crossover = 0')
    for c in cs:
        for t in 'np':
            out.append(f'let booster_no_crossover = booster_no_crossover + length(b{t}_pm_{c})*mean(b{t}_pm_{c} ge {NO_CROSSING})')
    out += lowest('booster_ugf_hz', [f'b{t}_ugf_{c}' for c in cs for t in 'np'])
    out.append('let booster_ugf_mhz = booster_ugf_hz/1e6')
    for (tag, j) in RESIDUES:
        out += lowest(f'a0_at_{tag}_db', [f'a0_{c}' for c in cs], [j])
    out += lowest('a0_min_db', [f'a0_{c}' for c in cs], INNER)
    out += lowest('a0_full_scale_db', [f'a0_{c}' for c in cs], EDGE)
    out.append(f'let gap = vector({len(cs)})')
    for k, c in enumerate(cs):
        out.append(f'let gap[{k}] = vecmax(abs(cm_op_{c} - cm_tran_{c}))')
    out.append('let cmfb_gap_mv = 1000*vecmax(gap)')
    out.append('print ' + ' '.join(f'a0_at_{tag}_db' for (tag, _) in RESIDUES))
    out.append('print pm_deg cm_pm_deg ugf_mhz a0_min_db a0_full_scale_db cmfb_gap_mv booster_no_crossover')
    out.append(f'if booster_pm_deg < {NO_CROSSING}')
    out.append('  print booster_pm_deg booster_ugf_mhz')
    out.append('end')
    return out


def twin(core, ctl_phase, phases, ibias, load):
    # the core as drawn beside its copy, driven alike, with its own load
    controls = 'a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb'
    c = 'c' + core[1]
    return [
        '* ' + '-' * 64 + f' {core}_core as drawn, for comparison with its copy',
        f'xctl {ctl_phase} vddd dh_{c} dl_{c} {controls}',
        '+ vddd vss mdac_ctrl',
        f'xdut in_{c}p in_{c}n outp outn refp refn vcm vcmi {ibias[0]} {phases}',
        f'+ {controls} vdda vss {core}_core',
    ] + load + ['cwop outp vss 10f', 'cwon outn vss 10f', '']


s2_twin = twin('s2', 'p1', 'p2 p2b p2e p1 p1b', ('ib5', 'ib6'), [
    'xtl outp outn rlp rln refp refn vcm vcmi ib6 p1 p1b p1e p2 p2b',
    '+ p2 p2b vss vddd vss vddd vss vddd vss vddd vss vddd p2 p2b vss vddd vdda vss s3_core',
    'xk3h outp outn t75p t75n p1eb d3h d3hn vdda vss strongarm',
    'xk3l outp outn t75n t75p p1eb d3l d3ln vdda vss strongarm',
])


def twin_figures(c, times):
    out = ['* ---- the copy against the core itself',
           f'let tdut = vector({STATES})']
    out += [f'let tdut[{j}] = {t}' for j, t in enumerate(times)]
    out += [f'let vod_dut = vector({STATES})',
            'let vod = v(outp) - v(outn)',
            'let i = 0',
            f'while i < {STATES}',
            '  let t = tdut[i]',
            '  meas tran vod_t find vod at=$&t',
            '  let vod_dut[i] = vod_t',
            '  let i = i + 1',
            'end',
            f'meas tran cmfb_t find v(xdut.cmfb) at={times[0]}',
            f'let copy_gap_mv = 1000*vecmax(abs(vod_dut - vod_{c}))',
            f'let cmfb_op_v = cm_op_{c}[0]',
            f'let cmfb_tran_v = cm_tran_{c}[0]',
            'let cmfb_dut_v = cmfb_t',
            'print cmfb_op_v cmfb_tran_v cmfb_dut_v copy_gap_mv']
    return out


COUNT = {1: 'One', 2: 'Two', 3: 'Three', 4: 'Four'}
STATES_TEXT = ['* operating state, with the residue at 0, -0.6, +0.6, +0.3, -0.3, +0.45,',
               '* -0.45, +0.55 and -0.55 V.']
WARM = f'{COUNT[WARMUP]} warm-up conversion{"s" if WARMUP > 1 else ""} at D = 0'

def write_decks():
    S1 = deck('s1_loop', 'stage-1 differential and common-mode loop gain in hold',
              'stage-1 hold-loop margins, A0 and crossover',
              [('c1', 1, ODD, 'ib3', 's2', 'ib4')],
              [f'* {WARM}, then one conversion for each'] + STATES_TEXT +
              ['* benches/s1_loop.tcl adds the netlist and the opened core, and runs it.'],
              [], figures(['c1']))

    S2 = deck('s2_loop', 'stage-2 differential and common-mode loop gain in hold',
              'stage-2 hold-loop margins, A0 and crossover',
              [('c2', 2, EVEN, 'ib1', 's3odd', 'ib2')],
              ['* Stage 2 holds while the clock is high.',
               f'* {WARM}, then one conversion for each'] + STATES_TEXT +
              ['* s2_core itself runs beside the copy.'],
              s2_twin, figures(['c2']) + twin_figures('c2', EVEN['t']))

    S3 = deck('s3_loop', 'stage-3 and stage-8 loop gain in hold',
              'quarter-size stage hold-loop margins, stages 3 and 8',
              [('c3', 3, ODD, 'ib1', 's3even', 'ib2'), ('c8', 3, EVEN, 'ib3', 'flash', 'ib4')],
              ['* Stage 3 holds while the clock is low and is loaded by stage 4. Stage 8',
               '* holds while it is high and is loaded by the flash.',
               f'* {WARM}, then one conversion for each'] + STATES_TEXT,
              [], figures(['c3', 'c8']) + [
                  '* ---- each stage on its own',
                  'let pm_stage3_deg = vecmin(pm_c3)',
                  'let pm_stage8_deg = vecmin(pm_c8)',
                  'let cm_pm_stage3_deg = vecmin(cm_pm_c3)',
                  'let cm_pm_stage8_deg = vecmin(cm_pm_c8)',
                  'print pm_stage3_deg pm_stage8_deg cm_pm_stage3_deg cm_pm_stage8_deg',
              ])
    for name, text in (('s1_loop', S1), ('s2_loop', S2), ('s3_loop', S3)):
        open(ROOT + f'benches/{name}.sp', 'w').write(text)


def write_devices(listing, devices):
    """Each MOSFET of the flattened listing that ngspice wrote, with its four nodes.

    The listing holds the kit's model cards, about 200 MB, so it is removed
    once read."""
    out = []
    for line in open(listing):
        words = line.split(None, 8)
        if len(words) > 7 and words[1] == ':' and words[2].startswith('m'):
            out.append(' '.join(words[2:7]))
    os.remove(listing)
    open(devices, 'w').write('\n'.join(out) + '\n')


def read_raw(raw):
    """Node voltages of the one-point plot that ngspice wrote as an ASCII raw file."""
    lines = open(raw).read().split('\n')
    count = int(next(line for line in lines if line.startswith('No. Variables:')).split()[-1])
    start = lines.index('Variables:') + 1
    names = [lines[start + k].split()[1].lower() for k in range(count)]
    values = ' '.join(lines[lines.index('Values:') + 1:]).split()[1:count + 1]
    volts = {'0': 0.0}
    for name, value in zip(names, values):
        volts[name[2:-1] if name.startswith('v(') else name] = float(value)
    return volts


def write_seeds(devices, raw, script):
    """The starting point (ic) of each MOSFET, from the operating point in the raw file."""
    volts = read_raw(raw)
    out = ['*ng_script']
    for line in open(devices):
        name, drain, gate, source, body = line.split()
        try:
            d, g, s, b = (volts[n] for n in (drain, gate, source, body))
        except KeyError:
            continue
        out.append(f'alter @{name}[ic] = [ {d - s:.9g} {g - s:.9g} {b - s:.9g} ]')
    open(script, 'w').write('\n'.join(out) + '\n')


if __name__ == '__main__':
    if sys.argv[1:2] == ['devices']:
        write_devices(*sys.argv[2:4])
    elif sys.argv[1:2] == ['seed']:
        write_seeds(*sys.argv[2:5])
    else:
        write_decks()
