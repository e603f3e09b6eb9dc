# Synthesis of the gladrv logic (ctrl and memctl) to sky130_fd_sc_hd cells (typical Liberty) for the
# transistor-level power bench. Run from the project root by `make synth` (env LIB: the Liberty file).
# The stock OpenROAD flow synthesises on its own for the layout (flow/run.tcl).
yosys -import
set lib $::env(LIB)
read_liberty -lib -ignore_miss_dir -setattr blackbox $lib
read_verilog -sv rtl/ctrl.sv rtl/memctl.sv rtl/gladrv_logic.sv
hierarchy -check -top gladrv_logic
synth -top gladrv_logic -flatten
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow*
setundef -zero
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean
tee -o build/synth/stat.txt stat -liberty $lib
write_verilog -noattr build/synth/gladrv_logic.v
write_json build/synth/gladrv_logic.json
