# =============================================================================
# latch.tcl   StrongARM latch layout, mirrored about its centre line
# =============================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
lay::read_schematic [file join $here .. spice latch.spice] latch

# -----------------------------------------------------------------------------
# Rows, bottom up; the right half is the left half mirrored
# -----------------------------------------------------------------------------
lay::row {xm16 xm21 xm22 | {xm26 flip 1} {xm25 flip 1} {xm18 flip 1}}
lay::row {xm15 xm19 xm20 | {xm24 flip 1} {xm23 flip 1} {xm17 flip 1}}
lay::row {xm0a | {xm0b flip 1}}
lay::row {xm1a xm1b | {xm2b flip 1} {xm2a flip 1}}
lay::row {xm12 xm3 | {xm4 flip 1} {xm14 flip 1}}
lay::row {xm9 xm7 xm5 xm11 | {xm13 flip 1} {xm6 flip 1} {xm8 flip 1} {xm10 flip 1}}

# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------
# The set-reset pair sits apart from sp and sn, because its outputs move
# during a decision and any coupling left from them would favour the last
# decision.
lay::spine   {tail sp clk sn xp} {tail sn clk sp xn}
lay::columns {inp bp setb np outp vss vdd} {inn bn rstb nn outn vss vdd}
lay::ties 4 {vss sp vdd sn vss clk tail}
lay::pairs {{inp inn} {xp xn} {sp sn} {bp bn} {setb rstb} {np nn} {outp outn}}
lay::labels {sp sn xp xn}

lay::build [lindex $argv end]
quit -noprompt
