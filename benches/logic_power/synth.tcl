yosys read_liberty -lib $::env(LIBERTY)
yosys read_slang $::env(SOURCE) --top sar_control --keep-hierarchy
yosys hierarchy -check -top sar_control
yosys synth -top sar_control
yosys dfflibmap -liberty $::env(LIBERTY)
yosys abc -liberty $::env(LIBERTY)
yosys opt_clean

# sequencer cells keep their instance name as a prefix through flattening
yosys rename -enumerate -pattern cell% sequencer_*
yosys flatten -separator _
yosys rename -unescape
yosys opt_clean
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys check -assert
yosys stat -liberty $::env(LIBERTY)
yosys write_verilog -noattr -noexpr $::env(NETLIST)
