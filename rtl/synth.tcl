set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build build/rtl

# READ
yosys read_slang rtl/sar_sequencer.sv
yosys read_liberty -lib $liberty
yosys hierarchy -check -top sar_sequencer

# MAP TO KIT CELLS
yosys synth -top sar_sequencer -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# CONSTANTS AND FEEDTHROUGHS
# A SPICE subcircuit can't tie two ports together, so ALPHA_OUT gets buffers.
yosys insbuf -buf sg13g2_buf_1 A X w:ALPHA_OUT w:OFFSET_OUT
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys check -assert

# WRITE
yosys tee -o $build/sar_sequencer.stat stat -liberty $liberty
yosys write_json $build/sar_sequencer.json
yosys write_verilog -noattr $build/sar_sequencer_netlist.v
