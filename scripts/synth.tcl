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

# clock and reset buffers
# Every net into CLK or RESET_B gets one buf_16, as clock-tree synthesis would give it.
# Unbuffered, the clock pin fed 99 flip-flops and the reset synchroniser's _1 output fed 80
# resets, and the slow edges there stopped the transistor-level energy run.
yosys setattr -set clkbuf_sink 1 =sg13g2_dfrbpq_1/w:CLK =sg13g2_dfrbpq_1/w:RESET_B
yosys clkbufmap -buf sg13g2_buf_16 X:A

yosys check -assert
yosys stat -liberty $::env(LIBERTY)
yosys write_verilog -noattr build/synth/bdc_ctrl.v
yosys write_json build/synth/bdc_ctrl.json
