# =============================================================================
# latch.tcl   StrongARM latch layout, mirrored about its centre line
# =============================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
lay::read_schematic [file join $here .. spice latch.spice] latch

# -----------------------------------------------------------------------------
# Rows from the bottom, right halves mirrored
# -----------------------------------------------------------------------------
# The set-reset pair sits apart from sp and sn, because its outputs move
# during a decision and any coupling left from them would favour the last
# decision. The equaliser's NOR shares its rows, and the equaliser itself
# takes the top row.
set input_p [lay::names {^xm1[a-z]?$}]
set input_n [lay::names {^xm2[a-z]?$}]
set cross_p [lay::names {^xm3[a-z]?$}]
set cross_n [lay::names {^xm4[a-z]?$}]
set load_p  [lay::names {^xm5[a-z]?$}]
set load_n  [lay::names {^xm6[a-z]?$}]
set equaliser_p [concat [lay::matching d inp s vdd] [lay::matching d inp s inn]]
set equaliser_n [concat [lay::matching d inn s vdd] [lay::matching d inn s inp]]

lay::rings 0
lay::row [list ptap xm41 xm29 xm16 xm21 xm22 ptap | \
    ptap {*}[lay::mirrored {xm44 xm32 xm18 xm25 xm26}] ptap]
lay::row [list ntap xm39 xm40 xm27 xm28 xm15 xm19 xm20 ntap | \
    ntap {*}[lay::mirrored {xm42 xm43 xm30 xm31 xm17 xm23 xm24}] ntap]
lay::row [list ptap xm0a ptap | ptap {*}[lay::mirrored xm0b] ptap]
lay::row [list ptap {*}$input_p ptap | ptap {*}[lay::mirrored $input_n] ptap]
lay::row [list ptap xm12 {*}$cross_p ptap | ptap {*}[lay::mirrored [concat xm14 $cross_n]] ptap]
lay::row [list ntap xm9 xm7 {*}$load_p xm11 ntap | \
    ntap {*}[lay::mirrored [concat xm10 xm8 $load_n xm13]] ntap]
lay::row [list ntap {*}$equaliser_p ntap | ntap {*}[lay::mirrored $equaliser_n] ntap]

# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------
lay::spine   {tail sp clk sn xp} {tail sn clk sp xn}
lay::columns {inp bp setb np outp vss vdd eqb eqf} {inn bn rstb nn outn vss vdd eqb eqf}
lay::ties 4 {vss sp vdd sn vss clk tail}
lay::pairs {{inp inn} {xp xn} {sp sn} {bp bn} {setb rstb} {np nn} {outp outn} {ep en} {fp fn}}
lay::labels {sp sn xp xn}

lay::build [lindex $argv end]
quit -noprompt
