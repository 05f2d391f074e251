# =============================================================================
# preamp.tcl   preamplifier layout, common-centroid pair and loads
# =============================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
lay::read_schematic [file join $here .. spice preamp.spice] preamp

# -----------------------------------------------------------------------------
# Tail mirror around the bias diode
# -----------------------------------------------------------------------------
lay::row {{xmb dummy 1} xmt1 xmt2 xmb xmbp xmt3 xmt4 {xmb dummy 1}}

# -----------------------------------------------------------------------------
# Input pair ABBA between dummies
# -----------------------------------------------------------------------------
lay::row {{xm1a dummy 1} xm1a xm2a {xm2b flip 1} {xm1b flip 1} {xm1a dummy 1}}

# -----------------------------------------------------------------------------
# Loads ABBAABBA between dummies, each chain in series up and down
# -----------------------------------------------------------------------------
lay::row {{xr1a dummy 1} xr1a xr2a {xr2b flip 1} {xr1b flip 1}
          xr1c xr2c {xr2d flip 1} {xr1d flip 1} {xr1a dummy 1}}

# -----------------------------------------------------------------------------
# Trim return sources between their bias diodes
# -----------------------------------------------------------------------------
lay::row {{xmd1 dummy 1} xmd1 xmd2 xms1 xms3 xmd3 {xms4 flip 1} {xms2 flip 1}
          {xmd4 flip 1} {xmd5 flip 1} {xmd1 dummy 1}}

# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------
lay::columns {inp outn nbias vss vdd pbias} {inn outp tail vss vdd}
lay::pairs {{inp inn} {outn outp}}
lay::labels {tail pbias}

lay::build [lindex $argv end]
quit -noprompt
