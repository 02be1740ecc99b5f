# seq_wake synthesis

yosys -import

set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Read the kit cells as black boxes
read_liberty -lib $liberty

# Read the RTL
read_slang rtl/seq_wake.sv --top seq_wake
hierarchy -check -top seq_wake

# Map onto the kit cells
# The state code is the output code and must not be recoded. The power-down
# reset loop from state[0] through awake to the reset pins passes the kit's
# awake gate, a black box here, so the check in synth reports no loop.
synth -top seq_wake -flatten -nofsm
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean

# Tie constants with kit cells
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Check the result
# clk must reach the kit gate and nothing else, and no latch may appear. The
# awake gate and its driver must keep their names, which the SDC uses.
yosys rename -enumerate
check -assert
select -assert-count 1 c:clock_gate t:sg13g2_and2_1 %i
select -assert-count 1 c:awake_gate t:sg13g2_o21ai_1 %i
select -assert-count 1 c:awake_driver t:sg13g2_inv_1 %i
select -assert-count 1 w:clk %co1 c:* %i
select -assert-none t:sg13g2_dl* t:sg13g2_lgcp_1 t:sg13g2_slgcp_1 %u %u
stat -liberty $liberty

# Write the netlists
write_verilog -noattr -noexpr build/seq_wake.v
write_json build/seq_wake.json
