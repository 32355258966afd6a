# =============================================================================
#  lr_timing_core.tcl            timing core drawn in Magic
# =============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/lr_timing_core.tcl

set root  [pwd]
set build $root/build/layout
set cells $root/build/cells
set core  $root/netlist/lr_timing_core.sp

# -----------------------------------------------------------------------------
#  Schematic readers
# -----------------------------------------------------------------------------
# Sizes and counts are taken from the schematic on every run, so the layout
# follows the core's netlist and its leaf cells as they are built.
proc read_file {path} {
    if {![file exists $path]} {
        puts stderr "lr_timing_core.tcl: $path missing, run make cells"
        exit 1
    }
    set source [open $path]
    set text [read $source]
    close $source
    return $text
}

proc spice_lines {path} {
    set text [read_file $path]
    regsub -all {\n\+} $text " " text
    return [lsearch -all -inline -regexp [split $text "\n"] {^\s*[xX]}]
}

proc size {line key} {
    if {![regexp -nocase "\\m$key=(\[0-9.eE+-\]+)(u|n)?" $line -> value unit]} {
        puts stderr "lr_timing_core.tcl: no $key in: $line"
        exit 1
    }
    return [expr {$unit eq "n" ? $value / 1000.0 : $value + 0.0}]
}

# Devices of a leaf cell as {name drain gate source width length type}
proc devices {path} {
    set result {}
    foreach line [spice_lines $path] {
        lassign $line name drain gate source bulk model
        set type [expr {[string match -nocase *pmos* $model] ? "p" : "n"}]
        lappend result [list $name $drain $gate $source [size $line w] [size $line l] $type]
    }
    return $result
}

# Devices of one instance of the core, on the core's nets. Nets inside the
# leaf cell take the instance name in front.
proc instance_devices {instance} {
    global cells core
    foreach line [spice_lines $core] {
        if {[lindex $line 0] eq $instance} { set found $line }
    }
    if {![info exists found]} {
        puts stderr "lr_timing_core.tcl: no $instance in $core"
        exit 1
    }
    set cell [lindex $found end]
    set path $cells/$cell.spice
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" [read_file $path] -> ports]} {
        puts stderr "lr_timing_core.tcl: no subcircuit $cell in $path"
        exit 1
    }
    foreach port $ports net [lrange $found 1 end-1] { set map($port) $net }
    set result {}
    foreach device [devices $path] {
        foreach index {1 2 3} {
            set net [lindex $device $index]
            lset device $index [expr {[info exists map($net)] ? $map($net) : "$instance/$net"}]
        }
        lset device 0 $instance/[lindex $device 0]
        lappend result $device
    }
    return $result
}

# -----------------------------------------------------------------------------
#  Device sizes and counts (um)
# -----------------------------------------------------------------------------
# Pull-down unit: pass-gate-sized devices on RWL in series over a
# pull-down-sized device on EN
set unit_pass_w     {}
foreach device [devices $cells/lr_rm_unit.spice] {
    lassign $device name drain gate source width length
    if {$gate eq "RWL"} {
        lappend unit_pass_w $width
        set unit_pass_l $length
    }
    if {$gate eq "EN"} {
        set unit_pull_w $width
        set unit_pull_l $length
    }
}
set unit_pass_gates [llength $unit_pass_w]
set unit_pass_w     [lindex $unit_pass_w 0]

# Units on VDD (always on), EN0, EN1, EN2 and EN3, replica cells, enable
# inverters, and the instances of the logic row
set unit_counts     {0 0 0 0 0}
set replica_cells   0
set enable_names    {}
set logic_names     {}
foreach line [spice_lines $core] {
    set cell [lindex $line end]
    if {$cell eq "lr_rm_unit"} {
        set index [lsearch {VDD EN0 EN1 EN2 EN3} [lindex $line 3]]
        lset unit_counts $index [expr {[lindex $unit_counts $index] + 1}]
    }
    if {$cell eq "lr_replica_cell"} { incr replica_cells }
    if {$cell eq "lr_inv"} { lappend enable_names [lindex $line 0] }
    if {$cell in {lr_replica_precharge lr_trip_latch lr_sae_driver}} {
        lappend logic_names [lindex $line 0]
    }
    if {[lsearch $line cap_cmim] >= 0} {
        set load_cap_w [size $line w]
        set load_cap_l [size $line l]
    }
}

# Replica load cell: one pass gate
lassign [lindex [devices $cells/lr_replica_cell.spice] 0] name drain gate source pass_w pass_l

# Devices of the logic row (precharge, trip latch, SAE driver) and of the
# enable row, on the core's nets
set logic_devices {}
foreach instance $logic_names {
    lappend logic_devices {*}[instance_devices $instance]
}
set enable_devices {}
foreach instance $enable_names {
    lappend enable_devices {*}[instance_devices $instance]
}

# -----------------------------------------------------------------------------
#  Layout rules and pitches (um)
# -----------------------------------------------------------------------------
set column_pitch       2.40
set cell_height        3.85
set unit_pitch         1.10
set track_pitch        0.48
# Widest finger in a device row
set finger_max_n       0.70
set finger_max_p       2.00

set cut                0.16
set cut_enclosure      0.07
set cut_to_gate        0.14
set step_to_gate       0.07
set gate_overhang      0.18

# -----------------------------------------------------------------------------
#  Drawing primitives
# -----------------------------------------------------------------------------
# The kit's magicrc sets the units to microns, so box values takes um
proc snapped {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

# Nothing is painted while a row is being placed
set placing 0
proc rect {type x0 y0 x1 y1} {
    if {$::placing} return
    box values [snapped $x0] [snapped $y0] [snapped $x1] [snapped $y1]
    paint $type
}

# Via of 0.2 um between metal n and n+1, centred on (x, y)
proc via {level x y {lower_extend v} {upper_extend v}} {
    set lower [lindex {x m1 m2 m3 m4} $level]
    set upper [lindex {x m2 m3 m4 m5} $level]
    set type  [lindex {x v1 v2 v3 v4} $level]
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    foreach metal [list $lower $upper] extend [list $lower_extend $upper_extend] {
        if {$extend eq "v"} {
            rect $metal [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
        } else {
            rect $metal [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
        }
    }
}

proc port_label {name type x0 y0 x1 y1} {
    box values [snapped $x0] [snapped $y0] [snapped $x1] [snapped $y1]
    label $name c $type
    port make
}

# -----------------------------------------------------------------------------
#  Diffusion strip
# -----------------------------------------------------------------------------
# Draws a strip of contacts and gates along x (orient h) or y (orient v),
# starting at start and centred on centre. Items are c (contact, or
# {c BEFORE AFTER} with extra length on either side of the cut), m (a
# contact-sized space, cut only if {m 1}) and {g W L}. Where a gate is
# narrower than 0.30 um, the diffusion steps down 0.07 um before it, so the
# gate's poly overhang keeps its spacing to the wider contact region.
# Returns {contact centres} {gate spans} {end}.
proc strip {orient diffusion contact_type start centre items} {
    global cut cut_enclosure cut_to_gate step_to_gate gate_overhang
    set count [llength $items]
    set widths {}
    foreach item $items {
        lappend widths [expr {[lindex $item 0] eq "g" ? [lindex $item 1] : 0}]
    }

    set position $start
    set contacts {}
    set gates {}
    set pieces {}
    for {set k 0} {$k < $count} {incr k} {
        set item [lindex $items $k]
        set kind [lindex $item 0]
        if {$kind eq "g"} {
            set width [lindex $item 1]
            set length [lindex $item 2]
            lappend pieces [list $position [expr {$position + $length}] $width]
            lappend gates [list $position [expr {$position + $length}]]
            set position [expr {$position + $length}]
            continue
        }
        set before [expr {$k > 0 ? [lindex $widths [expr {$k - 1}]] : 0}]
        set after  [expr {$k < $count - 1 ? [lindex $widths [expr {$k + 1}]] : 0}]
        set width [expr {max(0.30, $before, $after)}]
        set low  [expr {$k == 0 ? $cut_enclosure : $cut_to_gate}]
        set high [expr {$k == $count - 1 ? $cut_enclosure : $cut_to_gate}]
        if {$kind eq "c" && [llength $item] == 3} {
            set low  [expr {$low + [lindex $item 1]}]
            set high [expr {$high + [lindex $item 2]}]
        }
        set left $position
        set right [expr {$position + $low + $cut + $high}]
        set wide_left $left
        set wide_right $right
        if {$k > 0 && $before < $width} {
            lappend pieces [list $left [expr {$left + $step_to_gate}] $before]
            set wide_left [expr {$left + $step_to_gate}]
        }
        if {$k < $count - 1 && $after < $width} {
            lappend pieces [list [expr {$right - $step_to_gate}] $right $after]
            set wide_right [expr {$right - $step_to_gate}]
        }
        lappend pieces [list $wide_left $wide_right $width]
        set middle [expr {$position + $low + $cut / 2.0}]
        lappend contacts $middle
        if {$kind eq "c" || ($kind eq "m" && [llength $item] == 2)} {
            if {$orient eq "h"} {
                rect $contact_type [expr {$middle - 0.08}] [expr {$centre - 0.08}] \
                    [expr {$middle + 0.08}] [expr {$centre + 0.08}]
            } else {
                rect $contact_type [expr {$centre - 0.08}] [expr {$middle - 0.08}] \
                    [expr {$centre + 0.08}] [expr {$middle + 0.08}]
            }
        }
        set position $right
    }

    foreach piece $pieces {
        lassign $piece from to width
        set half [expr {$width / 2.0}]
        if {$orient eq "h"} {
            rect $diffusion $from [expr {$centre - $half}] $to [expr {$centre + $half}]
        } else {
            rect $diffusion [expr {$centre - $half}] $from [expr {$centre + $half}] $to
        }
    }
    foreach gate $gates item [lsearch -all -inline -index 0 $items g] {
        lassign $gate from to
        set half [expr {[lindex $item 1] / 2.0 + $gate_overhang}]
        if {$orient eq "h"} {
            rect poly $from [expr {$centre - $half}] $to [expr {$centre + $half}]
        } else {
            rect poly [expr {$centre - $half}] $from [expr {$centre + $half}] $to
        }
    }
    return [list $contacts $gates $position]
}

# Fewest fingers at or under the widest finger whose width stays on the
# 5 nm grid, so the merged width matches the schematic exactly
proc fingers {width widest} {
    set count [expr {int(ceil($width / $widest - 1e-9))}]
    while {abs($width / $count * 200.0 - round($width / $count * 200.0)) > 1e-6} { incr count }
    return $count
}

# Contact region that carries more than one cut along its width
proc contact_column {type x centre width} {
    set height [expr {max(0.16, $width - 0.14)}]
    rect $type [expr {$x - 0.08}] [expr {$centre - $height / 2.0}] \
        [expr {$x + 0.08}] [expr {$centre + $height / 2.0}]
    return [list [expr {$centre - $height / 2.0}] [expr {$centre + $height / 2.0}]]
}

proc span {type x0 y0 x1 y1} {
    rect $type [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}

# =============================================================================
#  Device rows
# =============================================================================
# NMOS sit on the VSS rail at the bottom and PMOS hang from the VDD rail at
# the top. Every terminal leaves on a Metal2 column of its own, 0.45 um from
# any other in the row, to a Metal3 track of its net, so the tracks can run
# anywhere between the rails. A device's fingers are joined by a poly bar on
# the inner side, with the gate contact at its left end; the inner
# terminal's contacts meet on a Metal1 bar on the inner side, the outer
# terminal's on the rail or on a bar on the outer side. The gap between the
# NMOS and the PMOS leaves room for both devices' gate contacts.
proc row_geometry {y devices tracks} {
    global row_y n_edge p_edge rail_y well_y finger_max_n finger_max_p track_pitch
    set half(n) 0.15
    set half(p) 0.15
    foreach device $devices {
        lassign $device name drain gate source width length type
        set widest [expr {$type eq "n" ? $finger_max_n : $finger_max_p}]
        set finger [expr {$width / [fingers $width $widest]}]
        set half($type) [expr {max($half($type), $finger / 2.0)}]
    }
    set row_y  $y
    set n_edge [expr {$y + 0.92}]
    set gap    [expr {max(1.84, 0.70 + ($tracks - 1) * $track_pitch + 0.45 \
                      - 0.92 - 2.0 * ($half(n) + $half(p)) - 0.62)}]
    set well_y [expr {$n_edge + 2.0 * $half(n) + $gap - 0.31}]
    set p_edge [expr {$well_y + 0.31 + 2.0 * $half(p)}]
    set rail_y [expr {$p_edge + 0.62}]
    return [expr {$rail_y + 0.30}]
}

# Draws one device with its left side at x and returns its right side
proc row_device {x device} {
    global row_y n_edge p_edge rail_y finger_max_n finger_max_p stubs
    lassign $device name drain gate source width length type
    if {$type eq "n"} {
        lassign [list -1 $n_edge VSS [expr {$row_y + 0.30}] ndiff ndc $finger_max_n] \
            outward edge rail rail_edge diffusion contact widest
    } else {
        lassign [list 1 $p_edge VDD $rail_y pdiff pdc $finger_max_p] \
            outward edge rail rail_edge diffusion contact widest
    }
    if {$drain eq $rail} {
        lassign [list $drain $source] outer inner
    } else {
        lassign [list $source $drain] outer inner
    }
    set routed [expr {$outer ne $rail}]

    set count  [fingers $width $widest]
    set finger [expr {$width / $count}]
    set half   [expr {max($finger, 0.30) / 2.0}]
    set centre [expr {$edge - $outward * $half}]
    set gate_x [expr {$x + 0.15}]
    set items  [list c]
    for {set k 0} {$k < $count} {incr k} { lappend items [list g $finger $length] c }
    lassign [strip h $diffusion $contact [expr {$gate_x + 0.23}] $centre $items] contacts gates end
    set inner_x [expr {$end + 0.30}]
    set outer_x [expr {$end + 0.75}]

    # Offsets from the strip's centre, outward positive
    foreach {key offset} {bar_near 0.20 bar_middle 0.28 bar_far 0.36 poly_near 0.18 poly_far 0.31 \
                          pad 0.245 via 0.645} {
        set out($key) [expr {$centre + $outward * ($half + $offset)}]
        set in($key)  [expr {$centre - $outward * ($half + $offset)}]
    }

    # Contacts to the bars, or to the rail
    foreach cx $contacts k [lsearch -all $contacts *] {
        lassign [contact_column $contact $cx $centre $finger] low high
        if {$k % 2} {
            set far $in(bar_far)
        } else {
            set far [expr {$routed ? $out(bar_far) : $rail_edge}]
        }
        span m1 [expr {$cx - 0.08}] [expr {min($low - 0.05, $far)}] [expr {$cx + 0.08}] [expr {max($high + 0.05, $far)}]
    }
    span m1 [expr {[lindex $contacts 1] - 0.08}] $in(bar_near) [expr {$inner_x + 0.105}] $in(bar_far)
    via 1 $inner_x $in(bar_middle) h v
    lappend stubs [list $inner $inner_x $in(bar_middle)]
    set right [expr {$inner_x + 0.105}]
    if {$routed} {
        span m1 [expr {[lindex $contacts 0] - 0.08}] $out(bar_near) [expr {$outer_x + 0.105}] $out(bar_far)
        via 1 $outer_x $out(bar_middle) h v
        lappend stubs [list $outer $outer_x $out(bar_middle)]
        set right [expr {$outer_x + 0.105}]
    }

    # Fingers joined by the poly bar, gate contact at its left end
    foreach finger_span $gates {
        span poly [lindex $finger_span 0] $centre [lindex $finger_span 1] $in(poly_far)
    }
    span poly [expr {$gate_x - 0.15}] $in(poly_near) [lindex $gates end 1] $in(poly_far)
    span poly [expr {$gate_x - 0.15}] [expr {$in(pad) - 0.15}] [expr {$gate_x + 0.15}] [expr {$in(pad) + 0.15}]
    span pc [expr {$gate_x - 0.08}] [expr {$in(pad) - 0.08}] [expr {$gate_x + 0.08}] [expr {$in(pad) + 0.08}]
    span m1 [expr {$gate_x - 0.105}] [expr {$in(pad) + $outward * 0.13}] [expr {$gate_x + 0.105}] $in(via)
    via 1 $gate_x $in(via)
    lappend stubs [list $gate $gate_x $in(via)]
    return $right
}

# Devices from x in the order given, each starting at or after the one
# before it and after the last of its own kind. A device moves right until
# its columns clear those of the other kind. Returns the row's right end.
proc row_devices {x devices {draw 1}} {
    global stubs placing
    set next(n) $x
    set next(p) $x
    set taken {}
    set start $x
    foreach device $devices {
        set type [lindex $device end]
        set at [expr {max($next($type), $start)}]
        set placing 1
        while 1 {
            set before [llength $stubs]
            row_device $at $device
            set columns [lrange $stubs $before end]
            set stubs [lrange $stubs 0 [expr {$before - 1}]]
            set clear 1
            foreach column $columns {
                foreach other $taken {
                    if {abs([lindex $column 1] - $other) < 0.45} { set clear 0 }
                }
            }
            if {$clear} break
            set at [expr {$at + 0.05}]
        }
        set placing [expr {!$draw}]
        set start $at
        set before [llength $stubs]
        set next($type) [expr {[row_device $at $device] + 0.20}]
        foreach column [lrange $stubs $before end] { lappend taken [lindex $column 1] }
    }
    set placing 0
    return [expr {max($next(n), $next(p))}]
}

# Sum of the nets' spans in a row of devices from x, the start net's
# reaching the row's end. The nets named in heavy count four times.
proc row_length {x devices start heavy} {
    global stubs
    set end [row_devices $x $devices 0]
    set spans [dict create $start [list $end $end]]
    foreach stub $stubs {
        lassign $stub net column
        lassign [expr {[dict exists $spans $net] ? [dict get $spans $net] : [list $column $column]}] low high
        dict set spans $net [list [expr {min($low, $column)}] [expr {max($high, $column)}]]
    }
    set stubs {}
    set total 0.0
    dict for {net span} $spans {
        set weight [expr {$net in $heavy ? 4 : 1}]
        set total [expr {$total + $weight * ([lindex $span 1] - [lindex $span 0])}]
    }
    return $total
}

# Moves single devices to other places in the row while the nets get shorter
proc row_order {x devices start heavy} {
    set best [row_length $x $devices $start $heavy]
    set count [llength $devices]
    set improved 1
    while {$improved} {
        set improved 0
        for {set from 0} {$from < $count} {incr from} {
            for {set to 0} {$to < $count} {incr to} {
                if {$to == $from} continue
                set device [lindex $devices $from]
                set trial [linsert [lreplace $devices $from $from] $to $device]
                set length [row_length $x $trial $start $heavy]
                if {$length < $best - 1e-6} {
                    set best $length
                    set devices $trial
                    set improved 1
                }
            }
        }
    }
    return $devices
}

# Devices in the order that keeps nets short, with those on the start net
# at the right end. From the right, each next device is the one that shares
# the most nets with those already placed and opens the fewest new ones.
proc by_connection {devices start} {
    set order {}
    set rest {}
    foreach device $devices {
        if {$start in [lrange $device 1 3]} { lappend order $device } else { lappend rest $device }
    }
    set placed {}
    foreach device $order {
        foreach net [lrange $device 1 3] { dict set placed $net 1 }
    }
    while {[llength $rest]} {
        set best -1
        set best_score {}
        foreach device $rest k [lsearch -all $rest *] {
            set shared 0
            set opened 0
            foreach net [lsort -unique [lrange $device 1 3]] {
                if {$net in {VDD VSS}} continue
                if {[dict exists $placed $net]} { incr shared } else { incr opened }
            }
            if {$best < 0 || $shared > [lindex $best_score 0] ||
                ($shared == [lindex $best_score 0] && $opened < [lindex $best_score 1])} {
                set best $k
                set best_score [list $shared $opened]
            }
        }
        set device [lindex $rest $best]
        lappend order $device
        set rest [lreplace $rest $best $best]
        foreach net [lrange $device 1 3] { dict set placed $net 1 }
    }
    return [lreverse $order]
}

# Rails with their ties, and the N-well, from x0 to x1
proc row_rails {x0 x1} {
    global row_y rail_y well_y
    rect m1 $x0 $row_y $x1 [expr {$row_y + 0.30}]
    rect m1 $x0 $rail_y $x1 [expr {$rail_y + 0.30}]
    rect psd [expr {$x0 + 0.1}] $row_y [expr {$x1 - 0.1}] [expr {$row_y + 0.30}]
    rect psc [expr {$x0 + 0.2}] [expr {$row_y + 0.07}] [expr {$x1 - 0.2}] [expr {$row_y + 0.23}]
    rect nsd [expr {$x0 + 0.1}] $rail_y [expr {$x1 - 0.1}] [expr {$rail_y + 0.30}]
    rect nsc [expr {$x0 + 0.2}] [expr {$rail_y + 0.07}] [expr {$x1 - 0.2}] [expr {$rail_y + 0.23}]
    rect nwell [expr {$x0 - 0.2}] $well_y [expr {$x1 + 0.2}] [expr {$rail_y + 0.61}]
}

# Metal3 tracks between the rails, one a net, spread as far apart as the
# row allows to cut their coupling, in the order of the mean heights of
# their nets' columns, and each column's Metal2 to its track. Ends lists
# {net x} points that a track must reach besides its columns. Fills
# track_y, track_low and track_high.
proc row_tracks {nets ends} {
    global stubs track_pitch track_y track_low track_high row_y rail_y
    set low   [expr {$row_y + 0.70}]
    set room  [expr {$rail_y - 0.315 - $low}]
    set pitch [expr {max($track_pitch, floor($room / max(1, [llength $nets] - 1) * 100.0) / 100.0)}]
    set slots [expr {int(floor($room / $pitch + 1e-9)) + 1}]
    if {[llength $nets] > $slots} {
        puts stderr "lr_timing_core.tcl: [llength $nets] tracks in a row of $slots"
        exit 1
    }
    foreach net $nets {
        set sum($net) 0.0
        set count($net) 0
        set track_low($net) 1e9
        set track_high($net) -1e9
    }
    foreach point [concat $stubs $ends] {
        lassign $point net x from
        if {![info exists sum($net)]} {
            puts stderr "lr_timing_core.tcl: no track for $net"
            exit 1
        }
        if {$from ne ""} {
            set sum($net) [expr {$sum($net) + $from}]
            incr count($net)
        }
        set track_low($net) [expr {min($track_low($net), $x)}]
        set track_high($net) [expr {max($track_high($net), $x)}]
    }

    # Slots in the order of the mean heights, as near to them as they go
    set ranked {}
    foreach net $nets {
        set mean [expr {$count($net) ? $sum($net) / $count($net) : $low}]
        lappend ranked [list $net $mean]
    }
    set ranked [lsort -real -index 1 $ranked]
    set last [llength $ranked]
    set slot -1
    foreach item $ranked {
        set wanted [expr {int(round(([lindex $item 1] - $low) / $pitch))}]
        set slot [expr {max($wanted, $slot + 1)}]
        lappend chosen $slot
    }
    for {set k [expr {$last - 1}]} {$k >= 0} {incr k -1} {
        set limit [expr {$k == $last - 1 ? $slots - 1 : [lindex $chosen [expr {$k + 1}]] - 1}]
        lset chosen $k [expr {min([lindex $chosen $k], $limit)}]
    }
    foreach item $ranked slot $chosen {
        set track_y([lindex $item 0]) [expr {$low + $slot * $pitch}]
    }

    # Short columns are lengthened to Metal2's minimum area
    foreach stub $stubs {
        lassign $stub net x from
        set low  [expr {min($from, $track_y($net))}]
        set high [expr {max($from, $track_y($net))}]
        set short [expr {max(0.0, 0.70 - ($high - $low)) / 2.0}]
        span m2 [expr {$x - 0.105}] [expr {$low - $short}] [expr {$x + 0.105}] [expr {$high + $short}]
        via 2 $x $track_y($net) v h
    }
    foreach net $nets {
        rect m3 [expr {$track_low($net) - 0.15}] [expr {$track_y($net) - 0.105}] \
            [expr {$track_high($net) + 0.15}] [expr {$track_y($net) + 0.105}]
    }
    set stubs {}
}

# -----------------------------------------------------------------------------
#  Schematic for LVS
# -----------------------------------------------------------------------------
# The core's netlist and its leaf cells, read afresh on every run. The
# estimated RBL wire (cparasitic) is dropped, since the drawn wire replaces it.
# A run that stops early leaves no output from an earlier run behind
file mkdir $build
file delete -force $build/lr_timing_core.gds $build/lr_timing_core.spice $build/lr_timing_core.png
set output [open $build/lr_timing_core.spice w]
puts $output "* lr_timing_core for LVS, from netlist/lr_timing_core.sp and build/cells"
foreach line [split [read_file $core] "\n"] {
    if {![regexp -nocase {^\s*x\S+\s.*\mcparasitic\M} $line]} { puts $output $line }
}
foreach cell {lr_replica_precharge lr_replica_cell lr_rm_unit lr_inv lr_trip_latch lr_sae_driver} {
    puts $output [read_file $cells/$cell.spice]
}
close $output

# =============================================================================
#  Layout
# =============================================================================
drc off
load lr_timing_core -force
select top cell
erase
set stubs {}

# -----------------------------------------------------------------------------
#  Floorplan
# -----------------------------------------------------------------------------
set unit_total   [expr {[tcl::mathop::+ {*}$unit_counts] + 2}]
set bank_x       3.0
set bank_y       10.0
set bank_end     [expr {$bank_x + $unit_total * $unit_pitch}]
set unit_length  [expr {0.74 + $unit_pull_l + $unit_pass_gates * ($unit_pass_l + 0.44)}]
set rbl_y        [expr {$bank_y + $unit_length - 0.15}]
set rwl_line     [expr {$rbl_y + 0.33}]
set column_y     [expr {$rwl_line + 0.7}]
set column_top   [expr {$column_y + $replica_cells * $cell_height}]
set rbl_bus      [list [expr {$rbl_y - 0.10}] [expr {$rbl_y + 0.10}]]

# Enable row under the EN buses
set enable_x     $bank_x
set enable_nets  {RM0 RM1 RM2 RM3 EN0 EN1 EN2 EN3}
set bus_pitch    1.00
set enable_top   [row_geometry 0 $enable_devices [llength $enable_nets]]
set enable_row_y [expr {$bank_y - 0.50 - 4 * $bus_pitch - 0.81 - $enable_top}]

# Logic row over the bank, left of the column, with RBL's devices at its
# right end. Its devices are placed now, since the column follows the row.
set logic_x       1.0
set logic_row_y   [expr {$column_y + 0.5}]
set logic_devices [row_order $logic_x [by_connection $logic_devices RBL] RBL {RBL TRIP}]
set logic_nets    [list RBL PCH_N TRIP]
foreach device $logic_devices {
    foreach net [lrange $device 1 3] {
        if {$net ni $logic_nets && $net ni {VDD VSS}} { lappend logic_nets $net }
    }
}
row_geometry $logic_row_y $logic_devices [llength $logic_nets]
set logic_end  [row_devices $logic_x $logic_devices]
set logic_link [expr {$logic_end + 0.30}]

set column_x     [expr {max($bank_end + 0.5, $logic_link + 1.0)}]
set vss_strap    [list [expr {$column_x + $column_pitch + 0.2}] [expr {$column_x + $column_pitch + 0.6}]]
set vdd_strap    [list [expr {$column_x + $column_pitch + 0.9}] [expr {$column_x + $column_pitch + 1.3}]]
set rbl_x        [expr {$column_x + 0.47}]

# =============================================================================
#  Pull-down bank
# =============================================================================
# One row, one orientation. Each unit is a vertical strip: VSS contact, EN
# gate, then contact-sized spaces between the RWL gates, RBL contact. The
# end units are dummies with a cut in every space and every terminal on
# VSS, so LVS drops them.
set unit_items  [list c [list g $unit_pull_w $unit_pull_l]]
set dummy_items [list c [list g $unit_pull_w $unit_pull_l]]
for {set k 0} {$k < $unit_pass_gates} {incr k} {
    lappend unit_items m [list g $unit_pass_w $unit_pass_l]
    lappend dummy_items {m 1} [list g $unit_pass_w $unit_pass_l]
}
lappend unit_items c
lappend dummy_items c

# Enable of each unit, in order: dummy, always-on, weights 1, 2, 4, 8, dummy
set enables {VSS}
foreach name {VDD EN0 EN1 EN2 EN3} count $unit_counts {
    for {set k 0} {$k < $count} {incr k} { lappend enables $name }
}
lappend enables VSS

# EN buses on Metal3 under the bank, always-on unit's VDD first. They are
# 1 um apart because all four switch together when RM moves, and closer
# buses slowed the enables' settling through their coupling.
set bus_names {VDD EN0 EN1 EN2 EN3}
foreach name $bus_names k {0 1 2 3 4} {
    set top [expr {$bank_y - 0.50 - $bus_pitch * $k}]
    set bus_y($name) [expr {$top - 0.105}]
    set bank_stubs($name) {}
}
rect m3 $bank_x [expr {$bus_y(VDD) - 0.105}] [lindex $vdd_strap 1] [expr {$bus_y(VDD) + 0.105}]

set rwl_gates {}
for {set unit 0} {$unit < $unit_total} {incr unit} {
    set x [expr {$bank_x + 0.55 + $unit * $unit_pitch}]
    set dummy [expr {$unit == 0 || $unit == $unit_total - 1}]
    set result [strip v ndiff ndc $bank_y $x [expr {$dummy ? $dummy_items : $unit_items}]]
    lassign $result contacts gates
    set vss_y [lindex $contacts 0]
    set mids [lrange $contacts 1 end-1]
    lassign [lindex $gates 0] en_low en_high
    set rwl_gates [lrange $gates 1 end]
    set rwl_high [lindex $gates end 1]
    set edge [expr {$x + $unit_pull_w / 2.0}]

    # VSS contact to the rail
    rect m1 [expr {$x - 0.08}] [expr {$bank_y - 0.30}] [expr {$x + 0.08}] [expr {$vss_y + 0.13}]

    # EN gate out to its poly contact on the right
    set en_y [expr {($en_low + $en_high) / 2.0}]
    set pad_x [expr {$edge + 0.07}]
    rect poly $x $en_low [expr {$pad_x + 0.15}] $en_high

    if {$dummy} {
        # Both gates joined beside the strip and tied to VSS with the contacts
        set tie_x [expr {$edge + 0.255}]
        foreach gate $rwl_gates {
            rect poly $x [lindex $gate 0] [expr {$tie_x + 0.15}] [lindex $gate 1]
        }
        rect poly [expr {$tie_x - 0.15}] $en_low [expr {$tie_x + 0.15}] $rwl_high
        set mid_y [lindex $mids 0]
        rect pc [expr {$tie_x - 0.08}] [expr {$mid_y - 0.08}] [expr {$tie_x + 0.08}] [expr {$mid_y + 0.08}]
        rect m1 [expr {$x - 0.08}] [expr {$bank_y - 0.30}] [expr {$x + 0.08}] [expr {$rbl_y + 0.13}]
        rect m1 $x [expr {$mid_y - 0.08}] [expr {$tie_x + 0.13}] [expr {$mid_y + 0.08}]
        continue
    }

    rect poly [expr {$pad_x}] [expr {$en_y - 0.15}] [expr {$pad_x + 0.30}] [expr {$en_y + 0.15}]
    set cut_x [expr {$pad_x + 0.15}]
    rect pc [expr {$cut_x - 0.08}] [expr {$en_y - 0.08}] [expr {$cut_x + 0.08}] [expr {$en_y + 0.08}]
    via 1 $cut_x $en_y
    rect m1 [expr {$cut_x - 0.105}] [expr {$en_y - 0.23}] [expr {$cut_x + 0.105}] [expr {$en_y + 0.23}]
    set name [lindex $enables $unit]
    rect m2 [expr {$cut_x - 0.1}] [expr {$bus_y($name) - 0.145}] [expr {$cut_x + 0.1}] $en_y
    via 2 $cut_x $bus_y($name) v h
    lappend bank_stubs($name) $cut_x

    # RBL contact up to the bus
    rect m1 [expr {$x - 0.16}] [expr {$rbl_y - 0.15}] [expr {$x + 0.16}] [expr {$rbl_y + 0.15}]
    via 1 $x [expr {([lindex $rbl_bus 0] + [lindex $rbl_bus 1]) / 2.0}] v h

    # Substrate tie in the gap
    set tie_x [expr {$x + $unit_pitch / 2.0}]
    rect psd [expr {$tie_x - 0.15}] [expr {$bank_y - 0.85}] [expr {$tie_x + 0.15}] [expr {$bank_y - 0.05}]
    rect psc [expr {$tie_x - 0.08}] [expr {$bank_y - 0.28}] [expr {$tie_x + 0.08}] [expr {$bank_y - 0.12}]
}

# RWL poly lines across the active units, joined and contacted in the gap
# after the first one
set first_x [expr {$bank_x + 0.55 + $unit_pitch}]
set last_x  [expr {$bank_x + 0.55 + ($unit_total - 2) * $unit_pitch}]
foreach gate $rwl_gates {
    rect poly [expr {$first_x - 0.34}] [lindex $gate 0] [expr {$last_x + 0.34}] [lindex $gate 1]
}
set rwl_low  [lindex $rwl_gates 0 0]
set rwl_y    [expr {($rwl_low + $rwl_high) / 2.0}]
set rwl_x    [expr {$first_x + $unit_pitch / 2.0}]
rect poly [expr {$rwl_x - 0.15}] [expr {min($rwl_low, $rwl_y - 0.15)}] [expr {$rwl_x + 0.15}] [expr {max($rwl_high, $rwl_y + 0.15)}]
rect pc [expr {$rwl_x - 0.08}] [expr {$rwl_y - 0.08}] [expr {$rwl_x + 0.08}] [expr {$rwl_y + 0.08}]
rect m1 [expr {$rwl_x - 0.08}] [expr {$rwl_y - 0.13}] [expr {$rwl_x + 0.08}] [expr {$rwl_line + 0.16}]
rect m1 0.2 $rwl_line [expr {$rwl_x + 0.08}] [expr {$rwl_line + 0.16}]
port_label RWL m1 0.2 $rwl_line 0.5 [expr {$rwl_line + 0.16}]

# Bank VSS rail and RBL bus
rect m1 [expr {$bank_x - 0.4}] [expr {$bank_y - 0.30}] [lindex $vss_strap 1] $bank_y
rect m2 2.0 [lindex $rbl_bus 0] [expr {$column_x + 0.57}] [lindex $rbl_bus 1]

# =============================================================================
#  Replica column
# =============================================================================
# Cells are 2.40 um wide. Each holds the array's pass gate alone, both ends
# on RBL and its wordline tied to VSS, over a VSS rail with its tie.
proc replica_cell {x y} {
    global vss_strap pass_w pass_l rbl_x
    set a [expr {$x + 0.105}]

    # Pass gate under RBL
    lassign [strip v ndiff ndc [expr {$y + 0.50}] $rbl_x [list c [list g $pass_w $pass_l] c]] contacts gates
    foreach centre $contacts {
        rect m1 [expr {$rbl_x - 0.16}] [expr {$centre - 0.15}] [expr {$rbl_x + 0.16}] [expr {$centre + 0.15}]
        via 1 $rbl_x $centre
    }

    # Wordline across the cell, tied to the rail in the middle
    lassign [lindex $gates 0] low high
    set middle [expr {($low + $high) / 2.0}]
    rect poly [expr {$a + 0.085}] $low [expr {$a + 2.095}] $high
    rect poly [expr {$a + 0.94}] [expr {$middle - 0.15}] [expr {$a + 1.24}] [expr {$middle + 0.15}]
    rect pc [expr {$a + 1.01}] [expr {$middle - 0.08}] [expr {$a + 1.17}] [expr {$middle + 0.08}]
    rect m1 [expr {$a + 1.01}] $y [expr {$a + 1.17}] [expr {$middle + 0.13}]

    # VSS rail with its tie
    rect m1 $x $y [lindex $vss_strap 1] [expr {$y + 0.30}]
    rect psd [expr {$a + 0.69}] $y [expr {$a + 1.49}] [expr {$y + 0.30}]
    rect psc [expr {$a + 1.01}] [expr {$y + 0.07}] [expr {$a + 1.17}] [expr {$y + 0.23}]
    via 1 [expr {([lindex $vss_strap 0] + [lindex $vss_strap 1]) / 2.0}] [expr {$y + 0.15}] h v
}

for {set k 0} {$k < $replica_cells} {incr k} {
    replica_cell $column_x [expr {$column_y + $k * $cell_height}]
}

# RBL from the bank's bus to the top of the column
rect m2 [expr {$rbl_x - 0.105}] [lindex $rbl_bus 0] [expr {$rbl_x + 0.105}] $column_top
box values [snapped [expr {$rbl_x - 0.10}]] [snapped $column_y] [snapped [expr {$rbl_x + 0.10}]] \
    [snapped [expr {$column_y + 0.30}]]
label RBL c m2

# =============================================================================
#  Logic row: RBL precharge, trip latch and SAE driver
# =============================================================================
row_rails $logic_x $logic_end
row_tracks $logic_nets [list [list RBL $rbl_x]]
via 2 $rbl_x $track_y(RBL) v h
foreach name {PCH_N TRIP SAE} {
    set y $track_y($name)
    port_label $name m3 [expr {$track_high($name) - 0.15}] [expr {$y - 0.105}] \
        [expr {$track_high($name) + 0.15}] [expr {$y + 0.105}]
}

# Rails to the straps on Metal3, across the column
foreach strap [list $vss_strap $vdd_strap] y [list [expr {$row_y + 0.15}] [expr {$rail_y + 0.15}]] {
    set x [expr {([lindex $strap 0] + [lindex $strap 1]) / 2.0}]
    rect m1 $logic_end [expr {$y - 0.15}] [expr {$logic_link + 0.15}] [expr {$y + 0.15}]
    via 1 $logic_link $y h h
    rect m2 [expr {$logic_link - 0.2}] [expr {$y - 0.2}] [expr {$logic_link + 0.2}] [expr {$y + 0.2}]
    via 2 $logic_link $y h h
    rect m3 $logic_link [expr {$y - 0.105}] $x [expr {$y + 0.105}]
    via 2 $x $y v h
}

# =============================================================================
#  Enable row
# =============================================================================
# Own inverters from RM to EN. Each output climbs on Metal2 to its bus at
# the free column nearest its inverter, clear of the row's columns and of
# the bank's, and each bus ends at its last unit.
row_geometry $enable_row_y $enable_devices [llength $enable_nets]
set enable_end [row_devices [expr {$enable_x + 0.30}] $enable_devices]
row_rails [expr {$enable_x - 0.30}] $enable_end

set taken {}
foreach stub $stubs { lappend taken [lindex $stub 1] }
foreach name {EN0 EN1 EN2 EN3} {
    set blocked $taken
    foreach other {VDD EN0 EN1 EN2 EN3} { lappend blocked {*}$bank_stubs($other) }
    set columns {}
    foreach stub $stubs {
        if {[lindex $stub 0] eq $name} { lappend columns [lindex $stub 1] }
    }
    set wanted [expr {[tcl::mathop::+ {*}$columns] / [llength $columns]}]
    for {set k 0} {1} {incr k} {
        set x [expr {$wanted + ($k % 2 ? 1 : -1) * ($k + 1) / 2 * 0.05}]
        set clear 1
        foreach other $blocked {
            if {abs($x - $other) < 0.45} { set clear 0 }
        }
        if {$clear} break
    }
    set link_x($name) $x
    lappend taken $x
}

set ends {}
foreach name {EN0 EN1 EN2 EN3} { lappend ends [list $name $link_x($name)] }
row_tracks $enable_nets $ends
foreach name {EN0 EN1 EN2 EN3} {
    set x $link_x($name)
    via 2 $x $track_y($name) v h
    rect m2 [expr {$x - 0.105}] $track_y($name) [expr {$x + 0.105}] $bus_y($name)
    via 2 $x $bus_y($name) v h
    set ends [concat $x $bank_stubs($name)]
    rect m3 [expr {[tcl::mathfunc::min {*}$ends] - 0.15}] [expr {$bus_y($name) - 0.105}] \
        [expr {[tcl::mathfunc::max {*}$ends] + 0.15}] [expr {$bus_y($name) + 0.105}]
    label $name c m3
}
foreach name {RM0 RM1 RM2 RM3} {
    set y $track_y($name)
    port_label $name m3 [expr {$track_low($name) - 0.15}] [expr {$y - 0.105}] \
        [expr {$track_low($name) + 0.15}] [expr {$y + 0.105}]
}

# Rails to the straps
rect m1 $enable_end $row_y [lindex $vss_strap 1] [expr {$row_y + 0.30}]
rect m1 $enable_end $rail_y [lindex $vdd_strap 1] [expr {$rail_y + 0.30}]
foreach strap [list $vss_strap $vdd_strap] y [list [expr {$row_y + 0.15}] [expr {$rail_y + 0.15}]] {
    via 1 [expr {([lindex $strap 0] + [lindex $strap 1]) / 2.0}] $y h v
}

# =============================================================================
#  RBL load capacitor
# =============================================================================
# Top plate on RBL through a stack at the bus's left end, bottom plate on VSS
# through Metal4 to the logic row's VSS link
set cap_x 1.5
set cap_y [expr {$logic_row_y - 0.15}]
rect m5 $cap_x $cap_y [expr {$cap_x + $load_cap_w + 2.1}] [expr {$cap_y + $load_cap_l + 1.2}]
rect mimcap [expr {$cap_x + 0.6}] [expr {$cap_y + 0.6}] [expr {$cap_x + 0.6 + $load_cap_w}] [expr {$cap_y + 0.6 + $load_cap_l}]
rect mimcc [expr {$cap_x + 1.0}] [expr {$cap_y + 1.0}] [expr {$cap_x + 0.2 + $load_cap_w}] [expr {$cap_y + 0.2 + $load_cap_l}]
rect m6 [expr {$cap_x + 0.6}] [expr {$cap_y + 0.6}] [expr {$cap_x + 0.6 + $load_cap_w}] [expr {$cap_y + 0.6 + $load_cap_l}]

set stack_x 2.2
set stack_y [expr {([lindex $rbl_bus 0] + [lindex $rbl_bus 1]) / 2.0}]
via 2 $stack_x $stack_y h h
via 3 $stack_x $stack_y
via 4 $stack_x $stack_y
rect m3 [expr {$stack_x - 0.23}] [expr {$stack_y - 0.23}] [expr {$stack_x + 0.23}] [expr {$stack_y + 0.23}]
rect m4 [expr {$stack_x - 0.23}] [expr {$stack_y - 0.23}] [expr {$stack_x + 0.23}] [expr {$stack_y + 0.23}]
rect m5 [expr {$stack_x - 0.36}] [expr {$stack_y - 0.36}] [expr {$stack_x + 0.36}] [expr {$stack_y + 0.36}]
rect v5 [expr {$stack_x - 0.31}] [expr {$stack_y - 0.31}] [expr {$stack_x + 0.31}] [expr {$stack_y + 0.31}]
rect m6 [expr {$stack_x - 0.82}] [expr {$stack_y - 0.82}] [expr {$stack_x + 0.82}] [expr {$cap_y + 0.6 + $load_cap_l}]
rect m6 [expr {$stack_x - 0.82}] [expr {$cap_y + 0.6}] [expr {$cap_x + 0.6 + $load_cap_w}] [expr {$cap_y + 0.6 + $load_cap_l}]

set ground_x [expr {$cap_x + $load_cap_w + 1.7}]
set ground_y [expr {$logic_row_y + 0.15}]
set drop_x   [expr {[lindex $vss_strap 0] - 0.6}]
via 4 $ground_x $ground_y h h
rect m4 $ground_x [expr {$ground_y - 0.1}] $drop_x [expr {$ground_y + 0.1}]
via 3 $drop_x $ground_y h h

# =============================================================================
#  Supplies
# =============================================================================
rect m2 [lindex $vss_strap 0] $enable_row_y [lindex $vss_strap 1] [expr {$column_top + 0.2}]
rect m2 [lindex $vdd_strap 0] $enable_row_y [lindex $vdd_strap 1] [expr {$column_top + 0.2}]
via 1 [expr {([lindex $vss_strap 0] + [lindex $vss_strap 1]) / 2.0}] [expr {$bank_y - 0.15}] h v
via 2 [expr {([lindex $vdd_strap 0] + [lindex $vdd_strap 1]) / 2.0}] $bus_y(VDD) v h
port_label VSS m2 [lindex $vss_strap 0] [expr {$column_top - 0.4}] [lindex $vss_strap 1] [expr {$column_top + 0.2}]
port_label VDD m2 [lindex $vdd_strap 0] [expr {$column_top - 0.4}] [lindex $vdd_strap 1] [expr {$column_top + 0.2}]

# =============================================================================
#  Output
# =============================================================================
select top cell
drc on
drc check
drc catchup
puts "magic_drc_errors = [drc list count total]"
gds write $build/lr_timing_core.gds

# Picture for the README, copied to doc/ by make picture
if {[catch {exec klayout -zz -r $root/layout/render_png.py -rd gds=$build/lr_timing_core.gds \
        -rd png=$build/lr_timing_core.png} problem]} {
    puts stderr "lr_timing_core.tcl: no picture: $problem"
}
quit -noprompt
