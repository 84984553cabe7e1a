# Encoder synthesis onto sky130_fd_sc_hd, run as yosys -c from the repository root

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir build/encoder
file mkdir $out_dir

# Cells kept out of the mapping
# Low-power cells carry extra supply pins and probe cells have unusual SPICE
# models. Tristate, clock-tree and delay cells have no place in this logic.
set excluded {*lpflow* *probe* *dlygate* *dlymetal* *clkdly* *clkbuf* *clkinv* *sdlclk* *dlclkp* *ebufn* *einv*}
set dont_use {}
foreach pattern $excluded {
  lappend dont_use -dont_use $pattern
}

read_liberty -lib $liberty
read_slang rtl/habcom_encoder.sv
hierarchy -check -top habcom_encoder
synth -top habcom_encoder -flatten

# Technology mapping
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
check -assert -mapped

# Reports and netlist
tee -o $out_dir/habcom_encoder.stat.txt stat -liberty $liberty
tee -o $out_dir/habcom_encoder.depth.txt ltp -noff
write_verilog -noattr -noexpr -nohex -nodec $out_dir/habcom_encoder.v
