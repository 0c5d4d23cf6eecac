# Maps rtl/sequencer.sv to sky130_fd_sc_hd cells (typical Liberty, from LIB_TT) and writes the
# mapped netlist with named connections; scripts/netlist_cells.py turns it into SPICE.
# Run: LIB_TT=... yosys -c scripts/synth_sequencer.tcl
yosys -import
set lib $::env(LIB_TT)
read_liberty -lib $lib
read_slang rtl/sequencer.sv
hierarchy -top sequencer
synth -top sequencer -flatten
dfflibmap -liberty $lib
# The low-power isolation cells need a separate supply; keep to plain logic cells.
abc -liberty $lib -dont_use *lpflow* -dont_use *probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
# Outputs that are other ports or other outputs (clr = rst, hld = flag) get a kit buffer, so
# every port of the SPICE subcircuit is a net of its own.
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
check -assert
stat
write_verilog -noattr build/rtl/sequencer_mapped.v
