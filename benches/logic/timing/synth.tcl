# Flat synthesis of the logic for the sky130_fd_sc_hd cells at the slow corner

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
if {[info exists ::env(LOGIC_TIMING_DIR)]} {
  set build [file normalize $::env(LOGIC_TIMING_DIR)]
} else {
  set build [file join $root build logic-timing]
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
file mkdir $build

# Read every module
yosys read_slang --top sahclk_logic {*}[lsort [glob [file join $root rtl *.sv]]]

# Generic synthesis
yosys synth -flatten -top sahclk_logic

# Map to cells
# The low-power isolation cells are for power domains, which this block does not have.
yosys dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
yosys abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
yosys setundef -zero
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys splitnets
yosys opt_clean -purge

# Netlist
yosys tee -o [file join $build cells.txt] stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec [file join $build sahclk_logic.v]
