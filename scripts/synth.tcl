# Controller synthesis onto sg13g2_stdcell, typical Liberty
yosys read_liberty -lib $::env(LIBERTY)
yosys read_slang rtl/bdc_ctrl.sv
yosys synth -top bdc_ctrl -flatten
yosys dfflegalize -cell {$_DFF_PN0_} 01
yosys dfflibmap -liberty $::env(LIBERTY)
yosys abc -liberty $::env(LIBERTY)
yosys opt_clean -purge
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys setundef -zero

yosys check -assert
yosys stat -liberty $::env(LIBERTY)
yosys write_verilog -noattr build/synth/bdc_ctrl.v
yosys write_json build/synth/bdc_ctrl.json
