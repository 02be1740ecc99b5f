# Sequencer synthesis and co-simulation

SEQ_KIT       ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_RTL       := rtl/seq_wake.sv
SEQ_KIT_SPICE := $(SEQ_KIT)/spice/sg13g2_stdcell.spice
SEQ_KIT_VLOG  := $(SEQ_KIT)/verilog/sg13g2_stdcell.v

.PHONY: synth cosim

synth: build/seq_wake.sp build/seq_wake.v

cosim: build/seq_wake.vvp

# Map the RTL onto the kit cells
# abc can hang on a private TMPDIR, so it gets /tmp.
build/seq_wake.v build/seq_wake.json &: $(SEQ_RTL) rtl/synth.tcl mk/logic.mk
	@mkdir -p build
	@echo "synth: yosys on $(SEQ_RTL), log in build/seq_wake.synth.log"
	TMPDIR=/tmp yosys -q -l build/seq_wake.synth.log -c rtl/synth.tcl

# Write the SPICE subcircuit
build/seq_wake.sp: build/seq_wake.json rtl/seq_netlist.py
	python3 rtl/seq_netlist.py --command "make synth (yosys -c rtl/synth.tcl, then rtl/seq_netlist.py)" \
		build/seq_wake.json $(SEQ_KIT_SPICE) $@

# Compile the RTL for d_cosim
# The kit's Verilog is read as a library, so only the kit cells that the RTL
# instantiates (the clock gate and the awake gate) are elaborated. Icarus
# cannot parse the ifnone edge paths in the kit's specify blocks. Those lines
# are dropped from the output because specify blocks are not simulated here.
build/seq_wake.vvp: $(SEQ_RTL) mk/logic.mk
	@mkdir -p build
	@echo "cosim: iverilog on $(SEQ_RTL), log in build/seq_wake.iverilog.log"
	iverilog -g2012 -s seq_wake -o $@ $(SEQ_RTL) -l $(SEQ_KIT_VLOG) > build/seq_wake.iverilog.log 2>&1; \
		status=$$?; grep -v 'ifnone with an edge-sensitive path' build/seq_wake.iverilog.log; exit $$status
