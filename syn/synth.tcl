yosys -import

set liberty $::env(LIBERTY)

read_liberty -lib $liberty
read_slang $::env(RTL) --top pa_ctrl
hierarchy -check -top pa_ctrl
synth -flatten -top pa_ctrl

abc -liberty $liberty
opt_clean -purge

# outputs tied straight to a pin or to each other need their own driver
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean

check -assert -noinit
stat -liberty $liberty
yosys rename -enumerate -pattern u%
write_verilog -noattr -noexpr -nohex -nodec $::env(OUT).v
write_json $::env(OUT).json
