# =============================================================================
#  lr_timing_core.tcl            timing core drawn in Magic
# =============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/lr_timing_core.tcl

set root  [pwd]
set build $root/build/layout
set cells $root/build/cells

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

# Devices of a leaf cell as {name drain gate source width length}
proc devices {path} {
    set result {}
    foreach line [spice_lines $path] {
        lassign $line name drain gate source
        lappend result [list $name $drain $gate $source [size $line w] [size $line l]]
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

# Units on VDD (always on), EN0, EN1, EN2 and EN3, and the replica cells
set unit_counts     {0 0 0 0 0}
set replica_cells   0
set precharge_count 0
foreach line [spice_lines $root/netlist/lr_timing_core.sp] {
    if {[lindex $line end] eq "lr_rm_unit"} {
        set index [lsearch {VDD EN0 EN1 EN2 EN3} [lindex $line 3]]
        lset unit_counts $index [expr {[lindex $unit_counts $index] + 1}]
    }
    if {[lindex $line end] eq "lr_replica_cell"} { incr replica_cells }
    if {[lindex $line end] eq "lr_precharge"} { incr precharge_count }
    if {[lsearch $line cap_cmim] >= 0} {
        set load_cap_w [size $line w]
        set load_cap_l [size $line l]
    }
}

# RBL precharge pair and equaliser
foreach device [devices $cells/lr_precharge.spice] {
    lassign $device name drain gate source width
    if {$source eq "VDD"} { set precharge_w $width } else { set equaliser_w $width }
}

# SAE driver stages {PMOS w, NMOS w, l}, in the order of the netlist
set sae_stages {}
set outputs {}
foreach device [devices $cells/lr_sae_driver.spice] {
    lassign $device name drain gate source width length
    set index [lsearch $outputs $drain]
    if {$index < 0} {
        lappend outputs $drain
        lappend sae_stages [list 0 0 $length]
        set index end
    }
    lset sae_stages $index [expr {$source eq "VDD" ? 0 : 1}] $width
}

# Enable inverters are sg13g2_inv_1
set enable_inverter {1.12 0.74 0.13}

# The replica cell is drawn by hand at these sizes, so a change stops here
set cell_drawn {0.2 0.13 0.15 0.5 0.32 0.13 0.15 0.5 0.32 0.13 0.2 0.13}
set cell_sizes {}
foreach device [devices $cells/lr_replica_cell.spice] {
    lappend cell_sizes {*}[lrange $device 4 5]
}
if {$cell_sizes != $cell_drawn} {
    puts stderr "lr_timing_core.tcl: lr_replica_cell is {$cell_sizes}, drawn as {$cell_drawn}"
    exit 1
}

# -----------------------------------------------------------------------------
#  Layout rules and pitches (um)
# -----------------------------------------------------------------------------
set column_pitch       2.40
set cell_height        3.85
set unit_pitch         1.10
# Widest finger in an inverter row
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

proc rect {type x0 y0 x1 y1} {
    box values [snapped $x0] [snapped $y0] [snapped $x1] [snapped $y1]
    paint $type
}

# Poly contact centred on (x, y), with Metal1 past it left and right
proc poly_contact {x y} {
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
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

# Width of an inverter of the given sizes
proc inverter_width {pmos_w nmos_w length} {
    global finger_max_n finger_max_p
    set count [expr {max([fingers $nmos_w $finger_max_n], [fingers $pmos_w $finger_max_p])}]
    return [expr {0.30 + (0.44 + $length) * $count}]
}

# Contact region that carries more than one cut along its width
proc contact_column {type x centre width} {
    set height [expr {max(0.16, $width - 0.14)}]
    rect $type [expr {$x - 0.08}] [expr {$centre - $height / 2.0}] \
        [expr {$x + 0.08}] [expr {$centre + $height / 2.0}]
    return [list [expr {$centre - $height / 2.0}] [expr {$centre + $height / 2.0}]]
}

# -----------------------------------------------------------------------------
#  Schematic for LVS
# -----------------------------------------------------------------------------
# The core's netlist and its leaf cells, read afresh on every run. The
# estimated RBL wire (cparasitic) is dropped, since the drawn wire replaces it.
file mkdir $build
set output [open $build/lr_timing_core.spice w]
puts $output "* lr_timing_core for LVS, from netlist/lr_timing_core.sp and build/cells"
foreach line [split [read_file $root/netlist/lr_timing_core.sp] "\n"] {
    if {![regexp -nocase {^\s*x\S+\s.*\mcparasitic\M} $line]} { puts $output $line }
}
foreach cell {lr_precharge lr_replica_cell lr_rm_unit lr_sae_driver} {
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

# -----------------------------------------------------------------------------
#  Floorplan
# -----------------------------------------------------------------------------
set unit_total   [expr {[tcl::mathop::+ {*}$unit_counts] + 2}]
set bank_x       3.0
set bank_y       10.0
set bank_end     [expr {$bank_x + $unit_total * $unit_pitch}]
set sae_width    1.0
foreach stage $sae_stages {
    set sae_width [expr {$sae_width + [inverter_width {*}$stage] + 0.6}]
}
set column_x     [expr {max($bank_end + 0.5, 1.6 + $sae_width)}]
set unit_length  [expr {0.74 + $unit_pull_l + $unit_pass_gates * ($unit_pass_l + 0.44)}]
set rbl_y        [expr {$bank_y + $unit_length - 0.15}]
set rwl_line     [expr {$rbl_y + 0.33}]
set column_y     [expr {$rwl_line + 0.7}]
set column_top   [expr {$column_y + $replica_cells * $cell_height}]
set enable_row_y [expr {$bank_y - 7.5}]
set vss_strap    [list [expr {$column_x + $column_pitch + 0.2}] [expr {$column_x + $column_pitch + 0.6}]]
set vdd_strap    [list [expr {$column_x + $column_pitch + 0.9}] [expr {$column_x + $column_pitch + 1.3}]]
set rbl_bus      [list [expr {$rbl_y - 0.10}] [expr {$rbl_y + 0.10}]]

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

# EN buses on Metal3 under the bank, always-on unit's VDD first
set bus_names {VDD EN0 EN1 EN2 EN3}
foreach name $bus_names k {0 1 2 3 4} {
    set top [expr {$bank_y - 0.50 - 0.44 * $k}]
    set bus_y($name) [expr {$top - 0.105}]
    set right [expr {$name eq "VDD" ? [lindex $vdd_strap 1] : $bank_end}]
    rect m3 [expr {$bank_x}] [expr {$top - 0.21}] $right $top
}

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
# Cells are 2.40 um wide. Two NMOS rows hold the pass gates (branches below,
# wordline tied to VSS) and the pull-downs; the pull-ups sit in an N-well row
# above. RBL and RBLB run on Metal2.
proc replica_cell {x y} {
    global vss_strap vdd_strap column_pitch
    set a [expr {$x + 0.105}]

    # Pull-down row: Q, gate L, VSS, gate R, QB
    rect ndiff [expr {$a + 0.215}] [expr {$y + 1.36}] [expr {$a + 1.965}] [expr {$y + 1.68}]
    foreach cx {0.365 1.09 1.815} {
        rect ndc [expr {$a + $cx - 0.08}] [expr {$y + 1.44}] [expr {$a + $cx + 0.08}] [expr {$y + 1.60}]
    }

    # Pass-gate branches and their contacts on RBL and RBLB
    foreach cx {0.365 1.815} {
        rect ndiff [expr {$a + $cx - 0.10}] [expr {$y + 0.80}] [expr {$a + $cx + 0.10}] [expr {$y + 1.36}]
        rect ndiff [expr {$a + $cx - 0.15}] [expr {$y + 0.50}] [expr {$a + $cx + 0.15}] [expr {$y + 0.80}]
        rect ndc [expr {$a + $cx - 0.08}] [expr {$y + 0.57}] [expr {$a + $cx + 0.08}] [expr {$y + 0.73}]
        rect m1 [expr {$a + $cx - 0.15}] [expr {$y + 0.48}] [expr {$a + $cx + 0.15}] [expr {$y + 0.80}]
        via 1 [expr {$a + $cx}] [expr {$y + 0.65}]
    }

    # Wordline, tied to VSS in the middle
    rect poly [expr {$a + 0.085}] [expr {$y + 0.87}] [expr {$a + 2.095}] [expr {$y + 1.00}]
    rect poly [expr {$a + 0.94}] [expr {$y + 0.785}] [expr {$a + 1.24}] [expr {$y + 1.085}]
    rect pc [expr {$a + 1.01}] [expr {$y + 0.855}] [expr {$a + 1.17}] [expr {$y + 1.015}]

    # Pull-up row in the N-well: Q, gate L, VDD, gate R, QB
    foreach piece {{0 0.30 0.15} {0.30 0.94 0.075} {0.94 1.24 0.15} {1.24 1.88 0.075} {1.88 2.18 0.15}} {
        lassign $piece from to half
        rect pdiff [expr {$a + $from}] [expr {$y + 2.63 - $half}] [expr {$a + $to}] [expr {$y + 2.63 + $half}]
    }
    foreach cx {0.15 1.09 2.03} {
        rect pdc [expr {$a + $cx - 0.08}] [expr {$y + 2.55}] [expr {$a + $cx + 0.08}] [expr {$y + 2.71}]
    }
    rect nwell [expr {$x - 0.3}] [expr {$y + 2.17}] [expr {$x + $column_pitch + 0.3}] [expr {$y + 3.60}]

    # Inverter gates: narrow over the pull-down, wide over the pull-up
    foreach {narrow wide} {0.555 0.37 1.495 1.31} {
        rect poly [expr {$a + $narrow}] [expr {$y + 1.18}] [expr {$a + $narrow + 0.13}] [expr {$y + 2.40}]
        rect poly [expr {$a + $wide}] [expr {$y + 2.375}] [expr {$a + $wide + 0.50}] [expr {$y + 2.885}]
    }
    rect poly [expr {$a + 0.47}] [expr {$y + 1.75}] [expr {$a + 0.77}] [expr {$y + 2.05}]
    rect pc [expr {$a + 0.54}] [expr {$y + 1.82}] [expr {$a + 0.70}] [expr {$y + 1.98}]
    rect poly [expr {$a + 1.41}] [expr {$y + 2.09}] [expr {$a + 1.71}] [expr {$y + 2.39}]
    rect pc [expr {$a + 1.48}] [expr {$y + 2.16}] [expr {$a + 1.64}] [expr {$y + 2.32}]

    # Q: both drains, and the right gate through the upper run
    rect m1 [expr {$a + 0.07}] [expr {$y + 1.44}] [expr {$a + 0.495}] [expr {$y + 1.60}]
    rect m1 [expr {$a + 0.07}] [expr {$y + 1.44}] [expr {$a + 0.23}] [expr {$y + 2.76}]
    rect m1 [expr {$a + 0.07}] [expr {$y + 2.16}] [expr {$a + 1.69}] [expr {$y + 2.32}]

    # QB: both drains, and the left gate through the lower run
    rect m1 [expr {$a + 1.685}] [expr {$y + 1.44}] [expr {$a + 2.11}] [expr {$y + 1.60}]
    rect m1 [expr {$a + 1.95}] [expr {$y + 1.44}] [expr {$a + 2.11}] [expr {$y + 2.76}]
    rect m1 [expr {$a + 0.49}] [expr {$y + 1.82}] [expr {$a + 2.11}] [expr {$y + 1.98}]

    # VSS rail with its tie, and the source and wordline contacts on it
    rect m1 $x $y [lindex $vss_strap 1] [expr {$y + 0.30}]
    rect m1 [expr {$a + 0.96}] [expr {$y + 1.44}] [expr {$a + 1.22}] [expr {$y + 1.60}]
    rect m1 [expr {$a + 1.01}] $y [expr {$a + 1.17}] [expr {$y + 1.60}]
    rect psd [expr {$a + 0.69}] $y [expr {$a + 1.49}] [expr {$y + 0.30}]
    rect psc [expr {$a + 1.01}] [expr {$y + 0.07}] [expr {$a + 1.17}] [expr {$y + 0.23}]
    via 1 [expr {([lindex $vss_strap 0] + [lindex $vss_strap 1]) / 2.0}] [expr {$y + 0.15}] h v

    # VDD rail with its N-well tie
    rect m1 [expr {$a + 1.01}] [expr {$y + 2.50}] [expr {$a + 1.17}] [expr {$y + 3.34}]
    rect m1 $x [expr {$y + 3.04}] [lindex $vdd_strap 1] [expr {$y + 3.34}]
    rect nsd [expr {$a + 0.40}] [expr {$y + 3.04}] [expr {$a + 0.84}] [expr {$y + 3.34}]
    rect nsc [expr {$a + 0.54}] [expr {$y + 3.11}] [expr {$a + 0.70}] [expr {$y + 3.27}]
    via 1 [expr {([lindex $vdd_strap 0] + [lindex $vdd_strap 1]) / 2.0}] [expr {$y + 3.19}] h v
}

# The storage nodes are labelled with the schematic's names, because the
# cells are symmetric and LVS alone can't tell Q from QB for the benches' .ic
for {set k 0} {$k < $replica_cells} {incr k} {
    set y [expr {$column_y + $k * $cell_height}]
    replica_cell $column_x $y
    set a [expr {$column_x + 0.105}]
    box values [snapped [expr {$a + 0.07}]] [snapped [expr {$y + 2.16}]] \
        [snapped [expr {$a + 0.23}]] [snapped [expr {$y + 2.32}]]
    label xrl${k}_q c m1
    box values [snapped [expr {$a + 1.95}]] [snapped [expr {$y + 1.82}]] \
        [snapped [expr {$a + 2.11}]] [snapped [expr {$y + 1.98}]]
    label xrl${k}_qb c m1
}

# -----------------------------------------------------------------------------
#  RBL precharge
# -----------------------------------------------------------------------------
# Each cell has the precharge pair below and the equaliser above, gates
# joined by a poly bar between them and contacted beside the strips. The
# cells are stacked above the column.
set a [expr {$column_x + 0.105}]
set precharge_pitch [expr {$precharge_w + 0.27 + $equaliser_w + 0.30}]
set precharge_top   [expr {$column_top + 0.30 + $precharge_count * $precharge_pitch}]
set pch_x           [expr {$column_x + $column_pitch + 1.5}]

for {set k 0} {$k < $precharge_count} {incr k} {
    set low_centre  [expr {$column_top + 0.30 + $k * $precharge_pitch + $precharge_w / 2.0}]
    set high_centre [expr {$low_centre + $precharge_w / 2.0 + 0.27 + $equaliser_w / 2.0}]
    set bar_low     [expr {$low_centre + $precharge_w / 2.0 + 0.07}]
    lassign [strip h pdiff pdc [expr {$a + 0.215}] $low_centre \
        [list c [list g $precharge_w 0.13] {c 0.155 0.155} [list g $precharge_w 0.13] c]] low_contacts low_gates
    lassign [strip h pdiff pdc [expr {$a + 0.215}] $high_centre \
        [list {c 0 0.44} [list g $equaliser_w 0.13] {c 0.44 0}]] high_contacts high_gates
    set bar_right [expr {$a + 2.5}]
    rect poly [lindex $low_gates 0 0] $bar_low $bar_right [expr {$bar_low + 0.13}]
    foreach gate $low_gates {
        rect poly [lindex $gate 0] $low_centre [lindex $gate 1] [expr {$bar_low + 0.13}]
    }
    rect poly [lindex $high_gates 0 0] $bar_low [lindex $high_gates 0 1] $high_centre
    set pch_y [expr {$bar_low + 0.065}]
    rect poly [expr {$bar_right - 0.30}] [expr {$pch_y - 0.15}] $bar_right [expr {$pch_y + 0.15}]
    poly_contact [expr {$bar_right - 0.15}] $pch_y
    rect m1 [expr {$bar_right - 0.15}] [expr {$pch_y - 0.08}] [expr {$pch_x + 0.08}] [expr {$pch_y + 0.08}]
    if {$k == 0} { set pch_low [expr {$pch_y - 0.08}] }

    # Drains on RBL and RBLB
    foreach index {0 2} {
        set x [lindex $low_contacts $index]
        contact_column pdc $x $low_centre $precharge_w
        via 1 $x $low_centre
    }
    contact_column pdc [lindex $low_contacts 1] $low_centre $precharge_w
}

# Drains to RBL and RBLB, sources down to the last cell's VDD rail, gates
# joined on the right
foreach x [list [expr {$a + 0.365}] [expr {$a + 1.815}]] {
    rect m1 [expr {$x - 0.1}] [expr {$column_top + 0.25}] [expr {$x + 0.1}] [expr {$precharge_top - 0.17}]
}
rect m1 [expr {$a + 1.01}] [expr {$column_top - 0.79}] [expr {$a + 1.17}] [expr {$precharge_top - 0.25}]
rect m1 [expr {$pch_x - 0.08}] $pch_low [expr {$pch_x + 0.08}] [expr {$pch_y + 0.08}]
port_label PCH_N m1 [expr {$pch_x - 0.08}] $pch_low [expr {$pch_x + 0.08}] [expr {$pch_low + 0.16}]
rect nwell [expr {$column_x - 0.3}] [expr {$column_top - 0.5}] [expr {$column_x + $column_pitch + 0.3}] \
    [expr {$precharge_top + 0.01}]

# RBL down to the bank, RBLB over the column only
rect m2 [expr {$a + 0.265}] [lindex $rbl_bus 0] [expr {$a + 0.465}] [expr {$precharge_top + 0.2}]
rect m2 [expr {$a + 1.715}] $column_y [expr {$a + 1.915}] [expr {$precharge_top + 0.2}]

# =============================================================================
#  Inverter rows: SAE driver and enable inverters
# =============================================================================
# NMOS below, PMOS in the N-well above, gates across both and joined by a
# poly bar in the gap, input contact on the left. Wide devices are split
# into fingers; LVS merges them.
proc set_row {y} {
    global row_y n_centre p_centre rail_y bar_y drain_bar finger_max_p
    set row_y     $y
    set n_centre  [expr {$y + 0.95}]
    set p_centre  [expr {$y + 2.10 + $finger_max_p / 2.0}]
    set rail_y    [expr {$y + 2.43 + $finger_max_p}]
    set bar_y     [expr {$y + 1.70}]
    set drain_bar [expr {$y + 1.46}]
}

# Rails with their ties, and the N-well, from x0 to x1
proc row_rails {x0 x1} {
    global row_y rail_y p_centre finger_max_p
    rect m1 $x0 $row_y $x1 [expr {$row_y + 0.30}]
    rect m1 $x0 $rail_y $x1 [expr {$rail_y + 0.30}]
    rect psd [expr {$x0 + 0.1}] $row_y [expr {$x1 - 0.1}] [expr {$row_y + 0.30}]
    rect psc [expr {$x0 + 0.2}] [expr {$row_y + 0.07}] [expr {$x1 - 0.2}] [expr {$row_y + 0.23}]
    rect nsd [expr {$x0 + 0.1}] $rail_y [expr {$x1 - 0.1}] [expr {$rail_y + 0.30}]
    rect nsc [expr {$x0 + 0.2}] [expr {$rail_y + 0.07}] [expr {$x1 - 0.2}] [expr {$rail_y + 0.23}]
    rect nwell [expr {$x0 - 0.2}] [expr {$p_centre - $finger_max_p / 2.0 - 0.31}] \
        [expr {$x1 + 0.2}] [expr {$rail_y + 0.54}]
}



proc inverter {x pmos_w nmos_w length} {
    global n_centre p_centre bar_y drain_bar row_y rail_y finger_max_n finger_max_p
    set n_fingers [fingers $nmos_w $finger_max_n]
    set p_fingers [fingers $pmos_w $finger_max_p]
    set wp [expr {$pmos_w / $p_fingers}]
    set wn [expr {$nmos_w / $n_fingers}]
    set n_items [list c]
    set p_items [list c]
    for {set k 0} {$k < $n_fingers} {incr k} { lappend n_items [list g $wn $length] c }
    for {set k 0} {$k < $p_fingers} {incr k} { lappend p_items [list g $wp $length] c }
    lassign [strip h ndiff ndc $x $n_centre $n_items] n_contacts n_gates n_end
    lassign [strip h pdiff pdc $x $p_centre $p_items] p_contacts p_gates p_end
    set contacts [expr {[llength $n_contacts] > [llength $p_contacts] ? $n_contacts : $p_contacts}]
    set gates [expr {[llength $n_gates] > [llength $p_gates] ? $n_gates : $p_gates}]
    set end [expr {max($n_end, $p_end)}]

    # Fingers through the gap, bar and input contact
    foreach gate $gates k [lsearch -all $gates *] {
        set low  [expr {$k < $n_fingers ? $n_centre : $bar_y - 0.065}]
        set high [expr {$k < $p_fingers ? $p_centre : $bar_y + 0.065}]
        rect poly [lindex $gate 0] $low [lindex $gate 1] $high
    }
    rect poly [expr {$x - 0.40}] [expr {$bar_y - 0.065}] [lindex $gates end 1] [expr {$bar_y + 0.065}]
    rect poly [expr {$x - 0.40}] [expr {$bar_y - 0.15}] [expr {$x - 0.10}] [expr {$bar_y + 0.15}]
    poly_contact [expr {$x - 0.25}] $bar_y
    rect m1 [expr {$x - 0.38}] [expr {$bar_y - 0.2}] [expr {$x - 0.12}] [expr {$bar_y + 0.2}]

    # Sources to the rails, drains joined in the gap
    set drains {}
    foreach contact $contacts k [lsearch -all $contacts *] {
        set on_n [expr {$k <= $n_fingers}]
        set on_p [expr {$k <= $p_fingers}]
        set bottom [expr {$drain_bar}]
        set top [expr {$drain_bar + 0.16}]
        if {$on_n} {
            lassign [contact_column ndc $contact $n_centre $wn] n_low n_high
            set bottom [expr {$n_low - 0.05}]
        }
        if {$on_p} {
            lassign [contact_column pdc $contact $p_centre $wp] p_low p_high
            set top [expr {$p_high + 0.05}]
        }
        if {$k % 2 == 0} {
            if {$on_n} {
                rect m1 [expr {$contact - 0.08}] $row_y [expr {$contact + 0.08}] [expr {$n_high + 0.05}]
            }
            if {$on_p} {
                rect m1 [expr {$contact - 0.08}] [expr {$p_low - 0.05}] [expr {$contact + 0.08}] [expr {$rail_y + 0.30}]
            }
        } else {
            rect m1 [expr {$contact - 0.08}] $bottom [expr {$contact + 0.08}] $top
            lappend drains $contact
        }
    }
    rect m1 [expr {[lindex $drains 0] - 0.08}] $drain_bar [expr {[lindex $drains end] + 0.08}] [expr {$drain_bar + 0.16}]
    return [list [expr {$x - 0.25}] [lindex $drains end] $end]
}

# -----------------------------------------------------------------------------
#  SAE driver
# -----------------------------------------------------------------------------
# Beside the replica column, RBL in from the column on Metal2. Its rails
# reach the straps on Metal3 across the column.
set_row $column_y
set x [expr {$column_x - 0.5 - $sae_width}]
set sae_left [expr {$x - 0.6}]
set previous {}
foreach stage $sae_stages {
    lassign [inverter $x {*}$stage] input output end
    if {$previous ne ""} {
        rect m1 [expr {$previous - 0.08}] [expr {$bar_y - 0.08}] [expr {$input + 0.13}] [expr {$bar_y + 0.08}]
    } else {
        via 1 $input $bar_y v h
        rect m2 $input [expr {$bar_y - 0.105}] [expr {$column_x + 0.57}] [expr {$bar_y + 0.105}]
    }
    set previous $output
    set x [expr {$end + 0.6}]
}
rect m1 [expr {$previous - 0.08}] [expr {$bar_y - 0.08}] [expr {$previous + 0.4}] [expr {$bar_y + 0.08}]
port_label SAE m1 [expr {$previous + 0.1}] [expr {$bar_y - 0.08}] [expr {$previous + 0.4}] [expr {$bar_y + 0.08}]
row_rails $sae_left [expr {$column_x - 0.3}]
foreach strap [list $vss_strap $vdd_strap] y [list [expr {$row_y + 0.15}] [expr {$rail_y + 0.15}]] {
    set left [expr {$sae_left + 0.4}]
    set right [expr {([lindex $strap 0] + [lindex $strap 1]) / 2.0}]
    via 1 $left $y h h
    rect m2 [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {$left + 0.2}] [expr {$y + 0.2}]
    via 2 $left $y h h
    rect m3 $left [expr {$y - 0.105}] $right [expr {$y + 0.105}]
    via 2 $right $y v h
}

# -----------------------------------------------------------------------------
#  Enable inverters
# -----------------------------------------------------------------------------
# In a row under the bank, outputs up between the units' EN stubs
set_row $enable_row_y
set slot 0
foreach weight {0 1 2 3} {
    set x [expr {$bank_x + 0.76 + ($slot + 2 * $weight) * $unit_pitch}]
    lassign [inverter $x {*}$enable_inverter] input output end
    port_label RM$weight m1 [expr {$input - 0.13}] [expr {$bar_y - 0.08}] [expr {$input + 0.13}] [expr {$bar_y + 0.08}]
    set up_y [expr {$bar_y - 0.3}]
    via 1 $output $up_y
    rect m2 [expr {$output - 0.1}] $up_y [expr {$output + 0.1}] $bus_y(EN$weight)
    via 2 $output $bus_y(EN$weight) v h
}
row_rails 2.8 [expr {$end + 0.6}]
rect m1 [expr {$end + 0.6}] $row_y [lindex $vss_strap 1] [expr {$row_y + 0.30}]
rect m1 [expr {$end + 0.6}] $rail_y [lindex $vdd_strap 1] [expr {$rail_y + 0.30}]
foreach strap [list $vss_strap $vdd_strap] y [list [expr {$row_y + 0.15}] [expr {$rail_y + 0.15}]] {
    via 1 [expr {([lindex $strap 0] + [lindex $strap 1]) / 2.0}] $y h v
}

# =============================================================================
#  RBL load capacitor
# =============================================================================
# Top plate on RBL through a stack at the bus's left end, bottom plate on VSS
# through Metal4 to the strap.
set cap_x 1.5
set cap_y [expr {$bank_y + 3.0}]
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
set ground_y [expr {$cap_y + 0.3}]
set strap_x [expr {([lindex $vss_strap 0] + [lindex $vss_strap 1]) / 2.0}]
via 4 $ground_x $ground_y h h
rect m4 $ground_x [expr {$ground_y - 0.1}] $strap_x [expr {$ground_y + 0.1}]
via 3 $strap_x $ground_y h h
via 2 $strap_x $ground_y v h
rect m3 [expr {$strap_x - 0.23}] [expr {$ground_y - 0.23}] [expr {$strap_x + 0.23}] [expr {$ground_y + 0.23}]

# =============================================================================
#  Supplies
# =============================================================================
rect m2 [lindex $vss_strap 0] $enable_row_y [lindex $vss_strap 1] [expr {$precharge_top + 0.2}]
rect m2 [lindex $vdd_strap 0] $enable_row_y [lindex $vdd_strap 1] [expr {$precharge_top + 0.2}]
via 1 [expr {([lindex $vss_strap 0] + [lindex $vss_strap 1]) / 2.0}] [expr {$bank_y - 0.15}] h v
via 2 [expr {([lindex $vdd_strap 0] + [lindex $vdd_strap 1]) / 2.0}] $bus_y(VDD) v h
port_label VSS m2 [lindex $vss_strap 0] [expr {$precharge_top - 0.4}] [lindex $vss_strap 1] [expr {$precharge_top + 0.2}]
port_label VDD m2 [lindex $vdd_strap 0] [expr {$precharge_top - 0.4}] [lindex $vdd_strap 1] [expr {$precharge_top + 0.2}]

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
