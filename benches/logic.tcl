#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# logic.tcl   Verilator bench around the model and Icarus reset test
# ------------------------------------------------------------------------
# Run by signoff once, from the project root. Each bench's own lines go to
# standard error; standard output holds only the two figures.

set root  [pwd]
set work  [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
set bench [file join $root build model sibpipe_model_tb]
set reset [file join $root tb sibpipe_cal_reset_tb.sv]
file mkdir $work

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc figure {text name} {
    if {![regexp -line "^$name = (\[0-9\]+)\$" $text - value]} {
        fail "no $name in the output"
    }
    return $value
}

# ---------------------------------------------------------------- Verilator bench
if {[catch {exec make -s logic-bench >@ stderr 2>@ stderr} message]} {
    fail "the Verilator bench did not build: $message"
}
if {[catch {exec $bench --ideal [file join $root tests cases model_params_ideal.txt] \
        --example [file join $root tests cases model_params_example.txt] 2>@ stderr} output]} {
    fail "the Verilator bench failed: $output"
}
puts stderr $output
set failures [figure $output failures]

# ---------------------------------------------------------------- Icarus reset test
if {![file exists $reset]} {
    puts "failures = $failures"
    fail "[file tail $reset] is missing, so the reset test was not run"
}
set program [file join $work sibpipe_cal_reset_tb.vvp]
if {[catch {exec iverilog -g2012 -o $program $reset [file join $root rtl sibpipe_cal.sv] 2>@ stderr} message]} {
    fail "the reset test did not compile: $message"
}
if {[catch {exec vvp -n $program 2>@ stderr} output]} {
    fail "the reset test failed: $output"
}
puts stderr $output
set unknown [figure $output unknown_outputs]

puts "failures = $failures"
puts "unknown_outputs = $unknown"


# ---------------------------------------------------------------- CPU
source [file join [file dirname [info script]] cpu_self.tcl]
puts [format "cpu_s = %.1f" [cpu_self_seconds]]
