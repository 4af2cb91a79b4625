# ------------------------------------------------------------------------
# s1_core.tcl   stage-1 MDAC core layout, drawn by Magic
# ------------------------------------------------------------------------
set outdir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $outdir

# ---------------------------------------------------------------- rules
set track_pitch  0.8
set track_width  0.4
set spine_pitch  0.8
set spine_width  0.4
set device_gap   0.6
set bulky_gap    1.5
set tap_height   0.5
set stub_width   0.23

# ---------------------------------------------------------------- OTA devices
# Sizes are the schematic's. Nets are those of the OTA instance in s1_core
# (its inp is sumn, its inn sump). Width is the total, fingers the count
# drawn, chosen for rows of at most 13 um.
#        name  model     drain  gate   source body   width  length fingers
set ota_devices {
    PB   pfet_lvt  vrp    ibias  vdda   vdda     24    3      2
    PBC  pfet_lvt  ibias  vgp    vrp    vdda     24    1      2
    PGD  pfet_lvt  vgp    vgp    vdda   vdda      6    3      1
    NGS  nfet      vgp    vbn    vss    vss      12    3      1
    PL1  pfet_lvt  vbn    ibias  vdda   vdda     48    3      4
    NRC  nfet_lvt  vbn    vgc    vrn    vss      24    1      2
    NR   nfet      vrn    vbn    vss    vss      24    3      2
    PGS  pfet_lvt  vgc    ibias  vdda   vdda     24    3      2
    NGD  nfet      vgc    vgc    vss    vss     1.15   1.5    1
    P0   pfet_lvt  tail   ibias  vdda   vdda    288    3     24
    P1   pfet_lvt  foldn  sumn   tail   tail     80    0.5    8
    P2   pfet_lvt  foldp  sump   tail   tail     80    0.5    8
    N3   nfet      foldn  vbn    vss    vss     104    3      8
    N4   nfet      foldp  vbn    vss    vss     104    3      8
    N3C  nfet      foldn  cmfb   vss    vss      16    0.5    2
    N4C  nfet      foldp  cmfb   vss    vss      16    0.5    2
    N5   nfet      outn   gcn    foldn  vss      96    0.75   8
    N6   nfet      outp   gcp    foldp  vss      96    0.75   8
    P3   pfet_lvt  srcn   ibias  vdda   vdda    144    3     12
    P4   pfet_lvt  srcp   ibias  vdda   vdda    144    3     12
    P5   pfet_lvt  outn   gpn    srcn   vdda     64    1      8
    P6   pfet_lvt  outp   gpp    srcp   vdda     64    1      8
}

# Boosters of the cascode gates, two units each: booster_n drives an NMOS
# cascode (bn1 for N5, bn2 for N6), booster_p a PMOS cascode (bp1 for P5,
# bp2 for P6).
#        cell       name  ref  sense  out  bias
set ota_boosters {
    booster_n  bn1   vrn  foldn  gcn  ibias
    booster_n  bn2   vrn  foldp  gcp  ibias
    booster_p  bp1   vrp  srcn   gpn  vbn
    booster_p  bp2   vrp  srcp   gpp  vbn
}

#        name  model                end1   end2   length
set ota_resistors {
}

#        name  top    bottom  side
set ota_caps {
    CBN   vrn    vss     10
    CBP   vrp    vdda    10
}

# Input pair as a common-centroid quad over two rows, the other pairs
# interdigitated A B B A between dummies (a token ~X is a one-finger dummy
# of X). The group in brackets is centred on the axis, so that the two
# halves of the OTA see mirrored tracks, and the output short sits on the
# axis. Rows of one slot sit side by side and share their tracks, and a
# booster's own nets stay inside its slot.
#
# The input pair rows hold nothing else. Their slots sit on the capacitor
# arrays, so the summing-node spines end below every switch row and no
# control, output or port track crosses them.
#        slot zone  type body     tokens
set input_rows {
    o1   full  p    tail     {[ ~P1 P1 P2 ~P1 ]}
    o2   full  p    tail     {[ ~P1 P2 P1 ~P1 ]}
}
set ota_rows {
    o3   full  n    vss      {~N3C N3C N4C ~N3 N3 N4 N4 N3 [ ~N5 N5 N6 sh.n N6 N5 ~N5 ] N3 N4 N4 N3 ~N3 N4C N3C ~N3C}
    o4   full  p    vdda     {~P3 P3 P4 P4 P3 P3 P4 [ ~P5 P5 P6 P6 P5 sh.p P5 P6 P6 P5 ~P5 ] P4 P3 P3 P4 P4 P3 ~P3}
    o5   full  p    vdda     {[ ~P0 P0 ~P0 ]}
    o5   left  n    vss      {bn2.c1 bn2.c2 bp2.c1 bp2.c2}
    o5   right n    vss      {bp1.c2 bp1.c1 bn1.c2 bn1.c1}
    o6   left  p    vdda     {PB PBC PGD}
    o6   right p    vdda     {PGS PL1}
    o7   left  n    vss      {NGS NGD CBN}
    o7   right n    vss      {CBP NR NRC}
    b1   left  p    bn2_tail {~bn2.a bn2.a bn2.b bn2.b bn2.a ~bn2.a}
    b1   left  p    vdda     {bn2.t bn2.pd bn2.po}
    b1   left  n    vss      {bn2.d1 bn2.d2 bn2.m bn2.no}
    b1   right p    bn1_tail {~bn1.a bn1.a bn1.b bn1.b bn1.a ~bn1.a}
    b1   right p    vdda     {bn1.t bn1.pd bn1.po}
    b1   right n    vss      {bn1.d1 bn1.d2 bn1.m bn1.no}
    b2   left  n    vss      {bp2.t ~bp2.a bp2.a bp2.b bp2.b bp2.a ~bp2.a bp2.nd bp2.no}
    b2   left  p    vdda     {bp2.d1 bp2.d2 bp2.m bp2.po}
    b2   right n    vss      {bp1.t ~bp1.a bp1.a bp1.b bp1.b bp1.a ~bp1.a bp1.nd bp1.no}
    b2   right p    vdda     {bp1.d1 bp1.d2 bp1.m bp1.po}
}

# ---------------------------------------------------------------- CMFB devices
#        name  model     drain    gate  source  body  width length fingers
set cmfb_devices {
    HPN   nfet_lvt crp_out  ph    vcm     vss   0.42  0.15   1
    HPP   pfet_lvt crp_out  phb   vcm     vdda  1     0.35   1
    HNN   nfet_lvt crn_out  ph    vcm     vss   0.42  0.15   1
    HNP   pfet_lvt crn_out  phb   vcm     vdda  1     0.35   1
    HPBN  nfet_lvt crp_in   ph    vbn     vss   0.42  0.15   1
    HPBP  pfet_lvt crp_in   phb   vbn     vdda  1     0.35   1
    HNBN  nfet_lvt crn_in   ph    vbn     vss   0.42  0.15   1
    HNBP  pfet_lvt crn_in   phb   vbn     vdda  1     0.35   1
    SPN   nfet_lvt crp_out  ps    outp    vss   0.42  0.15   1
    SPP   pfet_lvt crp_out  psb   outp    vdda  1     0.35   1
    SNN   nfet_lvt crn_out  ps    outn    vss   0.42  0.15   1
    SNP   pfet_lvt crn_out  psb   outn    vdda  1     0.35   1
    SPBN  nfet_lvt crp_in   ps    cmfb    vss   0.42  0.15   1
    SPBP  pfet_lvt crp_in   psb   cmfb    vdda  1     0.35   1
    SNBN  nfet_lvt crn_in   ps    cmfb    vss   0.42  0.15   1
    SNBP  pfet_lvt crn_in   psb   cmfb    vdda  1     0.35   1
}

#        name  top      bottom   side
set cmfb_caps {
    CSP   cmfb     outp     5
    CRP   crp_in   crp_out  5
    CSN   cmfb     outn     5
    CRN   crn_in   crn_out  5
}

# ---------------------------------------------------------------- switch network
# tgate instances of mdac_net with their units; each unit is a 5/0.15 lvt
# NMOS and a 25/0.35 lvt PMOS in two fingers.
#        name  a      b      en     enb    units
set tgates {
    inap  inp    bap    ps     psb    10
    inbp  inp    bbp    ps     psb    10
    inan  inn    ban    ps     psb    10
    inbn  inn    bbn    ps     psb    10
    fbap  bap    outp   a_fb   a_fbb  3
    fban  ban    outn   a_fb   a_fbb  3
    fbbp  bbp    outp   b_fb   b_fbb  3
    fbbn  bbn    outn   b_fb   b_fbb  3
    pap   bap    refp   a_p    a_pb   2
    pan   ban    refn   a_p    a_pb   2
    zap   bap    vcm    a_z    a_zb   2
    zan   ban    vcm    a_z    a_zb   2
    map   bap    refn   a_m    a_mb   2
    man   ban    refp   a_m    a_mb   2
    pbp   bbp    refp   b_p    b_pb   2
    pbn   bbn    refn   b_p    b_pb   2
    zbp   bbp    vcm    b_z    b_zb   2
    zbn   bbn    vcm    b_z    b_zb   2
    mbp   bbp    refn   b_m    b_mb   2
    mbn   bbn    refp   b_m    b_mb   2
    sh    outp   outn   ps     psb    2
}

#        name   drain  gate  source  body  width  length fingers
set top_switches {
    TOPP  sump   pse   vcmi    vss   4      0.15   2
    TOPN  sumn   pse   vcmi    vss   4      0.15   2
}

# ---------------------------------------------------------------- capacitor array
set cap_side    [expr {15.66 * sqrt(0.5)}]
set cap_pitch_x [expr {$cap_side + 1.86 + 1.4}]
set cap_pitch_y [expr {$cap_side + 0.4 + 1.4}]

# ---------------------------------------------------------------- ports
set ports {inp inn outp outn refp refn vcm vcmi ibias ps psb pse ph phb
    a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb
    b_m b_mb vdda vss}
set probes {sump sumn cmfb vbn gcn gcp gpn gpp}

# Spines of a differential pair sit mirrored about the axis, listed from
# the outside in.
set spine_pairs {
    {bap ban} {bbp bbn} {sump sumn} {inp inn} {outp outn}
    {crp_in crn_in} {crp_out crn_out} {foldp foldn} {srcp srcn}
    {gcp gcn} {gpp gpn} {bn2_tail bn1_tail} {bn2_d1 bn1_d1} {bn2_d2 bn1_d2}
    {bn2_pd bn1_pd} {bp2_tail bp1_tail} {bp2_d1 bp1_d1} {bp2_d2 bp1_d2} {bp2_nd bp1_nd}
}

# Switch controls and phases run side by side. Analog spines and tracks
# are kept apart by a vss line or a quiet net, because a few femtofarads
# from a phase or an output onto the CMFB node or a summing node show up in
# the residue.
set digital_nets {a_fb a_fbb a_m a_mb a_p a_pb a_z a_zb b_fb b_fbb b_m b_mb
    b_p b_pb b_z b_zb ph phb ps psb pse}
set quiet_nets {vss vdda vcm vcmi refp refn ibias vbn vrn vrp vgp vgc}

# The CMFB node sits between vss lines only. Beside vdda or ibias its
# coupling carried supply ripple into the output common mode, which the
# residue turned into a differential error (4.9 dB of supply rejection
# at the slow corner).
set vss_guarded {cmfb}

# ---------------------------------------------------------------- device list
array set device {}

proc add_mos {name model d g s b width length fingers} {
    set ::device($name) [dict create kind mos model $model d $d g $g s $s b $b \
        fw [expr {double($width) / $fingers}] l $length fingers $fingers used 0]
}

foreach {name model d g s b width length fingers} $ota_devices {
    add_mos $name $model $d $g $s $b $width $length $fingers
}
foreach {name model a b length} $ota_resistors {
    set device($name) [dict create kind res model $model a $a b $b l $length]
}
foreach {name top bottom side} $ota_caps {
    set device($name) [dict create kind cap top $top bottom $bottom side $side]
}
foreach {name model d g s b width length fingers} $cmfb_devices {
    add_mos $name $model $d $g $s $b $width $length $fingers
}
foreach {name top bottom side} $cmfb_caps {
    set device($name) [dict create kind cap top $top bottom $bottom side $side]
}
foreach {name a b en enb units} $tgates {
    add_mos $name.n nfet_lvt $a $en $b vss [expr {5 * $units}] 0.15 $units
    add_mos $name.p pfet_lvt $a $enb $b vdda [expr {25 * $units}] 0.35 [expr {2 * $units}]
}
foreach {cell name ref sense out bias} $ota_boosters {
    if {$cell eq "booster_n"} {
        add_mos $name.t  pfet_lvt ${name}_tail $bias vdda vdda 24 3 2
        add_mos $name.a  pfet_lvt ${name}_d1 $sense ${name}_tail ${name}_tail 4 0.5 2
        add_mos $name.b  pfet_lvt ${name}_d2 $ref ${name}_tail ${name}_tail 4 0.5 2
        add_mos $name.d1 nfet_lvt ${name}_d1 ${name}_d1 vss vss 2 1.5 2
        add_mos $name.d2 nfet_lvt ${name}_d2 ${name}_d2 vss vss 2 1.5 2
        add_mos $name.m  nfet_lvt ${name}_pd ${name}_d1 vss vss 2 1.5 2
        add_mos $name.pd pfet_lvt ${name}_pd ${name}_pd vdda vdda 4 1.5 2
        add_mos $name.po pfet_lvt $out ${name}_pd vdda vdda 4 1.5 2
        add_mos $name.no nfet_lvt $out ${name}_d2 vss vss 2 1.5 2
        set cap_ground vss
        set booster_cap 5
    } else {
        add_mos $name.t  nfet ${name}_tail $bias vss vss 12 3 2
        add_mos $name.a  nfet ${name}_d1 $sense ${name}_tail vss 4 0.5 2
        add_mos $name.b  nfet ${name}_d2 $ref ${name}_tail vss 4 0.5 2
        add_mos $name.d1 pfet_lvt ${name}_d1 ${name}_d1 vdda vdda 4 1.5 2
        add_mos $name.d2 pfet_lvt ${name}_d2 ${name}_d2 vdda vdda 4 1.5 2
        add_mos $name.m  pfet_lvt ${name}_nd ${name}_d1 vdda vdda 4 1.5 2
        add_mos $name.nd nfet ${name}_nd ${name}_nd vss vss 2 1.5 2
        add_mos $name.no nfet $out ${name}_nd vss vss 2 1.5 2
        add_mos $name.po pfet_lvt $out ${name}_d2 vdda vdda 4 1.5 2
        set cap_ground vdda
        set booster_cap 7.9
    }
    foreach unit {c1 c2} {
        set device($name.$unit) [dict create kind cap top $out bottom $cap_ground side $booster_cap]
    }
}
foreach {name d g s b width length fingers} $top_switches {
    add_mos $name nfet $d $g $s $b $width $length $fingers
}

# ---------------------------------------------------------------- rows
# Zone left holds the p half, right the n half as its mirror image, and
# full rows span the core above both.
proc side_tokens {side} {
    set tokens {}
    foreach base {in fb p z m} {
        foreach cap {a b} {
            lappend tokens $base$cap$side
        }
    }
    return $tokens
}

proc tgate_row {side type} {
    set row {}
    foreach token [side_tokens $side] {
        lappend row $token.$type
    }
    return $row
}

# The top-plate switches have a slot of their own against the band, just
# above the input pair, so each summing node reaches its switch on one
# short track that only vss and vcmi run beside.
set inner_slots {z0}

set rows $input_rows
lappend rows z0 left  n vss  {TOPP}
lappend rows z0 right n vss  {TOPN}
lappend rows z1 left  n vss  [tgate_row p n]
lappend rows z1 right n vss  [lreverse [tgate_row n n]]
lappend rows z2 left  p vdda [tgate_row p p]
lappend rows z2 right p vdda [lreverse [tgate_row n p]]
lappend rows z3 left  n vss  {CSP CRP SPN SPBN HPN HPBN}
lappend rows z3 right n vss  {HNBN HNN SNBN SNN CRN CSN}
lappend rows z4 left  p vdda {SPP SPBP HPP HPBP}
lappend rows z4 right p vdda {HNBP HNP SNBP SNP}
lappend rows {*}$ota_rows

# Fingers of a device are shared out among its tokens.
foreach {slot zone type body tokens} $rows {
    foreach token $tokens {
        if {$token in {[ ]} || [string index $token 0] eq "~"} { continue }
        if {[dict get $device($token) kind] eq "mos"} {
            dict incr device($token) used
        }
    }
}

# ---------------------------------------------------------------- geometry
proc on_grid {x} { return [expr {round($x * 200.0) / 200.0}] }
proc um {x} { return [format %.3fum [on_grid $x]] }

set mirror_axis ""
proc mx {x} {
    if {$::mirror_axis eq ""} { return $x }
    return [expr {2.0 * $::mirror_axis - $x}]
}

proc rect {layer x1 y1 x2 y2} {
    set x1 [mx $x1]
    set x2 [mx $x2]
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc via {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16 via4 0.59} $kind]
    set x [mx $x]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
}

array set cells {}
proc gencell {model args} {
    set key [list $model {*}$args]
    if {![info exists ::cells($key)]} {
        set ::cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$args]
    }
    return $::cells($key)
}

proc mos_cell {model fw l nf} {
    set kit_model [dict get {nfet nfet_01v8 nfet_lvt nfet_01v8_lvt pfet pfet_01v8 pfet_lvt pfet_01v8_lvt} $model]
    return [gencell $kit_model w [on_grid $fw] l $l nf $nf m 1 guard 0 topc 1 botc 0 \
        full_metal 1 viasrc 100 viadrn 100 viagate 100]
}

# Offsets of the generated MOS cell: diffusion centre below the origin, and
# the gate pad above the diffusion top.
proc diff_offset {model} { return [expr {[string match p* $model] ? -0.18 : -0.155}] }
proc pad_top {model} { return [expr {[string match p* $model] ? 0.435 : 0.39}] }
proc pad_bottom {model} { return [expr {[string match p* $model] ? 0.205 : 0.16}] }

# ---------------------------------------------------------------- row planning
# A piece is one drawn cell with its kind, sizes and nets. Stubs are
# {net x y}, y being where the stub leaves the device.
proc plan_pieces {tokens body} {
    set pieces {}
    foreach token $tokens {
        if {[string index $token 0] eq "~"} {
            set ref $::device([string range $token 1 end])
            set model [dict get $ref model]
            lappend pieces [list mos $model [dict get $ref fw] [dict get $ref l] 1 \
                $body $body $body]
            continue
        }
        set dev $::device($token)
        switch [dict get $dev kind] {
            mos {
                set nf [expr {[dict get $dev fingers] / [dict get $dev used]}]
                set l [dict get $dev l]
                set parts [expr {$l < 0.26 ? $nf : 1}]
                set each [expr {$nf / $parts}]
                for {set i 0} {$i < $parts} {incr i} {
                    lappend pieces [list mos [dict get $dev model] [dict get $dev fw] $l \
                        $each [dict get $dev d] [dict get $dev g] [dict get $dev s]]
                }
            }
            res { lappend pieces [list res [dict get $dev l] [dict get $dev a] [dict get $dev b] [dict get $dev model]] }
            cap { lappend pieces [list cap [dict get $dev side] [dict get $dev top] [dict get $dev bottom]] }
        }
    }
    return $pieces
}

# MIM capacitor in a row: its top plate comes down on a metal4 tab to a
# via stack 1.5 um below the bottom plate, clear of the plate spacing rules.
proc cap_geometry {xc y0 side} {
    set cy [expr {$y0 + $side / 2.0 + 1.9}]
    set yi [expr {$cy - $side / 2.0 - 1.75}]
    set bottom_x [expr {$xc + $side / 2.0 - 0.24}]
    set bottom_y [expr {$cy - $side / 2.0 + 0.3}]
    return [list $cy $yi [expr {$xc - 0.73}] $bottom_x $bottom_y]
}

proc piece_width {piece} {
    switch [lindex $piece 0] {
        mos {
            lassign $piece kind model fw l nf
            return [expr {$nf * ($l + 0.29) + 0.29}]
        }
        res { return [expr {[lindex $piece 1] + 4.2}] }
        cap { return [expr {[lindex $piece 1] + 1.86}] }
    }
}

proc piece_height {piece} {
    switch [lindex $piece 0] {
        mos { return [expr {[lindex $piece 2] + 0.5}] }
        res { return 2.0 }
        cap { return [expr {[lindex $piece 1] + 2.1}] }
    }
}

proc piece_gap {a b} {
    if {[lindex $a 0] eq "mos" && [lindex $b 0] eq "mos"} { return $::device_gap }
    return $::bulky_gap
}

# Horizontal placement. Capacitors skip over the spine band.
proc place_row_x {pieces x0 band} {
    set xs {}
    set x $x0
    set last ""
    foreach piece $pieces {
        if {$last ne ""} { set x [expr {$x + [piece_gap $last $piece]}] }
        set width [piece_width $piece]
        if {[lindex $piece 0] eq "cap" && $band ne ""} {
            lassign $band b0 b1
            if {$x + $width > $b0 - 1.0 && $x < $b1 + 1.0} { set x [expr {$b1 + 1.5}] }
        }
        lappend xs [expr {$x + $width / 2.0}]
        set x [expr {$x + $width}]
        set last $piece
    }
    return [list $xs $x]
}

# Stubs of a piece whose diffusion bottom sits at y0, centred at xc.
proc piece_stubs {piece xc y0} {
    set down {}
    set up {}
    switch [lindex $piece 0] {
        mos {
            lassign $piece kind model fw l nf d g s
            set pitch [expr {$l + 0.29}]
            for {set k 0} {$k <= $nf} {incr k} {
                set net [expr {$k % 2 == 0 ? $d : $s}]
                lappend down [list $net [expr {$xc + ($k - $nf / 2.0) * $pitch}] $y0]
            }
            lappend up [list $g $xc [expr {$y0 + $fw + [pad_top $model]}]]
        }
        res {
            lassign $piece kind length a b
            set reach [expr {($length - 0.16) / 2.0 + 1.08}]
            lappend down [list $a [expr {$xc - $reach}] [expr {$y0 + 1.0}]]
            lappend down [list $b [expr {$xc + $reach}] [expr {$y0 + 1.0}]]
        }
        cap {
            lassign $piece kind side top bottom
            lassign [cap_geometry $xc $y0 $side] cy yi tx bx by
            lappend down [list $top $tx $yi]
            lappend down [list $bottom $bx $by]
        }
    }
    return [list $down $up]
}

proc unique_nets {stubs} {
    set nets {}
    foreach stub $stubs { lappend nets [lindex $stub 0] }
    return [lsort -unique $nets]
}

# ---------------------------------------------------------------- floorplan
set plans {}
set zone_width 0.0
foreach {slot zone type body tokens} $rows {
    set first [lsearch -exact $tokens "\["]
    set last [lsearch -exact $tokens "\]"]
    set centre {}
    if {$first >= 0} {
        set before [plan_pieces [lrange $tokens 0 [expr {$first - 1}]] $body]
        set group [plan_pieces [lrange $tokens [expr {$first + 1}] [expr {$last - 1}]] $body]
        set centre [list [llength $before] [expr {[llength $before] + [llength $group] - 1}]]
        set tokens [lreplace [lreplace $tokens $last $last] $first $first]
    }
    set pieces [plan_pieces $tokens $body]
    lassign [place_row_x $pieces 0.0 ""] xs width
    set offset 0.0
    if {$zone ne "full"} {
        if {[info exists used_width($slot,$zone)]} { set offset $used_width($slot,$zone) }
        set used_width($slot,$zone) [expr {$offset + $width + 6.0}]
        if {![string match z* $slot]} { set width [expr {$width + 6.0}] }
        set zone_width [expr {max($zone_width, $offset + $width + 3.0)}]
    }
    lappend plans [list $zone $type $body $pieces $centre $slot $offset]
}
set array_width [expr {4 * $cap_pitch_x - 1.4}]
set zone_width [expr {max($zone_width, $array_width + 3.0)}]

# Spine order: p nets outside in on the left, shared nets in the middle,
# n nets mirrored on the right.
set all_nets [concat $ports $probes bap bbp ban bbn]
foreach plan $plans {
    lassign $plan zone type body pieces
    foreach piece $pieces {
        lassign [piece_stubs $piece 0 0] down up
        foreach stub [concat $down $up] { lappend all_nets [lindex $stub 0] }
    }
    lappend all_nets $body
}
set all_nets [lsort -unique $all_nets]

# A net that stays inside one slot needs no spine.
foreach plan $plans {
    lassign $plan zone type body pieces centre slot
    foreach piece $pieces {
        lassign [piece_stubs $piece 0 0] down up
        foreach stub [concat $down $up] { dict lappend net_slots [lindex $stub 0] $slot }
    }
    dict lappend net_slots $body $slot
}
set local_nets {}
dict for {net slots_of_net} $net_slots {
    if {[llength [lsort -unique $slots_of_net]] == 1 && $net ni [concat $ports $probes bap bbp ban bbn]} {
        lappend local_nets $net
    }
}
set all_nets [lmap net $all_nets {expr {$net in $local_nets ? [continue] : $net}}]

set left_spines {}
set right_spines {}
foreach pair $spine_pairs {
    if {[lindex $pair 0] ni $all_nets} { continue }
    lappend left_spines [lindex $pair 0] |
    set right_spines [linsert $right_spines 0 | [lindex $pair 1]]
}
# In the middle, quiet nets separate the moving ones, and a shield is
# added only where quiet nets run out.
set moving {}
set quiet {}
foreach net $all_nets {
    if {$net in $left_spines || $net in $right_spines || $net in $digital_nets} { continue }
    if {$net in $quiet_nets} { lappend quiet $net } else { lappend moving $net }
}
set guarded [lmap net $moving {expr {$net in $vss_guarded ? $net : [continue]}}]
set moving [concat $guarded [lmap net $moving {expr {$net in $vss_guarded ? [continue] : $net}}]]
set middle_spines {}
foreach net $moving {
    if {[llength $quiet] > 0 && $net ni $vss_guarded} {
        set quiet [lassign $quiet shield]
    } else {
        set shield |
    }
    lappend middle_spines $net $shield
}
foreach net $quiet {
    lappend middle_spines $net
}
# The top-plate phase pse must stay low while the bottom plates open. Its
# spine ran beside psb, whose rising edge kicked it up by 20.7 fF and let
# the top-plate switches conduct again, so pse runs between vss lines.
lappend middle_spines |
foreach net $all_nets {
    if {$net eq "pse"} { lappend middle_spines | }
    if {$net in $digital_nets} { lappend middle_spines $net }
}
set spine_order [concat $left_spines $middle_spines $right_spines]

set band_left  [expr {$zone_width + 1.0}]
array set spine_x {}
set shield_x {}
set i 0
foreach net $spine_order {
    set x [expr {$band_left + 0.5 + $i * $spine_pitch}]
    if {$net eq "|"} {
        lappend shield_x $x
    } else {
        set spine_x($net) $x
    }
    incr i
}
set band_right [expr {$band_left + 1.0 + ($i - 1) * $spine_pitch}]
set axis [expr {($band_left + $band_right) / 2.0}]

array set spine_low {}
array set spine_high {}
proc reach_spine {net y} {
    if {![info exists ::spine_low($net)] || $y < $::spine_low($net)} { set ::spine_low($net) $y }
    if {![info exists ::spine_high($net)] || $y > $::spine_high($net)} { set ::spine_high($net) $y }
}

# ---------------------------------------------------------------- drawing starts
# Generated cells are made first, so that the edit cell stays the top cell.
foreach plan $plans {
    foreach piece [lindex $plan 3] {
        switch [lindex $piece 0] {
            mos {
                lassign $piece kind model fw l nf
                mos_cell $model $fw $l $nf
            }
            res { gencell [lindex $piece 4] l [lindex $piece 1] guard 0 }
            cap { gencell cap_mim_m3_1 w [lindex $piece 1] l [lindex $piece 1] }
        }
    }
}
set unit_cell [gencell cap_mim_m3_1 w [on_grid $cap_side] l [on_grid $cap_side]]

load s1_core
select top cell
edit
tech unlock *

# ---------------------------------------------------------------- capacitor arrays
# Each side is a 4 x 4 grid: the 2 x 2 centre holds a, b / b, a in units of
# half a capacitor, the ring holds dummies shorted to vss. The n side is the
# mirror image of the p side about the axis.
proc draw_array {side x0 y0} {
    global cap_pitch_x cap_pitch_y cap_side unit_cell spine_x
    set half [expr {$cap_side / 2.0}]
    if {$side eq "p"} {
        set ::mirror_axis ""
        set orient 0
    } else {
        set ::mirror_axis $::axis
        set orient h
    }
    set a_net ba$side
    set b_net bb$side
    set sum_net sum$side
    set ring {{0 0} {0 1} {0 2} {0 3} {1 3} {2 3} {3 3} {3 2} {3 1} {3 0} {2 0} {1 0}}
    set units {{1 1 a} {1 2 b} {2 1 b} {2 2 a}}

    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < 4} {incr c} {
            set ux($r,$c) [expr {$x0 + $half + 0.93 + $c * $cap_pitch_x}]
            set uy($r,$c) [expr {$y0 + $half + 0.2 + $r * $cap_pitch_y}]
            place $unit_cell [mx $ux($r,$c)] $uy($r,$c) $orient
        }
    }

    # dummy ring, shorted plates
    set previous ""
    foreach position $ring {
        lassign $position r c
        set x $ux($r,$c)
        set y $uy($r,$c)
        rect metal4 [expr {$x + $half - 1.5}] [expr {$y - 1.0}] [expr {$x + $half + 0.6}] [expr {$y + 1.0}]
        if {$previous ne ""} {
            lassign $previous pr pc
            if {$pr == $r} {
                set xa [expr {min($ux($pr,$pc), $x)}]
                rect metal4 [expr {$xa + $half + 0.6}] [expr {$y - 1.0}] \
                    [expr {$xa + $cap_pitch_x - $half + 0.2}] [expr {$y + 1.0}]
            } else {
                set ya [expr {min($uy($pr,$pc), $y)}]
                rect metal4 [expr {$x - 1.73}] [expr {$ya + $half - 0.6}] \
                    [expr {$x + 0.27}] [expr {$ya + $cap_pitch_y - $half + 0.6}]
            }
        }
        set previous $position
    }
    set vx [expr {$ux(0,3) + $half - 0.24}]
    via via2 $vx $uy(0,3)
    rect metal2 $vx [expr {$uy(0,3) - 0.2}] [mx $spine_x(vss)] [expr {$uy(0,3) + 0.2}]
    via via2 [mx $spine_x(vss)] $uy(0,3)
    reach_spine vss $uy(0,3)

    # bottom plates onto metal2 lines, one line per net and row
    foreach unit $units {
        lassign $unit r c which
        set net [expr {$which eq "a" ? $a_net : $b_net}]
        set ly [expr {$uy($r,$c) + ($which eq "a" ? -3.0 : 3.0)}]
        set vx [expr {$ux($r,$c) + $half - 0.24}]
        via via2 $vx $ly
        rect metal2 $vx [expr {$ly - 0.2}] [mx $spine_x($net)] [expr {$ly + 0.2}]
        via via2 [mx $spine_x($net)] $ly
        reach_spine $net $ly
    }

    # top plates onto a metal5 H, then down onto the summing-node spine
    foreach unit $units {
        lassign $unit r c
        via via4 [expr {$ux($r,$c) - 0.73}] $uy($r,$c)
    }
    set xl [expr {$ux(1,1) - 0.73}]
    set xr [expr {$ux(1,2) - 0.73}]
    set xm [expr {($xl + $xr) / 2.0}]
    set ym [expr {($uy(1,1) + $uy(2,1)) / 2.0}]
    foreach r {1 2} {
        rect metal5 [expr {$xl - 0.8}] [expr {$uy($r,1) - 0.8}] [expr {$xr + 0.8}] [expr {$uy($r,1) + 0.8}]
    }
    rect metal5 [expr {$xm - 0.8}] $uy(1,1) [expr {$xm + 0.8}] $uy(2,1)
    set sx [mx $spine_x($sum_net)]
    rect metal5 $xm [expr {$ym - 0.8}] [expr {$sx + 0.8}] [expr {$ym + 0.8}]
    via via4 $sx $ym
    rect metal4 [expr {$sx - 0.8}] [expr {$ym - 0.8}] [expr {$sx + 0.8}] [expr {$ym + 0.8}]
    via via3 $sx $ym
    reach_spine $sum_net $ym
    set ::mirror_axis ""
}

set array_x0 [expr {$band_left - 1.5 - $array_width}]
set array_height [expr {4 * $cap_pitch_y - 1.4}]
draw_array p $array_x0 0.0
draw_array n $array_x0 0.0

# ---------------------------------------------------------------- device rows
# Each row brings its source and drain stubs down on metal1 to metal2
# tracks below it, and its gate stubs up to tracks above it. Every net has
# one metal3 spine in the band on the axis, and each track runs straight
# to its spine.
#
# Rows of the two zones are drawn in mirrored pairs that share one set of
# tracks, a p net and its n partner on the same track. Their tracks meet in
# the band only where they carry the same net.
array set canonical {}
foreach pair $spine_pairs {
    set canonical([lindex $pair 1]) [lindex $pair 0]
}
set paired 0
proc canon {net} {
    if {!$::paired || ![info exists ::canonical($net)]} { return $net }
    return $::canonical($net)
}

# Right rows are the mirror images of left rows. Full rows are centred, on
# their bracketed group where they have one.
proc row_x0 {zone pieces centre offset slot} {
    lassign [place_row_x $pieces 0.0 ""] xs width
    if {$slot in $::inner_slots} {
        switch $zone {
            left  { return [expr {$::band_left - 1.5 - $offset - $width}] }
            right { return [expr {2.0 * $::axis - $::band_left + 1.5 + $offset}] }
        }
    }
    switch $zone {
        left  { return [expr {1.5 + $offset}] }
        right { return [expr {2.0 * $::axis - 1.5 - $offset - $width}] }
        full {
            if {$centre eq ""} { return [expr {$::axis - $width / 2.0}] }
            lassign $centre i0 i1
            set p0 [lindex $pieces $i0]
            set p1 [lindex $pieces $i1]
            set left [expr {[lindex $xs $i0] - [piece_width $p0] / 2.0}]
            set right [expr {[lindex $xs $i1] + [piece_width $p1] / 2.0}]
            return [expr {$::axis - ($left + $right) / 2.0}]
        }
    }
}

proc row_layout {plan} {
    lassign $plan zone type body pieces centre slot offset
    set x0 [row_x0 $zone $pieces $centre $offset $slot]
    set band [expr {$zone eq "full" ? [list $::band_left $::band_right] : ""}]
    lassign [place_row_x $pieces $x0 $band] xs x1
    set down_all {}
    set up_all {}
    foreach piece $pieces xc $xs {
        lassign [piece_stubs $piece $xc 0] down up
        set down_all [concat $down_all $down]
        set up_all [concat $up_all $up]
    }
    set height 0.0
    foreach piece $pieces { set height [expr {max($height, [piece_height $piece])}] }
    return [list $x0 $x1 $xs $down_all $up_all $height]
}

# Track order of a channel: controls together, then each analog net
# between shields. vss and vdda serve as shields first.
proc channel_order {keys} {
    set digital {}
    set analog {}
    set power {}
    foreach key [lsort -unique $keys] {
        if {$key in $::digital_nets} {
            lappend digital $key
        } elseif {$key in {vss vdda}} {
            lappend power $key
        } else {
            lappend analog $key
        }
    }
    set order $digital
    set count 0
    set guard 0
    foreach key $analog {
        if {[llength $order] > 0} {
            if {[llength $power] > 0 && !$guard && $key ni $::vss_guarded} {
                set power [lassign $power shield]
            } else {
                set shield shield[incr count]
            }
            lappend order $shield
        }
        lappend order $key
        set guard [expr {$key in $::vss_guarded}]
    }
    if {$guard && [llength $power] > 0} {
        lappend order shield[incr count]
    }
    return [concat $order $power]
}

proc key_net {key} {
    return [expr {[string match shield* $key] ? "vss" : $key}]
}

proc draw_rows {plans y_base paired} {
    global track_pitch track_width stub_width spine_x tap_height

    # rows of one slot side by side
    set spans {}
    set jumper(left) 0.0
    set jumper(right) 1e6
    foreach plan $plans {
        lassign [row_layout $plan] x0 x1
        lappend spans [list $x0 $x1]
        switch [lindex $plan 0] {
            left  { set jumper(left) [expr {max($jumper(left), $x1 + 1.5)}] }
            right { set jumper(right) [expr {min($jumper(right), $x0 - 1.5)}] }
        }
    }
    set previous ""
    foreach span [lsort -real -index 0 $spans] {
        if {$previous ne "" && [lindex $span 0] < [lindex $previous 1] + 2.9} {
            error "rows of slot [lindex $plans 0 5] overlap"
        }
        set previous $span
    }

    # shared tracks
    set ::paired $paired
    foreach plan $plans {
        lassign [row_layout $plan] x0 x1 xs down_all up_all
        set nets [unique_nets [concat $down_all $up_all]]
        foreach net $nets {
            if {[canon $net] ne $net && [canon $net] in $nets} {
                error "row holds both $net and [canon $net], which would share a track"
            }
        }
    }
    set down_keys {}
    set up_keys {}
    set height 0.0
    foreach plan $plans {
        lassign [row_layout $plan] x0 x1 xs down_all up_all row_height
        foreach stub $down_all { lappend down_keys [canon [lindex $stub 0]] }
        foreach stub $up_all { lappend up_keys [canon [lindex $stub 0]] }
        lappend down_keys [canon [lindex $plan 2]]
        set height [expr {max($height, $row_height)}]
    }
    set y [expr {$y_base + 0.6}]
    foreach key [channel_order $down_keys] {
        set track($key,down) $y
        set y [expr {$y + $track_pitch}]
    }
    set tap_y [expr {$y - $track_pitch + 0.9}]
    set y0 [expr {$tap_y + $tap_height + 0.45}]
    set y [expr {$y0 + $height + 0.6}]
    foreach key [channel_order $up_keys] {
        set track($key,up) $y
        set y [expr {$y + $track_pitch}]
    }
    set row_top [expr {$y - $track_pitch + 0.6}]

    foreach plan $plans {
        lassign $plan zone type body pieces
        lassign [row_layout $plan] x0 x1 xs

        # devices
        set diff_top $y0
        set down_all {}
        set up_all {}
        foreach piece $pieces xc $xs {
            lassign [piece_stubs $piece $xc $y0] down up
            set down_all [concat $down_all $down]
            set up_all [concat $up_all $up]
            switch [lindex $piece 0] {
                mos {
                    lassign $piece kind model fw l nf
                    place [mos_cell $model $fw $l $nf] $xc [expr {$y0 + $fw / 2.0 - [diff_offset $model]}]
                    set diff_top [expr {max($diff_top, $y0 + $fw)}]
                    if {$nf > 1} {
                        set reach [expr {($nf - 1) / 2.0 * ($l + 0.29)}]
                        rect metal1 [expr {$xc - $reach}] [expr {$y0 + $fw + [pad_bottom $model]}] \
                            [expr {$xc + $reach}] [expr {$y0 + $fw + [pad_top $model]}]
                    }
                }
                res {
                    place [gencell [lindex $piece 4] l [lindex $piece 1] guard 0] $xc [expr {$y0 + 1.0}] 90
                }
                cap {
                    set side [lindex $piece 1]
                    lassign [cap_geometry $xc $y0 $side] cy yi tx bx by
                    place [gencell cap_mim_m3_1 w $side l $side] $xc $cy
                    rect metal4 [expr {$tx - 0.5}] [expr {$yi - 0.3}] [expr {$tx + 0.5}] [expr {$cy - $side / 2.0 + 0.5}]
                    rect metal3 [expr {$tx - 0.25}] [expr {$yi - 0.25}] [expr {$tx + 0.25}] [expr {$yi + 0.25}]
                    via via3 $tx $yi
                    via via2 $tx $yi
                    via via1 $tx $yi
                    via via2 $bx $by
                    via via1 $bx $by
                }
            }
        }

        # substrate or well tap under the row
        set tx0 [expr {$x0 - 1.3}]
        set tx1 [expr {$x1 + 1.3}]
        if {$type eq "n"} {
            set tap_diff psubdiff
            set tap_contact psc
        } else {
            set tap_diff nsubdiff
            set tap_contact nsc
            rect nwell [expr {$tx0 - 0.5}] [expr {$tap_y - 0.4}] [expr {$tx1 + 0.5}] [expr {$diff_top + 0.6}]
        }
        rect $tap_diff $tx0 $tap_y $tx1 [expr {$tap_y + $tap_height}]
        rect locali $tx0 [expr {$tap_y + 0.08}] $tx1 [expr {$tap_y + 0.42}]
        rect $tap_contact [expr {$tx0 + 0.2}] [expr {$tap_y + 0.165}] [expr {$tx1 - 0.2}] [expr {$tap_y + 0.335}]
        foreach bx [list [expr {$tx0 + 0.5}] [expr {$tx1 - 0.5}]] {
            via mcon $bx [expr {$tap_y + 0.25}]
            lappend down_all [list $body $bx [expr {$tap_y + 0.25}]]
        }

        # stubs, tracks and spine vias
        foreach stub $down_all {
            lassign $stub net x y
            set ty $track([canon $net],down)
            rect metal1 [expr {$x - $stub_width / 2.0}] [expr {$ty - 0.13}] [expr {$x + $stub_width / 2.0}] [expr {$y + 0.1}]
            via via1 $x $ty
            lappend extent($net,down) $x
        }

        # Via pads of one net closer than the metal1 spacing are joined.
        foreach key [array names extent] {
            set ty $track([canon [lindex [split $key ,] 0]],[lindex [split $key ,] 1])
            if {[string match shield* $key]} { continue }
            set previous ""
            foreach x [lsort -real $extent($key)] {
                if {$previous ne "" && $x - $previous < 0.6} {
                    rect metal1 $previous [expr {$ty - 0.13}] $x [expr {$ty + 0.13}]
                }
                set previous $x
            }
        }
        foreach stub $up_all {
            lassign $stub net x y
            set ty $track([canon $net],up)
            rect metal1 [expr {$x - $stub_width / 2.0}] [expr {$y - 0.1}] [expr {$x + $stub_width / 2.0}] [expr {$ty + 0.13}]
            via via1 $x $ty
            lappend extent($net,up) $x
        }
        foreach key [array names track] {
            lassign [split $key ,] name way
            if {[string match shield* $name] || $name in {vss vdda}} { lappend extent($name,$way) $x0 $x1 }
        }
    }

    # one track for each net and channel, across the rows of the slot
    foreach key [array names extent] {
        lassign [split $key ,] net way
        set ty $track([canon $net],$way)
        set net [key_net $net]
        set xs_net $extent($key)
        if {$net ni $::local_nets} { lappend xs_net $spine_x($net) }
        set xa [tcl::mathfunc::min {*}$xs_net]
        set xb [tcl::mathfunc::max {*}$xs_net]
        rect metal2 [expr {$xa - 0.15}] [expr {$ty - $track_width / 2.0}] \
            [expr {$xb + 0.15}] [expr {$ty + $track_width / 2.0}]
        if {$net ni $::local_nets} {
            via via2 $spine_x($net) $ty
            reach_spine $net $ty
        } else {
            lappend joined($net) [list $ty [lindex $xs_net 0]]
        }
    }

    # A slot's own net with tracks above and below the rows is joined by a
    # metal3 jumper beside its rows, on the side of its devices.
    foreach net [lsort [array names joined]] {
        if {[llength $joined($net)] < 2} { continue }
        lassign [lsort -real -index 0 $joined($net)] lower upper
        set side [expr {[lindex $lower 1] < $::axis ? "left" : "right"}]
        set jx $jumper($side)
        set jumper($side) [expr {$side eq "left" ? $jx + 1.0 : $jx - 1.0}]
        foreach end [list $lower $upper] {
            lassign $end ty tx
            rect metal2 [expr {min($jx, $tx) - 0.15}] [expr {$ty - $track_width / 2.0}] \
                [expr {max($jx, $tx) + 0.15}] [expr {$ty + $track_width / 2.0}]
            via via2 $jx $ty
        }
        rect metal3 [expr {$jx - 0.2}] [expr {[lindex $lower 0] - 0.2}] [expr {$jx + 0.2}] [expr {[lindex $upper 0] + 0.2}]
    }
    return [expr {$row_top + 0.4}]
}

set slots {}
foreach plan $plans {
    set slot [lindex $plan 5]
    if {$slot ni $slots} { lappend slots $slot }
    lappend slot_plans($slot) $plan
}
set y_row [expr {$array_height + 3.0}]
foreach slot $slots {
    set y_row [draw_rows $slot_plans($slot) $y_row [regexp {^[zb]} $slot]]
}
set y_full $y_row

# Any port spine, control or output that reached down beside the summing
# nodes would couple to them, so such a floorplan is refused.
set sum_top [expr {max($spine_high(sump), $spine_high(sumn))}]
foreach net [lsort -unique [concat $ports $digital_nets]] {
    if {$net ne "vss" && [info exists spine_low($net)] && $spine_low($net) < $sum_top + 1.0} {
        error "the $net spine reaches down beside the summing nodes"
    }
}

# ---------------------------------------------------------------- spines and labels
set label_y [expr {$y_full + 1.0}]
set strap_y -1.5
reach_spine vss $strap_y
foreach net [array names spine_x] {
    if {![info exists spine_low($net)]} { continue }
    set x $spine_x($net)
    set y1 [expr {max($spine_high($net), $spine_low($net) + 1.0)}]
    if {$net in $ports} { set y1 $label_y }
    rect metal3 [expr {$x - $spine_width / 2.0}] [expr {$spine_low($net) - 0.2}] \
        [expr {$x + $spine_width / 2.0}] [expr {$y1 + 0.2}]
}

# shields, tied to vss by a strap under the band
foreach x $shield_x {
    rect metal3 [expr {$x - $spine_width / 2.0}] [expr {$strap_y - 0.2}] \
        [expr {$x + $spine_width / 2.0}] [expr {$label_y + 0.2}]
    via via2 $x $strap_y
}
via via2 $spine_x(vss) $strap_y
set strap_ends [concat $shield_x $spine_x(vss)]
rect metal2 [expr {[tcl::mathfunc::min {*}$strap_ends] - 0.2}] [expr {$strap_y - 0.2}] \
    [expr {[tcl::mathfunc::max {*}$strap_ends] + 0.2}] [expr {$strap_y + 0.2}]

# ---------------------------------------------------------------- summing-node planes
# A metal4 vss plane covers each summing-node spine and both its shields,
# from clear of the array's via stack up to the top-plate switch track,
# stitched to the shields.
foreach net {sump sumn} {
    set x $spine_x($net)
    set y0 [expr {$spine_low($net) + 1.5}]
    set y1 $spine_high($net)
    rect metal4 [expr {$x - $spine_pitch - 0.3}] $y0 [expr {$x + $spine_pitch + 0.3}] $y1
    foreach shield [list [expr {$x - $spine_pitch}] [expr {$x + $spine_pitch}]] {
        if {![llength [lmap other $shield_x {expr {abs($other - $shield) < 0.01 ? 1 : [continue]}}]]} {
            error "no shield beside the $net spine"
        }
        for {set y [expr {$y0 + 0.5}]} {$y < $y1 - 0.5} {set y [expr {$y + 8.0}]} {
            via via3 $shield $y
        }
    }
}

set index 1
foreach net [concat $ports $probes] {
    set x $spine_x($net)
    set y [expr {$net in $ports ? $label_y : $spine_high($net)}]
    box values [um [expr {$x - $spine_width / 2.0}]] [um [expr {$y - 0.2}]] \
        [um [expr {$x + $spine_width / 2.0}]] [um [expr {$y + 0.2}]]
    label $net c metal3
    if {$net in $ports} {
        port make $index
        incr index
    }
}

# ---------------------------------------------------------------- output
select top cell
puts "s1_core size: [box width] x [box height] (internal units of 5 nm)"
gds write $outdir/s1_core.gds
quit -noprompt
