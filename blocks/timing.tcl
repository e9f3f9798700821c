# BLOCK=rowtest openroad -exit -no_init blocks/timing.tcl, after blocks/flow.tcl; LIB names another
# folder of Liberty files and OUT another folder for the SPEF and reports

set block $::env(BLOCK)
set routed build/$block
set lib [expr {[info exists ::env(LIB)] ? $::env(LIB) : "views/lib"}]
set out [expr {[info exists ::env(OUT)] ? $::env(OUT) : $routed}]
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

# output_load comes from the generator, which counts it in every output's load
if {![file readable $routed/template.tcl]} {
    fail "no $routed/template.tcl; the generator writes it"
}
source $routed/template.tcl
if {![info exists output_load]} {
    fail "$routed/template.tcl sets no output_load"
}
file mkdir $out
if {[catch {read_db $routed/$block.odb} message]} {
    fail $message
}
define_corners {*}$corners
foreach corner $corners {
    if {[catch {read_liberty -corner $corner $lib/tocml_$corner.lib} message]} {
        fail $message
    }
}
set_cmd_units -capacitance fF

# routed parasitics, from one extraction with the platform's rules for both corners, because the
# rules do not follow the corner
if {![info exists ::env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set, so there are no extraction rules"
}
set rules $::env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
if {![file readable $rules]} {
    fail "no extraction rules at $rules"
}
set spef $out/$block.spef
file delete $spef
set start [clock milliseconds]
set extraction [capture {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $rules
    write_spef $spef
}]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
# VBN is routed while only the taps' pins are on it (see blocks/flow.tcl), so its wire starts at no
# pin, which OpenRCX reports as RCX-0114. VBN is a bias net with no arc, so its parasitics time nothing.
foreach line [split $extraction "\n"] {
    if {[regexp {^\[WARNING RCX-0114\] Net \d+ VBN does not start from an iterm or a bterm\.$} $line]} {
        puts "timing: the extraction found VBN's wire starting at no pin, as expected"
    } elseif {[regexp {^\[(WARNING|ERROR|CRITICAL)} $line] || [regexp -nocase {warning|error} $line]} {
        fail "extraction: $line"
    } elseif {$line ne ""} {
        puts $line
    }
}
if {![regexp {Extract (\d+) nets} $extraction all extracted] || ![file size $spef]} {
    fail "the extraction wrote no parasitics to $spef"
}
puts [format "timing: extracted %d nets in %.2f s into %s" $extracted $seconds $spef]
foreach corner $corners {
    set text [capture {read_spef -corner $corner $spef}]
    if {[string trim $text] ne ""} {
        fail "read_spef at $corner: [lindex [split [string trim $text] "\n"] 0]"
    }
}

# every driver must have its wire; only VBN and PDN join cells by abutment, so their pins off the
# routed wire are expected
set annotation [capture {report_parasitic_annotation -report_unannotated}]
if {![regexp {Found 0 unannotated drivers\.} $annotation]} {
    fail "parasitics: [lindex [split [string trim $annotation] "\n"] 0]"
}
foreach line [split $annotation "\n"] {
    if {[regexp {^ (\S+)$} $line all driver]} {
        set net [expr {[string first / $driver] < 0 ? $driver : [get_full_name [get_nets -of_objects [get_pins $driver]]]}]
        if {$net ni {VBN PDN}} {
            fail "parasitics: the wire of $net misses some of its pins"
        }
    }
}

# rowtest has no timing budget of its own, so these constraints only give every path a clock: a
# period of 1 ns, 60 ps edges at the inputs and on the clocks, and output_load on the outputs. The
# clock is a pair like any other signal, so clk_N carries the inverted clock, and every clock pin
# of a latch is reached by both clocks.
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
set_load $output_load [all_outputs]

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

# every output within its max_capacitance at every corner, pins, wire and output_load counted. The
# list of every output gives the largest load, and the list of violators is read as well in case
# the first stops short.
proc capacitance_rows {text corner} {
    set rows {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || $line eq "max capacitance" || [regexp {^Pin\s+Limit\s+Cap\s+Slack$} $line] || [regexp {^-+$} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+) \((MET|VIOLATED)\)$} $line all pin limit load slack verdict]} {
            fail "max capacitance at $corner: cannot read '$line'"
        }
        lappend rows [list $pin $limit $load $verdict]
    }
    return $rows
}

set count [llength [get_pins -hierarchical *]]
set over {}
foreach corner $corners {
    set every [capture {report_check_types -max_capacitance -scenes $corner -max_count $count -digits 3}]
    set violators [capture {report_check_types -max_capacitance -violators -scenes $corner -digits 3}]
    puts $report $every
    set rows [capacitance_rows $every $corner]
    if {![llength $rows]} {
        fail "max capacitance at $corner: no output has a limit"
    }
    set largest {}
    foreach row [concat $rows [capacitance_rows $violators $corner]] {
        lassign $row pin limit load verdict
        set line "max capacitance: $pin at $corner, $load fF against $limit fF"
        if {$verdict eq "VIOLATED" && $line ni $over} {
            lappend over $line
        }
        if {$largest eq "" || $load > [lindex $largest 1]} {
            set largest [list $pin $load $limit]
        }
    }
    lassign $largest pin load limit
    puts "timing: $corner: [llength $rows] outputs against max_capacitance, the largest load $load fF at $pin (limit $limit fF)"
}
close $report
if {[llength $over]} {
    foreach line $over {
        puts "timing: $line"
    }
    fail "outputs over max_capacitance: [llength $over], see $out/timing.rpt"
}
puts "timing: [llength $cases] cases through _N pins timed at [join $corners { and }] with routed parasitics, paths in $out/timing.rpt"
