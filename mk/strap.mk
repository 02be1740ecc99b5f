# Cascode-gate strap sensitivity, outside CI: make -j8 strap-sensitivity

STRAP_CONFIG := benches/strap.toml
STRAP_DIR    := build/strap
STRAP_SCALES := 0 1 2
STRAP_PLACES := p1db@ss_hot p1db@ff_wcs swing@ss_cold swing@ss_bcs

.PHONY: strap-sensitivity

strap-sensitivity: $(foreach s,$(STRAP_SCALES),$(addprefix $(STRAP_DIR)/runs/x$(s)/,$(STRAP_PLACES)))
	@for scale in $(STRAP_SCALES); do for place in $(STRAP_PLACES); do \
	  echo "strap x$$scale: $$(cat $(STRAP_DIR)/runs/x$$scale/$$place)"; done; done

# pa_core with the strap, resistance and inductance, at each scale
$(STRAP_DIR)/pa_core_x%.spice: build/extracted/pa_core.spice build/layout/pa_core_strap.json layout/merge_fingers.py
	@mkdir -p $(@D)
	$(PYTHON) layout/merge_fingers.py $< $@ --schematic circuit/pa_core.sp \
	  --strap build/layout/pa_core_strap.json --strap-scale $* --inductance

.SECONDEXPANSION:

# One run; the marker holds the bench's figure line
$(STRAP_DIR)/runs/x%: $(STRAP_DIR)/pa_core_x$$(firstword $$(subst /, ,$$*)).spice
	@scale=$(firstword $(subst /, ,$*)); place=$(lastword $(subst /, ,$*)); \
	bench=$${place%@*}; corner=$${place#*@}; out=$(STRAP_DIR)/runs/x$$scale/$$place.run; mkdir -p $(@D); \
	command="signoff sim $(STRAP_CONFIG) $$bench --corner $$corner -D strap=x$$scale --samples 0 -j 1 --out $$out"; \
	echo "strap-sensitivity: $$command"; \
	$$command > $$out.log 2>&1; \
	if grep -qE "^$$bench [^:]*: [a-z0-9_]+=-?[0-9]" $$out.log; then grep "^$$bench " $$out.log > $@; \
	else echo "strap-sensitivity: $$bench at $$corner gave no figure, see $$out.log"; exit 1; fi
