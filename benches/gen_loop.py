#!/usr/bin/env python3
# ------------------------------------------------------------------------
# gen_loop.py   writes the three hold-loop decks
# ------------------------------------------------------------------------
"""Writes benches/s1_loop.sp, s2_loop.sp and s3_loop.sp, which share their
probed stage copies, operating states and figures. Edit this script and
run it again, never the decks."""
from pathlib import Path

ROOT = str(Path(__file__).resolve().parent.parent) + '/'

ODD = dict(ps='p1 p1b p1e', pseb='p1eb', ph='p2 p2b', phn='p2', hold_dc='0',
           t=['599n', '799n', '999n'],
           dh='pwl(0 0 650n 0 651n {vlogic} 850n {vlogic} 851n 0)',
           dl='pwl(0 {vlogic} 850n {vlogic} 851n 0)')
EVEN = dict(ps='p2 p2b p2e', pseb='p2eb', ph='p1 p1b', phn='p1', hold_dc='{vddd}',
            t=['699n', '899n', '1099n'],
            dh='pwl(0 0 750n 0 751n {vlogic} 950n {vlogic} 951n 0)',
            dl='pwl(0 {vlogic} 950n {vlogic} 951n 0)')

NET = {
    1: 'cw=15.66 nin=10 nfb=3 nref=2 nsh=2 wtop=4 wtoph=2',
    2: 'cw=11.03 nin=3 nfb=2 nref=1 nsh=1 wtop=2 wtoph=1',
    3: 'cw=7.76 nin=2 nfb=1 nref=1 nsh=1 wtop=1 wtoph=0.5',
}
WIRE = {1: ('20f', '5f'), 2: ('15f', '4f'), 3: ('10f', '3f')}
OTA = {1: 'ota_fc_s1', 2: 'ota_fc_s2', 3: 'ota_fc_s3'}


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
    out.append(f'xnet_{c} in_{c}p in_{c}n op_{c} on_{c} sp_{c} sn_{c} refp refn vcm vcmi {p["ps"]} {p["ph"]}')
    out.append(f'+ {ctl} vdda vss')
    out.append(f'+ mdac_net {NET[size]}')
    out.append(f'xota_{c} gn_{c} gp_{c} op_{c} on_{c} cg_{c} vbn_{c} {ibias} vdda vss {OTA[size]}')
    ph_pair = p['ph']
    ps_pair = ' '.join(p['ps'].split()[:2])
    out.append(f'xcmfb_{c} op_{c} on_{c} vcm vbn_{c} cm_{c} {ps_pair} {ph_pair} vdda vss cmfb_sc')
    wo, ws = WIRE[size]
    out.append(f'cwop_{c} op_{c} vss {wo}')
    out.append(f'cwon_{c} on_{c} vss {wo}')
    out.append(f'cwsp_{c} sp_{c} vss {ws}')
    out.append(f'cwsn_{c} sn_{c} vss {ws}')
    out.append(f'vdp_{c} gp_{c} sp_{c} dc 0 ac 0')
    out.append(f'vdn_{c} gn_{c} sn_{c} dc 0 ac 0')
    out.append(f'idp_{c} 0 sp_{c} dc 0 ac 0')
    out.append(f'idn_{c} 0 sn_{c} dc 0 ac 0')
    out.append(f'vcb_{c} cg_{c} cm_{c} dc 0 ac 0')
    out.append(f'icb_{c} 0 cm_{c} dc 0 ac 0')
    out.append(f'rsp_{c} op_{c} ssp_{c} {{rservo}}')
    out.append(f'vsp_{c} ssp_{c} sp_{c} {{osp_{c}}}')
    out.append(f'rsn_{c} on_{c} ssn_{c} {{rservo}}')
    out.append(f'vsn_{c} ssn_{c} sn_{c} {{osn_{c}}}')
    out.append(f'rcp_{c} op_{c} scp_{c} {{rservo}}')
    out.append(f'vcp_{c} scp_{c} cm_{c} {{ocp_{c}}}')
    out.append(f'rcn_{c} on_{c} scn_{c} {{rservo}}')
    out.append(f'vcn_{c} scn_{c} cm_{c} {{ocn_{c}}}')
    out.extend(load)
    return out


def stage_load(c, kind, ibias):
    """Next-stage load on op_c/on_c."""
    if kind == 's2':
        return [
            f'xload_{c} op_{c} on_{c} lp_{c} ln_{c} refp refn vcm vcmi {ibias} p2 p2b p2e p1 p1b',
            '+ p1 p1b vss vddd vss vddd vss vddd vss vddd vss vddd p1 p1b vss vddd vdda vss s2_core',
            f'xkh_{c} op_{c} on_{c} t75p t75n p2eb kh_{c} khn_{c} vdda vss strongarm',
            f'xkl_{c} op_{c} on_{c} t75n t75p p2eb kl_{c} kln_{c} vdda vss strongarm',
            f'cwlp_{c} op_{c} vss 10f',
            f'cwln_{c} on_{c} vss 10f',
        ]
    if kind == 's3odd':
        return [
            f'xload_{c} op_{c} on_{c} lp_{c} ln_{c} refp refn vcm vcmi {ibias} p1 p1b p1e p2 p2b',
            '+ p2 p2b vss vddd vss vddd vss vddd vss vddd vss vddd p2 p2b vss vddd vdda vss s3_core',
            f'xkh_{c} op_{c} on_{c} t75p t75n p1eb kh_{c} khn_{c} vdda vss strongarm',
            f'xkl_{c} op_{c} on_{c} t75n t75p p1eb kl_{c} kln_{c} vdda vss strongarm',
            f'cwlp_{c} op_{c} vss 10f',
            f'cwln_{c} on_{c} vss 10f',
        ]
    if kind == 's3even':
        return [
            f'xload_{c} op_{c} on_{c} lp_{c} ln_{c} refp refn vcm vcmi {ibias} p2 p2b p2e p1 p1b',
            '+ p1 p1b vss vddd vss vddd vss vddd vss vddd vss vddd p1 p1b vss vddd vdda vss s3_core',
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
let hold_{c} = vector(3)
let dh_state_{c} = vector(3)
let dh_state_{c}[1] = vlogic
let dl_state_{c} = vector(3)
let dl_state_{c}[0] = vlogic
let dl_state_{c}[1] = vlogic
let osp_{c} = vector(3)
let osn_{c} = vector(3)
let ocp_{c} = vector(3)
let ocn_{c} = vector(3)
let cm_tran_{c} = vector(3)
let vod_{c} = vector(3)
let tstate = vector(3)
let tstate[0] = {t0}
let tstate[1] = {t1}
let tstate[2] = {t2}
let i = 0
while i < 3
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
  let cm_tran_{c}[i] = cm_t
  let vod_{c}[i] = op_t - on_t
  let i = i + 1
end
'''

CONTROL_AC = r'''
* ---- return ratios of copy {c}
let pm_{c} = vector(3)
let cm_pm_{c} = vector(3)
let ugf_{c} = vector(3)
let a0_{c} = vector(3)
let cm_op_{c} = vector(3)
let i = 0
while i < 3
  setplot $tranplot
  let x = osp_{c}[i]
  alterparam osp_{c} = $&x
  let x = osn_{c}[i]
  alterparam osn_{c} = $&x
  let x = ocp_{c}[i]
  alterparam ocp_{c} = $&x
  let x = ocn_{c}[i]
  alterparam ocn_{c} = $&x
  let x = dh_state_{c}[i]
  alterparam dhdc_{c} = $&x
  let x = dl_state_{c}[i]
  alterparam dldc_{c} = $&x
  alterparam clkdc = {hold}
  alterparam rservo = 1e8
  reset

  op
  let x = v(cm_{c})
  set cm_op = "$&x"

* differential loop, voltage then current injection
  alter vdp_{c} acmag = 0.5
  alter vdn_{c} acmag = -0.5
  ac dec 20 10k 10g
  let tv = -(v(sp_{c}) - v(sn_{c}))/(v(gp_{c}) - v(gn_{c}))
  let a_ota = (v(op_{c}) - v(on_{c}))/(v(gn_{c}) - v(gp_{c}))
  let x = db(mag(a_ota[0]))
  set a0 = "$&x"
  set vplot = $curplot
  alter vdp_{c} acmag = 0
  alter vdn_{c} acmag = 0
  alter idp_{c} acmag = 0.5
  alter idn_{c} acmag = -0.5
  ac dec 20 10k 10g
  let y = i(vdp_{c}) - i(vdn_{c})
  let ti = -(1 + y)/y
  let tv = {{$vplot}}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac ugf when loop_db=0 fall=1
  meas ac phase find loop_ph at=ugf
  let x = 180 + phase
  set pm = "$&x"
  set ugf = "$&ugf"
  alter idp_{c} acmag = 0
  alter idn_{c} acmag = 0

* common-mode loop, voltage then current injection
  alter vcb_{c} acmag = 1
  ac dec 20 10k 10g
  let tv = -v(cm_{c})/v(cg_{c})
  set vplot = $curplot
  alter vcb_{c} acmag = 0
  alter icb_{c} acmag = 1
  ac dec 20 10k 10g
  let y = i(vcb_{c})
  let ti = -(1 + y)/y
  let tv = {{$vplot}}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac ugf_cm when loop_db=0 fall=1
  meas ac phase_cm find loop_ph at=ugf_cm
  let x = 180 + phase_cm
  set cm_pm = "$&x"
  alter icb_{c} acmag = 0

  setplot $tranplot
  let pm_{c}[i] = $pm
  let cm_pm_{c}[i] = $cm_pm
  let ugf_{c}[i] = $ugf
  let a0_{c}[i] = $a0
  let cm_op_{c}[i] = $cm_op
  let x = cm_tran_{c}[i]
  let y = vod_{c}[i]
  echo {c} state $&i vod $&y pm $pm cm_pm $cm_pm ugf $ugf a0_db $a0 cmfb op $cm_op tran $&x
  let i = i + 1
end
'''


def deck(bench, title, banner, copies, extra, twin_lines, tstop, figures):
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
    lines.append('* ' + '-' * 64 + ' operating states')
    lines += extra
    lines.append(f'.param tstop  = {tstop}')
    lines.append('.param vlogic = {vddd}')
    lines.append('.param clkdc  = 0')
    lines.append('.param rservo = 1e15')
    for (c, _, _, _, _, _) in copies:
        lines.append(f'.param dhdc_{c} = 0 dldc_{c} = {{vddd}}')
        lines.append(f'.param osp_{c} = 0 osn_{c} = 0 ocp_{c} = 0 ocn_{c} = 0')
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
    if twin_lines:
        used |= {'ib1', 'ib2'}
    for k in range(1, 9):
        if f'ib{k}' not in used:
            lines.append(f'vib{k} ib{k} vdda 0')
    lines.append('')
    lines.append('* ' + '-' * 64 + ' stage input at mid-scale')
    for (c, _, _, _, _, _) in copies:
        lines.append(f'vin_{c}p in_{c}p_src 0 0.9')
        lines.append(f'rin_{c}p in_{c}p_src in_{c}p 50')
        lines.append(f'vin_{c}n in_{c}n_src 0 0.9')
        lines.append(f'rin_{c}n in_{c}n_src in_{c}n 50')
    lines.append('')
    lines += twin_lines
    lines.append('* ' + '-' * 64 + ' probed copies')
    lines.append('* Each copy is built from the cells of its core, with the loops opened')
    lines.append('* in the testbench. vdp and vdn sit between the summing nodes and the')
    lines.append('* OTA inputs, vcb between the CMFB capacitors and the CMFB gate, and the')
    lines.append('* current sources inject on the capacitor side. A voltage run and a')
    lines.append('* current run give Middlebrook\'s return ratio, which holds whatever the')
    lines.append('* impedances at the break.')
    lines.append('*')
    lines.append('* The summing nodes and the CMFB node hold charge in hold, so they have')
    lines.append('* no DC level of their own. Each gets a 100 Mohm path from its output')
    lines.append('* with a source at the settled difference, which restores that charge in')
    lines.append('* the operating point. From 1 MHz up these paths carry under 3 % of the')
    lines.append('* capacitor current, so the crossover is unaffected. They are open')
    lines.append('* (1e15 ohm) during the transient.')
    for (c, size, timing, ib, kind, lib) in copies:
        lines += copy_block(c, size, timing, ib, stage_load(c, kind, lib), f'copy {c}')
        lines.append('')
    lines.append('.control')
    lines.append('set num_threads=1')
    save = []
    for (c, _, _, _, _, _) in copies:
        save += [f'v(op_{c})', f'v(on_{c})', f'v(sp_{c})', f'v(sn_{c})', f'v(cm_{c})']
    if twin_lines:
        save += ['v(outp)', 'v(outn)', 'v(xdut.cmfb)']
    lines.append('save ' + ' '.join(save))
    lines.append('tran 0.1n $&tstop 0 0.5n')
    lines.append('set tranplot = $curplot')
    ctl = []
    for (c, size, timing, ib, kind, lib) in copies:
        t = timing['t']
        ctl.append(CONTROL_STATE.replace('{c}', c).replace('{t0}', t[0]).replace('{t1}', t[1]).replace('{t2}', t[2]))
    for (c, size, timing, ib, kind, lib) in copies:
        hold = '0' if timing is ODD else '$&vlogic'
        ctl.append(CONTROL_AC.replace('{{', '\x01').replace('}}', '\x02').replace('{c}', c).replace('{hold}', hold).replace('\x01', '{').replace('\x02', '}'))
    lines += ''.join(ctl).split('\n')
    lines += figures
    lines.append('.endc')
    lines.append('.end')
    return '\n'.join(lines) + '\n'


def figures_single(c):
    return [
        '* ---- figures',
        f'let pm_deg = vecmin(pm_{c})',
        f'let cm_pm_deg = vecmin(cm_pm_{c})',
        f'let ugf_mhz = vecmin(ugf_{c})/1e6',
        f'let a0_min_db = vecmin(a0_{c})',
        f'let gap = abs(cm_op_{c} - cm_tran_{c})',
        'let cmfb_gap_mv = 1000*vecmax(gap)',
        f'let cmfb_op_v = cm_op_{c}[0]',
        f'let cmfb_tran_v = cm_tran_{c}[0]',
    ]


s1_twin = [
    '* ' + '-' * 64 + ' s1_core as drawn, for comparison with its copy',
    'xctl p2 vddd dh_c1 dl_c1 a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb',
    '+ vddd vss mdac_ctrl',
    'xdut in_c1p in_c1n outp outn refp refn vcm vcmi ib1 p1 p1b p1e p2 p2b',
    '+ a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb vdda vss s1_core',
    'xs2 outp outn r2p r2n refp refn vcm vcmi ib2 p2 p2b p2e p1 p1b',
    '+ p1 p1b vss vddd vss vddd vss vddd vss vddd vss vddd p1 p1b vss vddd vdda vss s2_core',
    'xk2h outp outn t75p t75n p2eb d2h d2hn vdda vss strongarm',
    'xk2l outp outn t75n t75p p2eb d2l d2ln vdda vss strongarm',
    'cwop outp vss 10f',
    'cwon outn vss 10f',
    '',
]

S1 = deck('s1_loop', 'stage-1 differential and common-mode loop gain in hold',
          'stage-1 hold-loop margins, A0 and crossover',
          [('c1', 1, ODD, 'ib3', 's2', 'ib4')],
          ['* Three warm-up conversions at D = 0, then D = +1 and D = -1. The end of',
           '* each of the last three holds gives an operating point, with the residue',
           '* at 0, -0.6 and +0.6 V.'],
          s1_twin, '1000n',
          figures_single('c1') + [
              'let tdut = vector(3)',
              'let tdut[0] = 599n',
              'let tdut[1] = 799n',
              'let tdut[2] = 999n',
              'let vod_dut = vector(3)',
              'let vod = v(outp) - v(outn)',
              'let i = 0',
              'while i < 3',
              '  let t = tdut[i]',
              '  meas tran vod_t find vod at=$&t',
              '  let vod_dut[i] = vod_t',
              '  let i = i + 1',
              'end',
              'meas tran cmfb_t find v(xdut.cmfb) at=599n',
              'let copy_gap_mv = 1000*vecmax(abs(vod_dut - vod_c1))',
              'let cmfb_dut_v = cmfb_t',
              'print pm_deg cm_pm_deg ugf_mhz a0_min_db cmfb_gap_mv cmfb_op_v cmfb_tran_v cmfb_dut_v copy_gap_mv',
          ])

S2 = deck('s2_loop', 'stage-2 differential and common-mode loop gain in hold',
          'stage-2 hold-loop margins, A0 and crossover',
          [('c2', 2, EVEN, 'ib1', 's3odd', 'ib2')],
          ['* Stage 2 holds while the clock is high. Three warm-up conversions at',
           '* D = 0, then D = +1 and D = -1, give three operating points with the',
           '* residue at 0, -0.6 and +0.6 V.'],
          [], '1100n',
          figures_single('c2') + [
              'print pm_deg cm_pm_deg ugf_mhz a0_min_db cmfb_gap_mv cmfb_op_v cmfb_tran_v',
          ])

S3 = deck('s3_loop', 'stage-3 and stage-8 loop gain in hold',
          'quarter-size stage hold-loop margins, stages 3 and 8',
          [('c3', 3, ODD, 'ib1', 's3even', 'ib2'), ('c8', 3, EVEN, 'ib3', 'flash', 'ib4')],
          ['* Stage 3 holds while the clock is low and is loaded by stage 4. Stage 8',
           '* holds while it is high and is loaded by the flash. Each runs three',
           '* warm-up conversions at D = 0, then D = +1 and D = -1.'],
          [], '1100n',
          [
              '* ---- figures, the lower of stages 3 and 8',
              'let pm_stage3_deg = vecmin(pm_c3)',
              'let pm_stage8_deg = vecmin(pm_c8)',
              'let cm_pm_stage3_deg = vecmin(cm_pm_c3)',
              'let cm_pm_stage8_deg = vecmin(cm_pm_c8)',
              'let both = vector(2)',
              'let both[0] = pm_stage3_deg',
              'let both[1] = pm_stage8_deg',
              'let pm_deg = vecmin(both)',
              'let both[0] = cm_pm_stage3_deg',
              'let both[1] = cm_pm_stage8_deg',
              'let cm_pm_deg = vecmin(both)',
              'let both[0] = vecmin(ugf_c3)',
              'let both[1] = vecmin(ugf_c8)',
              'let ugf_mhz = vecmin(both)/1e6',
              'let both[0] = vecmin(a0_c3)',
              'let both[1] = vecmin(a0_c8)',
              'let a0_min_db = vecmin(both)',
              'let both[0] = vecmax(abs(cm_op_c3 - cm_tran_c3))',
              'let both[1] = vecmax(abs(cm_op_c8 - cm_tran_c8))',
              'let cmfb_gap_mv = 1000*vecmax(both)',
              'print pm_stage3_deg pm_stage8_deg cm_pm_stage3_deg cm_pm_stage8_deg',
              'print pm_deg cm_pm_deg ugf_mhz a0_min_db cmfb_gap_mv',
          ])

for name, text in (('s1_loop', S1), ('s2_loop', S2), ('s3_loop', S3)):
    open(ROOT + f'benches/{name}.sp', 'w').write(text)
