# Controller synthesis onto sky130_fd_sc_hd

yosys -import
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/ctrl
file mkdir $out

# Read cells and RTL
read_liberty -lib -ignore_miss_dir -setattr blackbox $liberty
read_slang rtl/sliph_arm.sv rtl/sliph_keep.sv rtl/sliph_ctrl.sv --top sliph_ctrl
hierarchy -check -top sliph_ctrl

# Map
synth -top sliph_ctrl -flatten
dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *probe*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# Report and write
tee -o $out/stat.txt stat -liberty $liberty
check -assert
write_verilog -noattr $out/sliph_ctrl.v
write_json $out/sliph_ctrl.json
