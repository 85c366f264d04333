# sar_ctrl synthesis onto the sg13g2 standard cells
# Run from the project root: yosys -c flow/synth.tcl

yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output build/flow/sar_ctrl_synth.v
file mkdir build/flow

# Read the cells as black boxes and the RTL
read_liberty -lib $liberty
read_slang -I rtl rtl/sar_ctrl.sv --top sar_ctrl
hierarchy -check -top sar_ctrl

# Map to generic logic
synth -top sar_ctrl -flatten

# Map flops and logic to the kit's cells
dfflibmap -liberty $liberty
abc -liberty $liberty -D 500000
opt_clean -purge

# Tie constants
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets
opt_clean -purge

# Report and write the netlist
check -assert
tee -o build/flow/sar_ctrl_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
puts "wrote $output"
