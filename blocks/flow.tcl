# BLOCK=rowtest openroad -exit -no_init blocks/flow.tcl, from the repository

set block $::env(BLOCK)
set out build/$block
source $out/template.tcl

set tech_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set threads [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : [exec nproc]}]

# the rail budget allows straps of each net every 9 um and needs five cuts at
# each via level; a 1.8 um strap over a 0.9 um rail takes 2 by 4
set strap_layer Metal4
set strap_width 1.80
set strap_pitch 8.64
set utilization 0.55
set density 0.70
# margins between the core and the die, for pins and strap ends; the core's
# bottom edge snaps to whole rows, so its margin is one row
set margin_x [expr {6 * $template(pitch_x)}]
set margin_y $template(row_height)

proc fail {message} {
    puts "flow: $message"
    exit 1
}

proc snap {value step} {
    return [expr {ceil($value / $step - 1e-9) * $step}]
}

set_thread_count $threads

# libraries and netlist
read_lef $tech_lef
read_lef views/lef/$template(site).lef
foreach cell $template(cells) {
    read_lef views/lef/$cell.lef
}
read_verilog blocks/$block/$block.v
link_design $block

# floorplan: rows of the template's site, alternating in orientation
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set area 0.0
set widest 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    set width [expr {double([$master getWidth]) / $dbu}]
    set area [expr {$area + $width * [$master getHeight] / $dbu}]
    set widest [expr {max($widest, $width)}]
}
set rows [expr {max(1, round(sqrt($area / $utilization) / $template(row_height)))}]
set core_width [snap [expr {$area / $utilization / ($rows * $template(row_height))}] $template(site_width)]
# every row must hold the widest cell and a tap at each end
set core_width [expr {max($core_width, [snap [expr {$widest + 4 * $template(site_width)}] $template(site_width)])}]
set core_height [expr {$rows * $template(row_height)}]
set die_width [expr {$core_width + 2 * $margin_x}]
set die_height [expr {$core_height + 2 * $margin_y}]
initialize_floorplan -site $template(site) \
    -die_area [list 0 0 $die_width $die_height] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
puts "flow: $rows rows, core $core_width by $core_height um, die $die_width by $die_height um"

foreach layer $template(track_layers) {
    make_tracks $layer -x_offset $template(offset_x) -x_pitch $template(pitch_x) \
        -y_offset $template(offset_y) -y_pitch $template(pitch_y)
}

# supplies and taps
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
set_voltage_domain -name CORE -power VDD -ground VSS
place_endcaps -left_edge $template(tap) -right_edge $template(tap) -prefix tap
global_connect

# placement, with no resizing or buffering
set_routing_layers -signal Metal2-Metal5
global_placement -skip_io -density $density
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 4 -min_distance_in_tracks
global_placement -density $density
detailed_placement
optimize_mirroring
check_placement -verbose

filler_placement $template(fill)
check_placement -verbose
global_connect

set used {}
foreach inst [[ord::get_db_block] getInsts] {
    dict set used [[$inst getMaster] getName] 1
}
foreach cell $template(cells) {
    if {![dict exists $used $cell]} {
        fail "the placed block has no $cell"
    }
}

# a cell's own Metal2 and Via1 next to a rail leave no room for a via stack
# there, so the strap offset is the first that clears all of them
proc flipped {orient} {
    return [expr {[lsearch {MX R180} $orient] >= 0}]
}

proc keep_out {reach} {
    set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
    set blocked {}
    foreach inst [[ord::get_db_block] getInsts] {
        set master [$inst getMaster]
        set box [$inst getBBox]
        set x0 [$box xMin]
        set y0 [$box yMin]
        set width [$master getWidth]
        set height [$master getHeight]
        set orient [$inst getOrient]
        set shapes [$master getObstructions]
        foreach term [$master getMTerms] {
            foreach pin [$term getMPins] {
                lappend shapes {*}[$pin getGeometry]
            }
        }
        foreach shape $shapes {
            set layer [$shape getTechLayer]
            if {$layer eq "NULL" || [lsearch {Metal2 Via1} [$layer getName]] < 0} {
                continue
            }
            set left [$shape xMin]
            set right [$shape xMax]
            if {[lsearch {MY R180} $orient] >= 0} {
                lassign [list [expr {$width - $right}] [expr {$width - $left}]] left right
            }
            # the bottom edge's rail is VSS unless the row is flipped
            foreach {edge distance} [list 0 [$shape yMin] 1 [expr {$height - [$shape yMax]}]] {
                if {$distance < $reach * $dbu} {
                    set net [expr {($edge ^ [flipped $orient]) ? "VDD" : "VSS"}]
                    lappend blocked $net [expr {double($x0 + $left) / $dbu}] [expr {double($x0 + $right) / $dbu}]
                }
            }
        }
    }
    return $blocked
}

proc strap_offset {blocked pitch width step core_left core_right} {
    for {set offset [expr {$pitch / 4}]} {$offset < 1.25 * $pitch} {set offset [expr {$offset + $step}]} {
        set clear 1
        foreach {net left right} $blocked {
            set first [expr {$net eq "VDD" ? $offset : $offset + $pitch / 2}]
            for {set x [expr {$core_left + $first}]} {$x < $core_right} {set x [expr {$x + $pitch}]} {
                if {$x + $width > $left && $x - $width < $right} {
                    set clear 0
                    break
                }
            }
            if {!$clear} {
                break
            }
        }
        if {$clear} {
            return $offset
        }
    }
    fail "no strap offset clears the cells' Metal2 and Via1 at the rails"
}

# power grid: Metal1 rails along the rows, Metal4 straps to the die edge
# stack pads reach 0.39 um from a rail's centre, and Via1 arrays need 0.29 um
set offset [strap_offset [keep_out 0.65] $strap_pitch [expr {$strap_width / 2 + 0.25}] $template(pitch_x) \
    $margin_x [expr {$margin_x + $core_width}]]
puts [format "flow: straps of each net every %.2f um, the first %.2f um into the core" $strap_pitch $offset]
define_pdn_grid -name core -voltage_domains CORE -pins $strap_layer
add_pdn_stripe -grid core -layer $template(rail_layer) -width $template(rail_width) -followpins
add_pdn_stripe -grid core -layer $strap_layer -width $strap_width -pitch $strap_pitch \
    -spacing [expr {$strap_pitch / 2 - $strap_width}] -offset $offset -extend_to_boundary
add_pdn_connect -grid core -layers [list $template(rail_layer) $strap_layer]
pdngen

# VBN and PDN join by abutment along each row, so the router sees only the
# tap cells' pins of these nets and joins the rows through them; with every
# cell's full-width pin on the net, pin access took minutes
set block_db [ord::get_db_block]
set abutted {}
foreach net_name {VBN PDN} {
    set net [$block_db findNet $net_name]
    if {$net eq "NULL"} {
        fail "the netlist has no net $net_name"
    }
    foreach term [$net getITerms] {
        lappend abutted $net $term
        $term disconnect
    }
    set ends 0
    foreach inst [$block_db getInsts] {
        if {[[$inst getMaster] getName] eq $template(tap)} {
            [$inst findITerm $net_name] connect $net
            incr ends
        }
    }
    if {$ends != 2 * $rows} {
        fail "$ends tap cells on $net_name for $rows rows"
    }
}

# routing
set_global_routing_layer_adjustment Metal2-Metal5 0.1
global_route -verbose
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter 30 -verbose 0
set faults [detailed_route_num_drvs]
if {$faults > 0} {
    fail "detailed routing left $faults violations, see $out/route_drc.rpt"
}
foreach {net term} $abutted {
    $term connect $net
}

write_db $out/$block.odb
write_def $out/$block.def
puts "flow: wrote $out/$block.odb and $out/$block.def"
