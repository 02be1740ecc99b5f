# Cascode-gate window, outside CI: make -j8 casc-window, then make casc-window-table.
# After a change to the generator alone, make -j8 casc-window-generator reruns
# only its outputs, on the map already run.
# Each run holds the power stage's cascode bias at one voltage with the ideal
# source of benches/casc_window.sp; its name is corner@temp/bench@vdd@vcasc,
# with temp "nom" for the corner's own temperature.

WINDOW_CONFIG := benches/casc_window.toml
WINDOW_DIR    := build/casc_window
WINDOW_RUNS   := $(WINDOW_DIR)/runs

# Voltages swept, around each process's generator output at the two supply ends
WINDOW_V_ss := 1.75 1.85 1.95 2.05
WINDOW_V_tt := 1.65 1.75 1.85 1.95
WINDOW_V_ff := 1.50 1.60 1.70 1.80
window_process = $(if $(filter ss% x_ss%,$(1)),ss,$(if $(filter ff% x_ff%,$(1)),ff,tt))
window_sweep = $(foreach v,$(WINDOW_V_$(call window_process,$(1))),$(1)@$(2)/$(3)@$(4)@$(v))

# P1dB at 2.3 V, where it binds; the lv drain and the hv peak at 2.7 V, and the
# lv drain at 2.3 V too on the locked corners; the passive crossings as in
# benches/crossings.toml, with ss and bcs and ff and wcs at -40 C as well.
WINDOW_P1DB  := tt ss_cold ss_hot ff_hot x_tt_wcs x_tt_bcs x_ss_hot_bcs x_ff_hot_wcs
WINDOW_SWING := tt ss_cold ss_hot ff_hot x_tt_wcs x_tt_bcs x_ss_hot_bcs x_ff_hot_wcs
WINDOW_COLD  := ff_hot x_ss_hot_bcs x_ff_hot_wcs
WINDOW_LOW   := tt ss_cold ss_hot ff_hot

WINDOW_LIST := \
  $(foreach c,$(WINDOW_P1DB),$(call window_sweep,$(c),nom,p1db_window,2.3)) \
  $(foreach c,$(WINDOW_SWING),$(call window_sweep,$(c),nom,swing_window,2.7)) \
  $(foreach c,$(WINDOW_COLD),$(call window_sweep,$(c),-40,swing_window,2.7)) \
  $(foreach c,$(WINDOW_LOW),$(call window_sweep,$(c),nom,swing_window,2.3))

# Today's generator at the same places, at rest with the same reference current
WINDOW_GEN := \
  $(foreach c,$(sort $(WINDOW_P1DB) $(WINDOW_SWING)),$(c)@nom/casc_gen@2.3 $(c)@nom/casc_gen@2.7) \
  $(foreach c,$(WINDOW_COLD),$(c)@-40/casc_gen@2.7)

# Mismatch spread: eight samples at the middle of the sweep where the lock
# runs each compression row with samples
WINDOW_MC := ss_hot@nom/p1db_window@2.3@1.85@mc ff_hot@nom/p1db_window@2.3@1.60@mc \
  ss_cold@nom/swing_window@2.7@1.95@mc ss_hot@nom/swing_window@2.7@1.95@mc
WINDOW_SAMPLES ?= 8

.PHONY: casc-window casc-window-generator casc-window-table

casc-window: $(addprefix $(WINDOW_RUNS)/,$(WINDOW_MC) $(WINDOW_GEN) $(WINDOW_LIST))

# The generator's runs read benches/casc_gen.sp, not the window decks, so the
# decks are taken as old here
casc-window-generator:
	rm -f $(addprefix $(WINDOW_RUNS)/,$(WINDOW_GEN))
	$(MAKE) -o $(WINDOW_DIR)/swing_window.sp -o $(WINDOW_DIR)/p1db_window.sp \
	  $(addprefix $(WINDOW_RUNS)/,$(WINDOW_GEN))

$(WINDOW_DIR)/%_window.sp: benches/%.sp benches/casc_window.sp
	@mkdir -p $(@D)
	sed '/^\.include $$ROOT\/circuit\/trillium_drive.sp$$/r benches/casc_window.sp' $< > $@
	grep -q '^VWINDOW ' $@

# One run; the marker file is written only when the run printed its figures
$(WINDOW_RUNS)/%: $(WINDOW_DIR)/swing_window.sp $(WINDOW_DIR)/p1db_window.sp
	@place=$(word 1,$(subst /, ,$*)); rest=$(word 2,$(subst /, ,$*)); \
	corner=$${place%@*}; temp=$${place#*@}; \
	set -- $$(echo $$rest | tr '@' ' '); bench=$$1; supply=$$2; vcasc=$$3; mc=$$4; \
	at="--at vdd=$$supply"; test "$$temp" = nom || at="$$at --at temp=$$temp"; \
	test -z "$$vcasc" || at="$$at --at vcasc=$$vcasc"; \
	samples=0; test -z "$$mc" || samples=$(WINDOW_SAMPLES); \
	out=$(WINDOW_RUNS)/$*.run; log=$(WINDOW_RUNS)/$*.log; mkdir -p $(@D); rm -rf $$out; \
	command="signoff sim $(WINDOW_CONFIG) $$bench --corner $$corner $$at --samples $$samples --out $$out"; \
	echo "casc-window: $$command"; \
	$$command > $$log 2>&1; echo "$$command" > $$out/command.txt; \
	if grep -qE "^$$bench [^:]*: [a-z0-9_]+=-?[0-9]" $$log; then grep "^$$bench " $$log > $@; \
	else echo "casc-window: $$bench at $$corner gave no figure, see $$log"; exit 1; fi

casc-window-table:
	$(PYTHON) scripts/casc_window.py $(WINDOW_RUNS) --doc doc/cascode_window.md --plot doc/cascode_window.png
