# =============================================================================
# preamp.tcl   preamplifier layout, common-centroid pair and loads
# =============================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
lay::read_schematic [file join $here .. spice preamp.spice] preamp

# -----------------------------------------------------------------------------
# Tail mirror around the bias diode
# -----------------------------------------------------------------------------
set tail [lay::matching kind nfet d tail g nbias]
set half [expr {[llength $tail] / 2}]
lay::row [concat {{xmb dummy 1}} [lrange $tail 0 $half-1] xmb \
    [lay::matching kind nfet d pbias g nbias] [lrange $tail $half end] {{xmb dummy 1}}]

# -----------------------------------------------------------------------------
# Input pair as a cross-coupled quad in two rows, the output clamps above
# -----------------------------------------------------------------------------
# Each row mirrors onto itself with inp and inn exchanged, so both inputs see
# the same wiring. A common-centroid row (ABBA) can't do that, and its longer
# inp track took a Miller-multiplied 1 fF from outn. The clamp row keeps the
# load resistors' inner nodes away from the gate tracks.
lassign [lay::matching kind nfet d outn g inp] a1 a2
lassign [lay::matching kind nfet d outp g inn] b1 b2
set clamp_p [lay::matching kind nfet d outp g outp]
set clamp_n [lay::matching kind nfet d outn g outn]
lay::row [list [list $a1 dummy 1] $a1 [list $b1 flip 1] [list $a1 dummy 1 flip 1]]
lay::row [list [list $a1 dummy 1] $b2 [list $a2 flip 1] [list $a1 dummy 1 flip 1]]
lay::row [list $clamp_p [list $clamp_n flip 1]]

# -----------------------------------------------------------------------------
# Loads ABBAABBA between dummies, each chain in series up and down
# -----------------------------------------------------------------------------
lay::row {{xr1a dummy 1} xr1a xr2a {xr2b flip 1} {xr1b flip 1}
          xr1c xr2c {xr2d flip 1} {xr1d flip 1} {xr1a dummy 1}}

# -----------------------------------------------------------------------------
# pfet sources in ABBA order, their bias diodes at the row ends
# -----------------------------------------------------------------------------
set plus   [lay::matching kind pfet d outp g pbias]
set minus  [lay::matching kind pfet d outn g pbias]
set diodes [lay::matching kind pfet d pbias g pbias]
set sequence {}
for {set i 0} {$i < 2 * [llength $plus]} {incr i} {
    lappend sequence [expr {$i % 4 == 0 || $i % 4 == 3 ? "plus" : "minus"}]
}

# four rows, so the sources span about the width of the loads
set rows 4
set per_row [expr {int(ceil([llength $sequence] / double($rows)))}]
for {set row 0} {$row < $rows} {incr row} {
    set items {}
    foreach side [lrange $sequence [expr {$row * $per_row}] [expr {($row + 1) * $per_row - 1}]] {
        set $side [lassign [set $side] name]
        lappend items $name
    }
    set ends {}
    for {set k $row} {$k < [llength $diodes]} {incr k $rows} {lappend ends [lindex $diodes $k]}
    set items [concat [lrange $ends 0 0] $items [lrange $ends 1 end]]
    if {[llength $items] > 0} {lay::row $items}
}

# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------
# Inputs and outputs have a column on each side, so every track to the pair
# is a short one mirrored by its partner. The vss columns shield the inputs
# from the outputs.
lay::columns {inp inn vss outn vdd outp nbias pbias} {inn inp vss outp vdd outn tail}
lay::pairs {{inp inn} {outn outp}}
lay::ties 0 {vss outn vdd inp vss inn vdd outp vss}

lay::build [lindex $argv end]
quit -noprompt
