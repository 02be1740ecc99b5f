# Crossing runs, outside CI: make -j4 crossings, then make crossings-table

CROSS_CONFIG := benches/crossings.toml
CROSS_RUNS   := build/crossings

# supply and temperature crossings, each at its own stage supply
CROSS_SUPPLY := x_ss_cold_2v7:2.7 x_ff_hot_2v3:2.3 x_ff_cold_2v7:2.7
# passive corners against transistors, at both ends of the stage supply
CROSS_PASSIVE := x_tt_wcs x_tt_bcs x_ss_hot_bcs x_ff_hot_wcs

cross_supply_runs  := $(foreach item,$(CROSS_SUPPLY),$(foreach bench,sparam p1db swing func powerup,\
                        $(CROSS_RUNS)/$(word 1,$(subst :, ,$(item)))/$(bench)@$(word 2,$(subst :, ,$(item)))))
cross_passive_runs := $(foreach corner,$(CROSS_PASSIVE),$(foreach bench,sparam p1db swing func,\
                        $(CROSS_RUNS)/$(corner)/$(bench)@both))

.PHONY: crossings crossings-table

crossings: $(cross_supply_runs) $(cross_passive_runs)

# Run one bench at one crossing and keep the command beside its figures
$(CROSS_RUNS)/%:
	@corner=$(word 1,$(subst /, ,$*)); rest=$(word 2,$(subst /, ,$*)); \
	bench=$${rest%@*}; supply=$${rest#*@}; \
	at=""; [ "$$supply" = both ] || at="--at vdd=$$supply"; \
	out=$(CROSS_RUNS)/$$corner/$$bench; mkdir -p $$out; \
	command="signoff sim $(CROSS_CONFIG) $$bench --corner $$corner $$at --samples 0 --out $$out"; \
	echo "crossings: $$command"; \
	$$command > $$out.log 2>&1 || echo "crossings: $$bench at $$corner failed, see $$out.log"; \
	echo "$$command" > $$out/command.txt

crossings-table:
	$(PYTHON) scripts/crossings_table.py $(CROSS_RUNS) doc/crossings.md --config $(CROSS_CONFIG)
