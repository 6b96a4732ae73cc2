# armox control synthesis for the power bench
set liberty $::env(LIBERTY)
set wait_clocks $::env(WAIT_CLOCKS)

yosys read_slang -G WAIT_CLOCKS=$wait_clocks rtl/armox_ctrl.sv
yosys synth -top armox_ctrl -flatten

# Map to the kit's cells, leaving out the low-power and probe cells
yosys dfflibmap -liberty $liberty -dont_use *lpflow*
yosys abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
yosys opt_clean
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

yosys tee -o build/gates/stat.txt stat -liberty $liberty
yosys write_json build/gates/armox_ctrl.json
