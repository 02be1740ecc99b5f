# Crossing runs, outside CI: make -j4 crossings, then make crossings-table

CROSS_CONFIG := benches/crossings.toml
CROSS_RUNS   := build/crossings

# Each crossing runs the benches that bear on it: the gain and stability of
# the chain, the compression row that binds at its supply, the wake-up through
# the level shifters, and at the level shifter's hardest pair its start-up.
CROSS_RUNS_LIST := \
  x_ss_cold_2v7/sparam@2.7 x_ss_cold_2v7/swing@2.7 x_ss_cold_2v7/func@2.7 x_ss_cold_2v7/powerup@2.7 \
  x_ff_hot_2v3/sparam@2.3 x_ff_hot_2v3/p1db@2.3 x_ff_hot_2v3/func@2.3 \
  x_ff_cold_2v7/sparam@2.7 x_ff_cold_2v7/swing@2.7 x_ff_cold_2v7/func@2.7 \
  $(foreach corner,x_tt_wcs x_tt_bcs x_ss_hot_bcs x_ff_hot_wcs,$(corner)/sparam@2.5 $(corner)/p1db@2.3 $(corner)/swing@2.7)

.PHONY: crossings crossings-table

crossings: $(addprefix $(CROSS_RUNS)/,$(CROSS_RUNS_LIST))

# Run one bench at one crossing and keep the command beside its figures;
# the file corner/bench@supply marks a run that gave its figures, missed rows
# included, so make skips it next time
$(CROSS_RUNS)/%:
	@corner=$(word 1,$(subst /, ,$*)); rest=$(word 2,$(subst /, ,$*)); \
	bench=$${rest%@*}; supply=$${rest#*@}; \
	at="--at vdd=$$supply"; \
	out=$(CROSS_RUNS)/$$corner/$$bench; mkdir -p $$out; \
	command="signoff sim $(CROSS_CONFIG) $$bench --corner $$corner $$at --samples 0 --out $$out"; \
	echo "crossings: $$command"; \
	$$command > $$out.log 2>&1; echo "$$command" > $$out/command.txt; \
	if grep -q "not measured" $$out.log || ! test -s $$out/spec/values.csv; then \
	  echo "crossings: $$bench at $$corner gave no figure, see $$out.log"; \
	else touch $@; grep "^row .*missed" $$out.log || true; fi

crossings-table:
	$(PYTHON) scripts/crossings_table.py $(CROSS_RUNS) doc/crossings.md --config $(CROSS_CONFIG)

# Settling of the held tone, outside CI: the swing bench as it is and with a
# 300 ns hold, at the corner where the lv drain rose most while settling
SETTLE_CORNER ?= ss_hot
SETTLE_VDD    ?= 2.7
SETTLE_TEMP   ?= 85

.PHONY: settling

# The long hold runs to 305.7 ns and checks its early end only there.
build/settling/swing_long.sp: benches/swing.sp
	@mkdir -p $(@D)
	sed -e 's/^\( *\)tran 2p 105.7143n 0 2p$$/\1tran 2p 305.7143n 0 2p/' \
	  -e 's/^set hold_stop = 105.7143e-9$$/set hold_stop = 305.7143e-9/' \
	  -e 's/^set hold_check = 35.7143e-9$$/set hold_check = 305.7143e-9/' $< > $@
	test $$(grep -c '^ *tran 2p 305.7143n 0 2p$$' $@) -eq 2
	grep -q '^set hold_stop = 305.7143e-9$$' $@
	grep -q '^set hold_check = 305.7143e-9$$' $@

settling: build/settling/swing_long.sp
	signoff sim benches/settling.toml swing swing_long --corner $(SETTLE_CORNER) --at vdd=$(SETTLE_VDD) \
	  --at temp=$(SETTLE_TEMP) --samples 0 --out build/settling/runs
