# ------------------------------------------------------------------------
# open_core.tcl   a core's loop nets brought out at the OTA gates
# ------------------------------------------------------------------------
# open_core copies one subcircuit out of a netlist under a new name, with
# every MOS gate on a named net moved to a new port. On the extracted,
# flat core that opens the loop at the input-pair and CMFB gates while
# the wiring of the net stays on the driven side. On a core still built
# from its cells the OTA instance's pins are moved instead.

proc open_core_lines {text name} {
    set lines {}
    set inside 0
    foreach line [split [string map {"\n+" " "} $text] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            set inside 1
        }
        if {$inside} { lappend lines $line }
        if {$inside && $key eq ".ends"} { return $lines }
    }
    error "no complete .subckt $name in the netlist"
}

# breaks: net and new port, in pairs. ota: the OTA cell and, for each
# broken net, the position of its pin on that cell.
proc open_core {netlist name newname breaks ota} {
    set f [open $netlist]
    set text [read $f]
    close $f

    set moved [dict create]
    set out {}
    foreach line [open_core_lines $text $name] {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            lappend out [join [list .subckt $newname {*}[lrange $words 2 end] {*}[dict values $breaks]] " "]
            continue
        }
        set model [lsearch -inline -regexp $words {^sky130_fd_pr__[np]fet}]
        if {[string index $key 0] eq "x" && $model ne "" && [lsearch $words $model] == 5} {
            set gate [lindex $words 2]
            if {[dict exists $breaks $gate]} {
                lset words 2 [dict get $breaks $gate]
                dict incr moved $gate
            }
        } elseif {[string index $key 0] eq "x" && [lsearch -exact $words [lindex $ota 0]] > 0} {
            foreach {net position} [lrange $ota 1 end] {
                if {[lindex $words $position] ne $net} {
                    error "pin $position of [lindex $words 0] is [lindex $words $position], not $net"
                }
                lset words $position [dict get $breaks $net]
                dict incr moved $net
            }
        }
        lappend out [join $words " "]
    }

    foreach net [dict keys $breaks] {
        if {![dict exists $moved $net]} {
            error "no gate of $name sits on $net"
        }
    }
    return [list [join $out "\n"] $moved]
}
