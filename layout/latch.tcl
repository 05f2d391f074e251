# =============================================================================
# latch.tcl   StrongARM latch layout, mirrored about its centre line
# =============================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
lay::read_schematic [file join $here .. spice latch.spice] latch

# -----------------------------------------------------------------------------
# Rows, bottom up; the right half is the left half mirrored
# -----------------------------------------------------------------------------
lay::rings 0
lay::row {ptap xm16 xm21 xm22 ptap | ptap {xm26 flip 1} {xm25 flip 1} {xm18 flip 1} ptap}
lay::row {ntap xm15 xm19 xm20 ntap | ntap {xm24 flip 1} {xm23 flip 1} {xm17 flip 1} ntap}
lay::row {ptap xm0a ptap | ptap {xm0b flip 1} ptap}
lay::row {ptap xm1a xm1b ptap | ptap {xm2b flip 1} {xm2a flip 1} ptap}
lay::row {ptap xm12 xm3 ptap | ptap {xm4 flip 1} {xm14 flip 1} ptap}
lay::row {ntap xm9 xm7 xm5 xm11 ntap | ntap {xm13 flip 1} {xm6 flip 1} {xm8 flip 1} {xm10 flip 1} ntap}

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
