# controller gate netlist for simulation; GATES_TOP names the controller (fencephase_ctrl by default)

yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output $::env(GATES_OUT)
set top fencephase_ctrl
if {[info exists ::env(GATES_TOP)]} { set top $::env(GATES_TOP) }

# Read and elaborate
read_liberty -lib $liberty
read_verilog -sv $root/rtl/$top.sv
hierarchy -check -top $top
synth -top $top -flatten

# Map to the kit's cells
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
stat -liberty $liberty

write_verilog -noattr -noexpr $output
