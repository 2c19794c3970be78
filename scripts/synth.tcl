yosys -import
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(SYNTH_OUT)

read_liberty -lib $lib
read_slang rtl/hakea_ctrl.sv --top hakea_ctrl
synth -top hakea_ctrl -flatten
dfflibmap -liberty $lib
abc -liberty $lib
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge
stat -liberty $lib
check -assert
write_verilog -noattr $out/hakea_ctrl.v
write_json $out/hakea_ctrl.json
