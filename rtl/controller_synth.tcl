# Controller synthesis to sky130_fd_sc_hd

yosys -import

set liberty $::env(CONTROLLER_LIBERTY)
set out $::env(CONTROLLER_OUT)

# Read the kit cells as black boxes
read_liberty -lib $liberty

# Read the RTL with the kit clock gate
read_slang -D SYNTHESIS --top ldo_controller rtl/ldo_controller.sv
hierarchy -check -top ldo_controller

# Map to kit cells
synth -top ldo_controller -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge

# Tie constants with kit cells
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
opt_clean -purge

# Report and write
tee -o $out/ldo_controller_stat.txt stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr $out/ldo_controller.v
write_json $out/ldo_controller.json
