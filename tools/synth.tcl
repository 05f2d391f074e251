# =============================================================================
# synth.tcl   Yosys synthesis of the logic onto sky130_fd_sc_hd
# =============================================================================
yosys -import

set top     $::env(TOP)
set source  $::env(SOURCE)
set output  $::env(OUTPUT)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_liberty -lib $liberty
read_slang $source
synth -flatten -top $top

# cell mapping
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr $output
