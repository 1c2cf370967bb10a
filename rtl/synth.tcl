set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build build/rtl

# READ
yosys read_slang rtl/sar_sequencer.sv
yosys read_liberty -lib $liberty
yosys hierarchy -check -top sar_sequencer

# MAP TO KIT CELLS
yosys synth -top sar_sequencer -flatten
yosys dfflibmap -liberty $liberty

# The gates on CLK and those that drive UP_M and DN_M are mapped on their own.
# The area script otherwise builds a DAC output as a NOR of inverted
# flip-flop outputs, which can pulse, and puts an inverter into the gated
# clocks.
yosys select -set kept_gates w:UP_M w:DN_M %u %ci1 w:CLK %co1 %u c:* %i
yosys abc -liberty $liberty -script {+strash;dc2;dch,-f;amap} c:* @kept_gates %d
yosys abc -liberty $liberty @kept_gates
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
