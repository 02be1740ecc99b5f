# Common-mode kick, outside CI: make -j2 kick

KICK_CONFIG  := benches/kick.toml
KICK_RUNS    := build/kick
KICK_CORNERS ?= tt ss_cold

.PHONY: kick

kick: $(addprefix kick-,$(KICK_CORNERS))

kick-%:
	@mkdir -p $(KICK_RUNS)
	signoff sim $(KICK_CONFIG) cm_kick --corner $* --samples 0 --out $(KICK_RUNS)/$* > $(KICK_RUNS)/$*.log 2>&1; \
	  status=$$?; grep -E "^(cm_kick|row)" $(KICK_RUNS)/$*.log; exit $$status
