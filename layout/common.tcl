# =============================================================================
# common.tcl   row placement and channel routing from the kit's generators
# =============================================================================

namespace eval lay {
    variable block ""
    variable devices
    variable ports {}
    variable rows {}
    variable columns {}
    variable pairs {}
    variable labels {}
    variable tie_row 0
    variable rings 1
    variable spine {{} {}}
    variable spine_clearance 0
    variable tie_order {}
    variable buses {{} {}}
    variable cells
    array set devices {}
    array set cells {}

    # ---------------------------------------------------------------------
    # Pitches, um
    # ---------------------------------------------------------------------
    variable gap          0.40
    variable track_pitch  0.70
    variable track_width  0.38
    variable track_space  0.60
    variable stub_width   0.23
    variable column_pitch 0.90
    variable column_width 0.38
    variable margin       0.50
    variable bus_pitch    1.50
    variable bus_width    0.20
}

proc lay::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc lay::rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------
proc lay::read_schematic {path subckt} {
    variable devices
    variable ports
    variable block $subckt
    set inside 0
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $subckt} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} continue
        if {[lindex $words 0] eq ".ends"} break
        set name [lindex $words 0]
        if {[string index $name 0] ne "x"} {
            error "$name: only kit devices can be drawn"
        }
        set params {}
        set nets {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(.+)$} $word -> key value]} {
                dict set params $key $value
            } elseif {[string match sky130_fd_pr__* $word]} {
                set model $word
            } else {
                lappend nets $word
            }
        }
        if {$model ni {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_lvt
            sky130_fd_pr__res_high_po}} {
            error "$name: no generator is used for model '$model'"
        }
        if {[string match *res_high_po* $model]} {
            set devices($name) [dict create model $model kind res \
                a [lindex $nets 0] b [lindex $nets 1] body [lindex $nets 2] \
                w [dict get $params w] l [dict get $params l]]
        } else {
            set devices($name) [dict create model $model \
                kind [expr {[string match *pfet* $model] ? "pfet" : "nfet"}] \
                d [lindex $nets 0] g [lindex $nets 1] s [lindex $nets 2] \
                b [lindex $nets 3] w [dict get $params w] l [dict get $params l]]
        }
    }
    if {!$inside} {error "no subcircuit $subckt in $path"}
}

# Instances whose name matches a pattern, in dictionary order.
proc lay::names {pattern} {
    variable devices
    return [lsort -dictionary [lsearch -all -inline -regexp [array names devices] $pattern]]
}

# Instances with the given kind and terminal nets, in dictionary order.
proc lay::matching {args} {
    variable devices
    set found {}
    foreach name [lsort -dictionary [array names devices]] {
        set match 1
        dict for {key value} $args {
            if {![dict exists $devices($name) $key] || [dict get $devices($name) $key] ne $value} {
                set match 0
            }
        }
        if {$match} {lappend found $name}
    }
    return $found
}

# The same instances mirrored, for the right half of a symmetric row.
proc lay::mirrored {names} {
    return [lmap name [lreverse $names] {list $name flip 1}]
}

# -----------------------------------------------------------------------------
# Device cells
# -----------------------------------------------------------------------------
# The generator draws centred on the origin. Its contacts are read back from
# the saved cell: tall li contacts are source and drain columns, the others
# gate or resistor heads.
proc lay::device_cell {model w l nf} {
    variable block
    variable cells
    variable rings
    set tag [string map {. p} "${model}_w${w}_l${l}_n${nf}_g${rings}"]
    set name "${block}_[string map {sky130_fd_pr__ {}} $tag]"
    if {[info exists cells($name)]} {return $name}

    file delete -force $name.mag
    load $name -force
    box values 0 0 0 0
    if {[string match *res_high_po* $model]} {
        # the narrowest generator at least as wide as the schematic's w
        foreach {width suffix} {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} {
            if {$width >= $w - 0.001} break
        }
        set base sky130_fd_pr__res_high_po_$suffix
        sky130::${base}_draw [dict merge [sky130::${base}_defaults] \
            [dict create w $w l $l m 1 nx 1 guard 1]]
    } else {
        sky130::${model}_draw [dict merge [sky130::${model}_defaults] \
            [dict create w $w l $l nf $nf m 1 guard $rings topc 1 botc 0]]
    }
    save $name

    set handle [open $name.mag]
    set text [read $handle]
    close $handle
    regexp {magscale (\d+) (\d+)} $text -> numerator denominator
    set unit [expr {0.01 * $numerator / $denominator}]
    set layer ""
    set contacts {}
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    set ring_x 1e9
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\w+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} continue
        set a [expr {$a * $unit}]; set b [expr {$b * $unit}]
        set c [expr {$c * $unit}]; set d [expr {$d * $unit}]
        if {$layer eq "checkpaint"} continue
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        if {$layer eq "viali"} {lappend contacts [list $a $b $c $d]}
        if {$layer in {psubdiffcont nsubdiffcont} && $d - $b > $c - $a} {
            set ring_x [expr {min($ring_x, ($a + $c) / 2.0)}]
        }
    }
    set diffusion [expr {$w / 2.0}]
    set columns {}
    set heads {}
    foreach contact $contacts {
        lassign $contact a b c d
        set x [expr {($a + $c) / 2.0}]
        set y [expr {($b + $d) / 2.0}]
        if {[string match *res_high_po* $model]} {
            lappend heads [list $x $y]
        } elseif {abs($y) < $diffusion} {
            lappend columns $x
        } else {
            lappend heads [list $x $d]
        }
    }
    if {$ring_x > 1e8} {set ring_x ""}
    set cells($name) [dict create bbox [list $x1 $y1 $x2 $y2] \
        columns [lsort -real $columns] heads $heads ring $ring_x]
    return $name
}

# A substrate tap (ptap) or n-well tap (ntap) for rows drawn without rings.
proc lay::tap_cell {kind} {
    variable block
    variable cells
    set name ${block}_$kind
    if {[info exists cells($name)]} {return $name}

    file delete -force $name.mag
    load $name -force
    set type [expr {$kind eq "ptap" ? "psubdiff" : "nsubdiff"}]
    rect ${type}cont -0.085 -0.5 0.085 0.5
    rect locali -0.085 -0.58 0.085 0.58
    rect $type -0.085 -0.62 0.085 0.62
    set x 0.085
    set y 0.62
    if {$kind eq "ntap"} {
        set x 0.5
        set y 1.0
        rect nwell -$x -$y $x $y
    }
    save $name
    set cells($name) [dict create bbox [list -$x -$y $x $y] columns {} heads {} ring 0]
    return $name
}

# Transistors of the block are drawn with (1) or without (0) a guard ring
# each. Without rings the rows need ptap and ntap items.
proc lay::rings {on} {
    variable rings $on
}

# -----------------------------------------------------------------------------
# Block description
# -----------------------------------------------------------------------------
# A row item is an instance name, or a list of the name and options:
#   flip 1      sources and drains exchanged, for mirrored halves
#   parts N     one of N equal parallel pieces of the instance
#   nf N        fingers of the piece
#   dummy 1     the instance's size with every terminal on its rail
proc lay::row {items} {
    variable rows
    lappend rows $items
}

# Column nets on each side, in order outward. A net listed on both sides is
# routed as two mirrored halves. A net in no list that needs a column gets one
# on the right.
proc lay::columns {left right} {
    variable columns [list $left $right]
}

# Net pairs that are given one track where their spans allow.
proc lay::pairs {list} {
    variable pairs $list
}

# Column nets in the spine, a gap at the centre line of every row split by
# "|", in order outward, with an optional clearance each side of the centre.
proc lay::spine {left right {clearance 0}} {
    variable spine [list $left $right]
    variable spine_clearance $clearance
}

# Row below which the tie tracks of two-sided nets run, and their order from
# the bottom. A net may be tied more than once, as a shield.
proc lay::ties {row order} {
    variable tie_row $row
    variable tie_order $order
}

# Bus nets get equal tracks at the row side of each channel they reach, with
# a track of the shield net on each side of every bus, in the order given in
# every other such channel and reversed in the rest.
proc lay::buses {nets shield} {
    variable buses [list $nets $shield]
}

# Inner nets that a testbench drives or reads.
proc lay::labels {list} {
    variable labels $list
}

# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------
proc lay::build {output} {
    variable block
    variable devices
    variable cells
    variable ports
    variable rows
    variable columns
    variable pairs
    variable labels
    variable tie_row
    variable tie_order
    variable spine
    variable spine_clearance
    variable buses
    variable bus_pitch
    variable bus_width
    variable gap
    variable track_pitch
    variable track_width
    variable track_space
    variable stub_width
    variable column_pitch
    variable column_width
    variable margin

    # devices and their terminals, by row
    lassign $spine spine_left spine_right
    set spine_count [expr {max([llength $spine_left], [llength $spine_right])}]
    set spine_half 0
    if {$spine_count > 0} {
        set spine_half [expr {$column_pitch / 2 + $spine_clearance +
            ($spine_count - 1) * $column_pitch + $column_width / 2 + $margin}]
    }
    set placed {}
    set terminals {}
    set row_boxes {}
    set half_width 0
    set row_index 0
    foreach items $rows {
        set entries {}
        set width 0
        set low 0
        set high 0
        set kind ""
        set split -1
        foreach item $items {
            set name [lindex $item 0]
            if {$name eq "|"} {
                set split [llength $entries]
                continue
            }
            set options [dict merge {flip 0 parts 1 nf 1 dummy 0} [lrange $item 1 end]]
            if {$name in {ptap ntap}} {
                set cell [tap_cell $name]
                set rail [expr {$name eq "ptap" ? "vss" : "vdd"}]
                set device [dict create kind $name d $rail g $rail s $rail b $rail]
                lassign [dict get $cells($cell) bbox] x1 y1 x2 y2
                lappend entries [list $name $options $device $cell $width]
                set width [expr {$width + $x2 - $x1 + $gap}]
                set low [expr {min($low, $y1)}]
                set high [expr {max($high, $y2)}]
                continue
            }
            if {![info exists devices($name)]} {error "$name is not in the schematic"}
            set device $devices($name)
            set kind [dict get $device kind]
            set w [expr {[dict get $device w] / [dict get $options parts]}]
            if {$kind ne "res"} {set w [expr {$w / [dict get $options nf]}]}
            set w [format %g [snap $w]]
            set cell [device_cell [dict get $device model] $w [dict get $device l] \
                [dict get $options nf]]
            lassign [dict get $cells($cell) bbox] x1 y1 x2 y2
            lappend entries [list $name $options $device $cell $width]
            if {![dict get $options dummy]} {
                set share [expr {1.0 / [dict get $options parts]}]
                if {[info exists drawn($name)]} {
                    set drawn($name) [expr {$drawn($name) + $share}]
                } else {
                    set drawn($name) $share
                }
            }
            set width [expr {$width + $x2 - $x1 + $gap}]
            set low [expr {min($low, $y1)}]
            set high [expr {max($high, $y2)}]
        }
        set width [expr {$width - $gap}]
        set left [snap [expr {-$width / 2.0}]]
        set right [expr {$left + $width}]

        # a row split at the spine leaves it free between its halves
        if {$split > 0 && $split < [llength $entries]} {
            set middle [lindex $entries $split 4]
            set left [snap [expr {-$spine_half - $middle + $gap}]]
            set shifted {}
            set index 0
            foreach entry $entries {
                if {$index >= $split} {
                    lset entry 4 [expr {[lindex $entry 4] + 2 * $spine_half - $gap}]
                }
                lappend shifted $entry
                incr index
            }
            set entries $shifted
            set right [expr {$left + $width + 2 * $spine_half - $gap}]
        }
        set half_width [expr {max($half_width, -$left, $right)}]
        foreach entry $entries {
            lassign $entry name options device cell offset
            lassign [dict get $cells($cell) bbox] x1 y1 x2 y2
            set x [snap [expr {$left + $offset - $x1}]]
            set kind [dict get $device kind]
            if {[dict get $options dummy]} {
                set rail [expr {$kind eq "pfet" ? "vdd" : "vss"}]
                foreach key {a b body d g s b} {dict set device $key $rail}
            }
            lappend placed [list $row_index $cell $x $kind [dict get $device b]]
            set info $cells($cell)
            if {$kind eq "res"} {
                lassign [lsort -real -index 1 [dict get $info heads]] bottom top
                set top_net [dict get $device a]
                set bottom_net [dict get $device b]
                if {[dict get $options flip]} {
                    lassign [list $bottom_net $top_net] top_net bottom_net
                }
                lappend terminals [list $top_net $row_index top \
                    [expr {$x + [lindex $top 0]}] [lindex $top 1]]
                lappend terminals [list $bottom_net $row_index bottom \
                    [expr {$x + [lindex $bottom 0]}] [lindex $bottom 1]]
                set bulk [dict get $device body]
            } else {
                set order [expr {[dict get $options flip] ? {s d} : {d s}}]
                set index 0
                foreach column [dict get $info columns] {
                    set net [dict get $device [lindex $order [expr {$index % 2}]]]
                    lappend terminals [list $net $row_index bottom [expr {$x + $column}] 0]
                    incr index
                }
                foreach head [dict get $info heads] {
                    lappend terminals [list [dict get $device g] $row_index top \
                        [expr {$x + [lindex $head 0]}] [lindex $head 1]]
                }
                set bulk [dict get $device b]
            }
            # without its own ring a device's bulk is reached through the row's taps
            set ring [dict get $info ring]
            if {$ring eq ""} continue
            if {[dict get $options flip]} {set ring [expr {-$ring}]}
            lappend terminals [list $bulk $row_index ring [expr {$x + $ring}] 0]
        }
        lappend row_boxes [list $kind [snap $left] [snap $right] $low $high]
        incr row_index
    }

    # every schematic device drawn once in all
    foreach name [array names devices] {
        if {![info exists drawn($name)] || abs($drawn($name) - 1.0) > 1e-6} {
            error "$name is drawn [expr {[info exists drawn($name)] ? $drawn($name) : 0}] times"
        }
    }

    # channels: row r has channel 2r below it and 2r+1 above
    set net_channels [dict create]
    foreach terminal $terminals {
        lassign $terminal net row side x y
        dict lappend net_channels $net [expr {$side eq "top" ? 2 * $row + 1 : 2 * $row}]
    }

    # columns beside the rows for nets in several channels
    lassign $columns left_nets right_nets
    foreach net [lsort [dict keys $net_channels]] {
        set channels [lsort -unique -integer [dict get $net_channels $net]]
        if {[llength $channels] < 2 || [one_row $channels]} continue
        if {$net in [concat $left_nets $right_nets $spine_left $spine_right]} continue
        lappend right_nets $net
    }
    set column_x [dict create]
    set count 0
    foreach net $spine_left {
        dict set column_x $net< [snap [expr {-$column_pitch / 2 - $spine_clearance - $column_pitch * $count}]]
        incr count
    }
    set count 0
    foreach net $spine_right {
        dict set column_x $net> [snap [expr {$column_pitch / 2 + $spine_clearance + $column_pitch * $count}]]
        incr count
    }
    set count 0
    foreach net $left_nets {
        if {![dict exists $net_channels $net]} continue
        dict set column_x $net< [snap [expr {-$half_width - $margin - $column_pitch * $count}]]
        incr count
    }
    set count 0
    foreach net $right_nets {
        if {![dict exists $net_channels $net]} continue
        dict set column_x $net> [snap [expr {$half_width + $margin + $column_pitch * $count}]]
        incr count
    }

    # A net with a column on each side is routed as two halves, each to its
    # own side, and the halves are joined on a tie track below the rows.
    set ties {}
    foreach net [concat $left_nets $spine_left] {
        if {$net in [concat $right_nets $spine_right] && [dict exists $net_channels $net]} {
            lappend ties $net
        }
    }
    set routed {}
    foreach terminal $terminals {
        lassign $terminal net row side x y
        if {$net in $ties} {
            set net [expr {$x < 0 ? "$net<" : "$net>"}]
        } elseif {[dict exists $column_x $net>]} {
            set net $net>
        } elseif {[dict exists $column_x $net<]} {
            set net $net<
        }
        lappend routed [list $net $row $side $x $y]
    }
    set terminals $routed
    # the crossed halves of tied pairs come last, so other tracks lie between
    set groups_of {}
    set crossed {}
    foreach pair $pairs {
        lassign $pair first second
        if {$first in $ties && $second in $ties} {
            lappend groups_of [list $first< $second>]
            lappend crossed [list $second< $first>]
        } else {
            lappend groups_of [list [net_name $first $ties $column_x <] \
                [net_name $second $ties $column_x >]]
        }
    }
    foreach net $ties {
        if {[lsearch -glob [join $pairs] $net] < 0} {lappend groups_of [list $net< $net>]}
    }
    lappend groups_of {*}$crossed

    # spans in each channel, out to the column
    set spans [dict create]
    foreach terminal $terminals {
        lassign $terminal net row side x y
        set key [list [expr {$side eq "top" ? 2 * $row + 1 : 2 * $row}] $net]
        set low $x
        set high $x
        if {[dict exists $spans $key]} {lassign [dict get $spans $key] low high}
        if {[dict exists $column_x $net]} {
            set low [expr {min($low, [dict get $column_x $net])}]
            set high [expr {max($high, [dict get $column_x $net])}]
        }
        dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }

    # a net on both sides of one row only crosses it in metal3 at a gate
    set jumpers [dict create]
    dict for {net channels} $net_channels {
        set channels [lsort -unique -integer $channels]
        if {![one_row $channels]} continue
        if {[dict exists $column_x $net<] || [dict exists $column_x $net>]} continue
        set bottom [lindex $channels 0]
        foreach terminal $terminals {
            lassign $terminal name row side x y
            if {$name eq $net && $side eq "top"} {dict set jumpers $net $x; break}
        }
        set x [dict get $jumpers $net]
        lassign [dict get $spans [list $bottom $net]] low high
        dict set spans [list $bottom $net] [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }

    # bus tracks share one span in each channel, so they match in length
    lassign $buses bus_nets shield
    set bus_in [dict create]
    dict for {key span} $spans {
        lassign $key channel net
        set base [string trimright $net <>]
        if {$base ni $bus_nets} continue
        lassign $span low high
        if {[dict exists $bus_in $channel]} {
            lassign [dict get $bus_in $channel] members bus_low bus_high
            set low [expr {min($low, $bus_low)}]
            set high [expr {max($high, $bus_high)}]
        } else {
            set members {}
        }
        lappend members [list [lsearch $bus_nets $base] $net]
        dict set bus_in $channel [list $members $low $high]
    }
    # the order alternates from one bus channel to the next, so every bus has
    # equal stubs in all
    set count 0
    foreach channel [lsort -integer [dict keys $bus_in]] {
        lassign [dict get $bus_in $channel] members low high
        set members [lmap member [lsort -integer -index 0 $members] {lindex $member 1}]
        if {$count % 2 == 1} {set members [lreverse $members]}
        incr count
        foreach net $members {dict set spans [list $channel $net] [list $low $high]}
        dict set bus_in $channel [list $members $low $high]
    }

    # tracks, paired halves first, then by left end
    set track_of [dict create]
    set tracks_in [dict create]
    for {set channel 0} {$channel < 2 * [llength $rows]} {incr channel} {
        set groups {}
        set grouped {}
        if {[dict exists $bus_in $channel]} {
            lappend grouped {*}[lindex [dict get $bus_in $channel] 0]
        }
        foreach pair $groups_of {
            set members {}
            foreach net $pair {
                if {$net in $grouped} continue
                if {[dict exists $spans [list $channel $net]]} {lappend members $net}
            }
            if {[llength $members] > 0} {
                lappend groups $members
                lappend grouped {*}$members
            }
        }
        set singles {}
        dict for {key span} $spans {
            lassign $key c net
            if {$c == $channel && $net ni $grouped} {lappend singles [list $net [lindex $span 0]]}
        }
        foreach single [lsort -real -index 1 $singles] {lappend groups [list [lindex $single 0]]}
        set ends {}
        foreach group $groups {
            set intervals [lmap net $group {dict get $spans [list $channel $net]}]
            set sets [list $intervals]
            if {[llength $intervals] == 2} {
                lassign $intervals first second
                if {[lindex $first 1] + $track_space > [lindex $second 0] &&
                    [lindex $second 1] + $track_space > [lindex $first 0]} {
                    set sets [list [list $first] [list $second]]
                }
            }
            set index 0
            foreach intervals $sets {
                set chosen [free_track $ends $intervals]
                if {$chosen == [llength $ends]} {lappend ends {}}
                lset ends $chosen [concat [lindex $ends $chosen] $intervals]
                foreach interval $intervals {
                    dict set track_of [list $channel [lindex $group $index]] $chosen
                    incr index
                }
            }
        }
        dict set tracks_in $channel [llength $ends]
    }

    # rows and channels bottom up, with the tie tracks below the tie row
    set y 0
    set tie_y [dict create]
    set bus_at [dict create]
    set row_y {}
    set channel_y {}
    for {set row 0} {$row < [llength $rows]} {incr row} {
        lassign [lindex $row_boxes $row] kind left right low high
        if {$row == $tie_row && [llength $ties] > 0} {
            set y [expr {$y + $margin}]
            set order $tie_order
            foreach net $ties {if {$net ni $order} {lappend order $net}}
            foreach net $order {
                if {$net ni $ties} {error "tie $net has no column on each side"}
                dict lappend tie_y $net [snap $y]
                set y [expr {$y + $track_pitch}]
            }
            set y [expr {$y - $track_pitch + $margin}]
        }
        foreach channel [list [expr {2 * $row}] [expr {2 * $row + 1}]] {
            if {$channel % 2 == 1} {
                set center [snap [expr {$y - $low}]]
                lappend row_y $center
                set y [expr {$center + $high}]
            }
            set y [expr {$y + $margin}]
            set regular [expr {$track_pitch * max(0, [dict get $tracks_in $channel] - 1)}]
            if {![dict exists $bus_in $channel]} {
                dict set channel_y $channel $y
                set y [expr {$y + $regular + $margin}]
                continue
            }
            # the bus lies next to its row, which keeps its stubs short
            set members [lindex [dict get $bus_in $channel] 0]
            set bus_height [expr {2 * [llength $members] * $bus_pitch}]
            set bus_base $y
            if {$channel % 2 == 1} {
                dict set channel_y $channel [expr {$y + $bus_height + $bus_pitch}]
            } else {
                dict set channel_y $channel $y
                if {[dict get $tracks_in $channel] > 0} {
                    set bus_base [expr {$y + $regular + $bus_pitch}]
                }
            }
            dict set bus_at $channel $bus_base
            set y [expr {$y + $regular + $bus_height + $bus_pitch + $margin}]
        }
    }

    # top cell and devices
    file delete -force $block.mag
    load $block -force
    set previous {}
    foreach device $placed {
        lassign $device row cell x kind bulk
        set center [lindex $row_y $row]
        box values [snap $x]um ${center}um [snap $x]um ${center}um
        getcell $cell child 0 0

        # one well over neighbouring pfets on the same well net
        lassign [dict get $cells($cell) bbox] x1 y1 x2 y2
        if {$kind in {pfet ntap} && [lindex $previous 0] == $row &&
            [lindex $previous 1] in {pfet ntap} && [lindex $previous 3] eq $bulk} {
            lassign [lindex $row_boxes $row] row_kind left right low high
            rect nwell [lindex $previous 2] [expr {$center + $low}] [expr {$x + $x2}] [expr {$center + $high}]
        }
        set previous [list $row $kind [expr {$x + $x1}] $bulk]
    }

    # stubs and vias to the tracks
    set track_y [dict create]
    dict for {key track} $track_of {
        set channel [lindex $key 0]
        dict set track_y $key [snap [expr {[dict get $channel_y $channel] + $track_pitch * $track}]]
    }
    set shields {}
    dict for {channel bus} $bus_in {
        lassign $bus members low high
        set base [dict get $bus_at $channel]
        lappend shields [list [snap $base] $low $high]
        set index 1
        foreach net $members {
            dict set track_y [list $channel $net] [snap [expr {$base + $bus_pitch * $index}]]
            lappend shields [list [snap [expr {$base + $bus_pitch * ($index + 1)}]] $low $high]
            incr index 2
        }
    }
    set half [expr {$stub_width / 2.0}]
    foreach terminal $terminals {
        lassign $terminal net row side x y
        set channel [expr {$side eq "top" ? 2 * $row + 1 : 2 * $row}]
        set ty [dict get $track_y [list $channel $net]]
        set y [expr {[lindex $row_y $row] + $y}]
        if {$side eq "ring"} {
            box values [snap [expr {$x - 0.085}]]um [snap [expr {$y - 0.085}]]um \
                [snap [expr {$x + 0.085}]]um [snap [expr {$y + 0.085}]]um
            paint mcon
            rect metal1 [expr {$x - $half}] [expr {$y - 0.145}] [expr {$x + $half}] [expr {$y + 0.145}]
        }
        rect metal1 [expr {$x - $half}] $y [expr {$x + $half}] $ty
        via1 $x $ty
    }

    # tracks, ties and columns
    set half_track [expr {$track_width / 2}]
    set column_span [dict create]
    dict for {key span} $spans {
        lassign $key channel net
        lassign $span low high
        set ty [dict get $track_y $key]
        set width $half_track
        if {[string trimright $net <>] in $bus_nets} {set width [expr {$bus_width / 2}]}
        rect metal2 [expr {$low - 0.2}] [expr {$ty - $width}] \
            [expr {$high + 0.2}] [expr {$ty + $width}]
        if {![dict exists $column_x $net]} continue
        via2 [dict get $column_x $net] $ty
        dict lappend column_span $net $ty
    }
    dict for {net x} $jumpers {
        set ys [lmap key [dict keys $track_y [list * $net]] {dict get $track_y $key}]
        foreach ty $ys {via2 $x $ty}
        rect metal3 [expr {$x - $column_width / 2}] [tcl::mathfunc::min {*}$ys] \
            [expr {$x + $column_width / 2}] [tcl::mathfunc::max {*}$ys]
    }
    dict for {net ys} $tie_y {
        set low [dict get $column_x $net<]
        set high [dict get $column_x $net>]
        foreach ty $ys {
            rect metal2 [expr {$low - 0.2}] [expr {$ty - $half_track}] \
                [expr {$high + 0.2}] [expr {$ty + $half_track}]
            via2 $low $ty
            via2 $high $ty
            dict lappend column_span $net< $ty
            dict lappend column_span $net> $ty
        }
    }
    # shields run out to a column of their net
    foreach track $shields {
        lassign $track ty low high
        set net [net_name $shield $ties $column_x <]
        if {![dict exists $column_x $net]} {error "shield $shield has no column"}
        set cx [dict get $column_x $net]
        rect metal2 [expr {min($low, $cx) - 0.2}] [expr {$ty - $bus_width / 2}] \
            [expr {max($high, $cx) + 0.2}] [expr {$ty + $bus_width / 2}]
        via2 $cx $ty
        dict lappend column_span $net $ty
    }
    dict for {net ys} $column_span {
        set cx [dict get $column_x $net]
        # tied halves span every tie track, which keeps mirrored columns equal
        if {[string trimright $net <>] in $ties} {lappend ys {*}[join [dict values $tie_y]]}
        rect metal3 [expr {$cx - $column_width / 2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.35}] \
            [expr {$cx + $column_width / 2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.35}]
    }

    # port and probe labels on a track of each net
    set index 1
    foreach net [concat $ports $labels] {
        set found {}
        foreach key [lsort [dict keys $track_y]] {
            if {[string trimright [lindex $key 1] <>] eq $net} {set found $key; break}
        }
        if {$found eq ""} {error "net $net has no track"}
        set x [snap [expr {[lindex [dict get $spans $found] 0] - 0.17}]]
        set ty [dict get $track_y $found]
        box values ${x}um ${ty}um ${x}um ${ty}um
        label $net c metal2
        if {$net in $ports} {
            port make $index
            incr index
        }
    }

    select top cell
    lassign [box values] bx1 by1 bx2 by2
    puts "layout: $block [format %.2f [magic::i2u [expr {$bx2 - $bx1}]]] x\
        [format %.2f [magic::i2u [expr {$by2 - $by1}]]] um"
    save $block
    gds write $output
}

# Whether the channels are the two of one row.
proc lay::one_row {channels} {
    return [expr {[llength $channels] == 2 && [lindex $channels 0] % 2 == 0 &&
        [lindex $channels 1] == [lindex $channels 0] + 1}]
}

# Routed name of a net: its half on the given side, or the net with its column.
proc lay::net_name {net ties column_x side} {
    if {$net in $ties} {return $net$side}
    foreach end {< >} {
        if {[dict exists $column_x $net$end]} {return $net$end}
    }
    return $net
}

# First track index that is free over all the spans.
proc lay::free_track {ends intervals} {
    variable track_space
    for {set t 0} {$t < [llength $ends]} {incr t} {
        set fits 1
        foreach interval $intervals {
            foreach used [lindex $ends $t] {
                if {[lindex $interval 0] < [lindex $used 1] + $track_space &&
                    [lindex $used 0] < [lindex $interval 1] + $track_space} {set fits 0}
            }
        }
        if {$fits} {return $t}
    }
    return [llength $ends]
}

proc lay::via1 {x y} {
    box values [snap [expr {$x - 0.13}]]um [snap [expr {$y - 0.13}]]um \
        [snap [expr {$x + 0.13}]]um [snap [expr {$y + 0.13}]]um
    sky130::via1_draw
}

proc lay::via2 {x y} {
    box values [snap [expr {$x - 0.14}]]um [snap [expr {$y - 0.14}]]um \
        [snap [expr {$x + 0.14}]]um [snap [expr {$y + 0.14}]]um
    sky130::via2_draw
}
