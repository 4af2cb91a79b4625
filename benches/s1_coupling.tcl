#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# s1_coupling.tcl   summing-node couplings of the extracted stage-1 core
# ------------------------------------------------------------------------
# Figures go to standard output as "name = number", capacitances in aF.
# A control's error is its side difference times its swing (vddd) over Cf,
# at the differential output.

set cf_af 500000.0
#        sum   own   other  own a      own b      cross a    cross b
set sides {
    p  sump  outp  outn   xnet_bap  xnet_bbp  xnet_ban  xnet_bbn
    n  sumn  outn  outp   xnet_ban  xnet_bbn  xnet_bap  xnet_bbp
}
set controls {a_fb a_fbb a_p a_pb a_z a_zb a_m a_mb b_fb b_fbb b_p b_pb b_z b_zb b_m b_mb}
set phases   {ps psb pse ph phb}

proc fail {message} {
    puts stderr "s1_coupling: $message"
    exit 1
}

foreach name {SIGNOFF_NETLIST SIGNOFF_VDDD} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set swing $env(SIGNOFF_VDDD)
if {![string is double -strict $swing] || $swing <= 0} { fail "vddd of $swing V" }

# ---------------------------------------------------------------- value with suffix
proc farads {text} {
    set scale {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower $text]
    if {[string is double -strict $text]} { return $text }
    foreach {suffix factor} $scale {
        if {[regexp "^(\[-+0-9.e\]+)$suffix\[a-z\]*\$" $text -> number] && [string is double -strict $number]} {
            return [expr {$number * $factor}]
        }
    }
    error "unreadable capacitance $text"
}

# ---------------------------------------------------------------- extracted core
set handle [open $env(SIGNOFF_NETLIST)]
set text [string map {"\n+" " "} [read $handle]]
close $handle

set inside 0
set found 0
set devices 0
set coupling [dict create]
set nets [dict create]
foreach line [split $text "\n"] {
    set words [regexp -all -inline {\S+} $line]
    set key [string tolower [lindex $words 0]]
    if {$key eq ".subckt" && [string equal -nocase [lindex $words 1] s1_core]} {
        set inside 1
        set found 1
        continue
    }
    if {!$inside} { continue }
    if {$key eq ".ends"} { break }
    if {[string index $key 0] eq "x"} {
        incr devices
        if {[lsearch -regexp $words {^(ota_fc_s1|mdac_net|cmfb_sc|tgate)$}] >= 0} {
            fail "s1_core in the netlist is built from its cells, not extracted"
        }
    }
    if {[string index $key 0] ne "c"} { continue }
    lassign $words name a b value
    if {[regexp -nocase {^c=(.*)$} $value -> bare]} { set value $bare }
    if {[catch {farads $value} farad]} { fail "$name: $farad" }
    dict set nets $a 1
    dict set nets $b 1
    set pair [lsort [list $a $b]]
    dict set coupling $pair [expr {([dict exists $coupling $pair] ? [dict get $coupling $pair] : 0.0) + $farad * 1e18}]
}
if {!$found || !$inside} { fail "no complete .subckt s1_core in $env(SIGNOFF_NETLIST)" }
if {$devices == 0 || [dict size $coupling] == 0} { fail "s1_core holds no devices or no capacitors" }
foreach net {sump sumn outp outn xnet_bap xnet_bbp xnet_ban xnet_bbn} {
    if {![dict exists $nets $net]} { fail "no capacitor on net $net" }
}

proc between {a b} {
    set pair [lsort [list $a $b]]
    return [expr {[dict exists $::coupling $pair] ? [dict get $::coupling $pair] : 0.0}]
}

proc show {name value} {
    puts [format "%s = %.2f" $name $value]
}

# ---------------------------------------------------------------- outputs
set net_max 0.0
foreach {side sum own other own_a own_b cross_a cross_b} $sides {
    set to_own [between $sum $own]
    set to_other [between $sum $other]
    set net_of($side) [expr {$to_own - $to_other}]
    show ${sum}_own_af $to_own
    show ${sum}_other_af $to_other
    show ${sum}_net_af $net_of($side)
    set net_max [expr {max($net_max, abs($net_of($side)))}]
}
show output_diff_af [expr {$net_of(p) - $net_of(n)}]
show net_output_max_af $net_max
show gain_loss_ppm [expr {1e6 * $net_max / $cf_af}]

# ---------------------------------------------------------------- capacitor plates
# Wiring between a summing node and a bottom plate belongs to that
# capacitor, and the other side's plate counts against it. A difference
# between a and b is a drawn mismatch, which swapping turns into noise.
set mismatch_max 0.0
foreach {side sum own other own_a own_b cross_a cross_b} $sides {
    foreach net [list $own_a $own_b $cross_a $cross_b] {
        show ${sum}_[string map {xnet_ ""} $net]_af [between $sum $net]
    }
    set cap_a [expr {[between $sum $own_a] - [between $sum $cross_a]}]
    set cap_b [expr {[between $sum $own_b] - [between $sum $cross_b]}]
    show ${sum}_ab_diff_af [expr {$cap_a - $cap_b}]
    set mismatch_max [expr {max($mismatch_max, abs($cap_a - $cap_b))}]
}
show cap_mismatch_ppm [expr {1e6 * $mismatch_max / $cf_af}]

# ---------------------------------------------------------------- controls and phases
foreach group {controls phases} {
    set worst($group) 0.0
    foreach net [set $group] {
        set to_p [between sump $net]
        set to_n [between sumn $net]
        show sump_${net}_af $to_p
        show sumn_${net}_af $to_n
        show ${net}_diff_af [expr {$to_p - $to_n}]
        set worst($group) [expr {max($worst($group), abs($to_p - $to_n))}]
    }
}
show control_diff_max_af $worst(controls)
show phase_diff_max_af $worst(phases)
show control_error_uv [expr {1e6 * $worst(controls) * $swing / $cf_af}]
show phase_offset_uv [expr {1e6 * $worst(phases) * $swing / $cf_af}]
