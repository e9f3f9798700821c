# BLOCK=rowtest openroad -exit -no_init blocks/timing.tcl, after blocks/flow.tcl

set block $::env(BLOCK)
set out build/$block
set period 1.0
set corners {tt ss}

# paths that enter a cell through the _N pin of a pair, each {net pin options}: the net is the pin's,
# and every path that report_checks gives with the options must pass the pin
set cases {
    {c0_s1_N buf2/A_N {-through c0_s1_N}}
    {k1_0_N carry21/A0_N {-through k1_0_N}}
    {div dlat0/D_N {-through div -to dlat0/D_N}}
    {clk_b dlat1/CLK_N {-from dlat1/CLK_N}}
    {a1 and22/A_N {-through and22/A_N}}
    {p1 mux20/A1_N {-through mux20/A1_N}}
    {line_N buf55/A_N {-from cin -through buf55/A_N -to cout}}
}

proc fail {message} {
    puts "timing: $message"
    exit 1
}

# OpenSTA's with_output_to_variable runs its script in its own scope and hides any error
proc capture {script} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $script} message]
    set text [sta::redirect_string_end]
    if {$failed} {
        fail $message
    }
    return $text
}

read_db $out/$block.odb
define_corners {*}$corners
foreach corner $corners {
    read_liberty -corner $corner views/lib/tocml_$corner.lib
}

# rowtest has no timing budget of its own, so these constraints only give every path a clock: a
# period of 1 ns, ideal wires, 60 ps edges at the inputs and on the clocks, and 10 fF on the
# outputs. The clock is a pair like any other signal, so clk_N carries the inverted clock, and
# every clock pin of a latch is reached by both clocks.
create_clock -name clk -period $period [get_ports clk]
create_clock -name clk_N -period $period -waveform [list [expr {$period / 2}] $period] [get_ports clk_N]
set inputs {}
foreach port [all_inputs] {
    if {[get_full_name $port] ni {clk clk_N}} {
        lappend inputs $port
    }
}
set_input_delay 0 -clock clk $inputs
set_input_transition 0.06 [all_inputs]
set_clock_transition 0.06 [all_clocks]
set_output_delay 0 -clock clk [all_outputs]
set_load 10 [all_outputs]

set report [open $out/timing.rpt w]

# the only warning expected: the latches' clock pins, each reached by clk and by clk_N
set setup [capture {check_setup -verbose}]
puts $report $setup
set expected {}
foreach inst [get_cells -filter "ref_name == tocml_dlat_1" *] {
    foreach pin {CLK CLK_N} {
        lappend expected "[get_full_name $inst]/$pin"
    }
}
set found {}
set listed 0
foreach line [split $setup "\n"] {
    set line [string trim $line]
    if {$line eq ""} {
        continue
    }
    if {[regexp {^Warning: There (are|is) \d+ register/latch pins? with multiple clocks\.$} $line]} {
        set listed 1
    } elseif {$listed && [regexp {^\S+/\S+$} $line]} {
        lappend found $line
    } else {
        fail "check_setup: $line"
    }
}
if {[lsort $found] ne [lsort $expected]} {
    fail "check_setup names the clock pins [lsort $found] with multiple clocks, not those of the latches, [lsort $expected]"
}

# each case must give constrained max and min paths through its pin at every corner
foreach case $cases {
    lassign $case net pin options
    if {[get_full_name [get_nets -of_objects [get_pins $pin]]] ne $net} {
        fail "$pin is not on $net"
    }
    foreach corner $corners {
        set text [capture {report_checks {*}$options -path_delay min_max -corner $corner -fields {input_pin slew cap} -digits 3}]
        puts $report $text
        if {[string match "*No paths found*" $text] || [string match "*unconstrained*" $text]} {
            fail "$options at $corner: no constrained path"
        }
        set kinds {}
        foreach path [lrange [split [string map {"Startpoint: " "\x01"} $text] "\x01"] 1 end] {
            set pattern {^(\S+) .*?\nEndpoint: (\S+) .*?\nPath Group: (\S+)\nPath Type: (\w+)\n.*?\s(-?[0-9.]+)\s+slack \((\w+)\)}
            if {![regexp $pattern $path all start end group kind slack verdict]} {
                fail "$options at $corner: cannot read a path of the report"
            }
            if {![regexp "\[\\^v\] $pin " $path]} {
                fail "$options at $corner: the path from $start to $end does not pass $pin"
            }
            lappend kinds $kind
            puts "timing: $corner $kind, $group, by $pin ($net): $start to $end, slack $slack ns ($verdict)"
        }
        if {"max" ni $kinds || "min" ni $kinds} {
            fail "$options at $corner: paths of kinds [lsort $kinds], not max and min"
        }
    }
}
close $report
puts "timing: [llength $cases] cases through _N pins timed at [join $corners { and }], paths in $out/timing.rpt"
