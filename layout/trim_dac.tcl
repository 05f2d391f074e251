# =============================================================================
# trim_dac.tcl   trim DAC layout: divider, gm replica, mirrors, unit array
# =============================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
lay::read_schematic [file join $here .. spice trim_dac.spice] trim_dac

# Instances in the order of their roles, the others after them.
proc by_role {instances roles} {
    set ordered {}
    foreach role $roles {
        foreach name $instances {
            if {[regexp "^x${role}\\d*$" $name]} {lappend ordered $name}
        }
    }
    foreach name [lsort $instances] {
        if {$name ni $ordered} {lappend ordered $name}
    }
    return $ordered
}

# -----------------------------------------------------------------------------
# Replica gate divider, serpentine between dummies
# -----------------------------------------------------------------------------
set items [list [list xr01 dummy 1]]
set flip 0
foreach name [lay::names {^xr\d+$}] {
    lappend items [list $name flip $flip]
    set flip [expr {1 - $flip}]
}
lappend items [list xr01 dummy 1]
lay::row $items

# -----------------------------------------------------------------------------
# gm replica, ABBA over BAAB with end dummies, then its tail
# -----------------------------------------------------------------------------
set plus  [lay::names {^xrp[a-z]$}]
set minus [lay::names {^xrn[a-z]$}]
foreach pattern {{0 1 1 0 0 1 1 0} {1 0 0 1 1 0 0 1}} {
    set items [list [list [lindex $plus 0] dummy 1]]
    foreach side $pattern {
        if {$side == 0} {
            set plus [lassign $plus name]
        } else {
            set minus [lassign $minus name]
        }
        lappend items $name
    }
    lappend items [list [lindex $items 1] dummy 1]
    lay::row $items
}
lay::row [concat [lay::names {^xmt\d$}] xml xms]

# -----------------------------------------------------------------------------
# Drain diodes and their copies, four parts each, interleaved
# -----------------------------------------------------------------------------
foreach order {{xld xln xcp xcn xcn xcp xln xld} {xcp xcn xld xln xln xld xcn xcp}} {
    lay::row [lmap name $order {list $name parts 4 nf 10}]
}

# -----------------------------------------------------------------------------
# Unit array: the 31 steered units and the half cell on a common centroid,
# with the K unit diodes spread between them
# -----------------------------------------------------------------------------
set slices {}
foreach name [array names lay::devices] {
    if {[regexp {^x([a-z]+)(\d\d)$} $name -> prefix index] && $prefix ni {r d}} {
        dict lappend slices [scan $index %d] $name
    }
}
set order {}
for {set k 1} {$k <= 31} {incr k} {lappend order $k}

set rows 8
set per_row 4
set positions {}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $per_row} {incr c} {
        set distance [expr {hypot(($r - ($rows - 1) / 2.0) * 3.0, $c - ($per_row - 1) / 2.0)}]
        lappend positions [list $r $c $distance]
    }
}
set positions [lsort -real -index 2 $positions]

# The half cell takes a centre place and unit 1 its reflection. Later units
# follow outwards in pairs that are reflections of each other.
array set cell_at {}
set cells [concat half $order]
foreach position $positions {
    lassign $position r c
    if {[info exists cell_at($r,$c)]} continue
    set cells [lassign $cells cell]
    set cell_at($r,$c) $cell
    set r [expr {$rows - 1 - $r}]
    set c [expr {$per_row - 1 - $c}]
    set cells [lassign $cells cell]
    set cell_at($r,$c) $cell
}

# Rows of unit diodes lie between the rows of cells and at both ends, so the
# output buses need only span the cells. Each cell has its switches at the
# end nearer the centre line.
set diodes [lay::names {^xd\d+$}]
set per_diode_row [expr {double([llength $diodes]) / ($rows + 1)}]
set placed 0.0
set taken 0
for {set r 0} {$r <= $rows} {incr r} {
    set placed [expr {$placed + $per_diode_row}]
    set items {}
    while {$taken < round($placed) && $taken < [llength $diodes]} {
        lappend items [lindex $diodes $taken]
        incr taken
    }
    lay::row [linsert $items [expr {[llength $items] / 2}] |]
    if {$r == $rows} break

    set items {}
    for {set c 0} {$c < $per_row} {incr c} {
        if {$c == $per_row / 2} {lappend items |}
        set cell $cell_at($r,$c)
        # the left half mirrors the right with the two outputs exchanged
        set left [expr {$c < $per_row / 2}]
        if {$cell eq "half"} {
            set roles [expr {$left ? {hn hp} : {hp hn}}]
            set cell_items [by_role [lay::names {^x[de]?h[a-z0-9]+$}] [concat $roles {h1 h2 ehp dhp dhn ehn}]]
        } else {
            set roles [expr {$left ? {sn sp} : {sp sn}}]
            set cell_items [by_role [dict get $slices $cell] [concat $roles {u en dn dp ep}]]
        }
        if {$left} {
            lappend items {*}[lay::mirrored $cell_items]
        } else {
            lappend items {*}$cell_items
        }
    }
    lay::row $items
}

# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------
lay::columns {vss unit gp dp tail low} {vdd vref gn dn nbias}
lay::spine {outp} {outn} 2.0
lay::buses {outp outn} vss

lay::build [lindex $argv end]
quit -noprompt
