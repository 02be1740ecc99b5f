# trillium-drive

SHELL    := /bin/bash
CONFIG   := signoff/trillium_drive.toml
CORNER   ?= tt
RUNS     := build/runs
PYTHON   ?= python3

.DEFAULT_GOAL := all

include mk/logic.mk
include mk/crossings.mk
include mk/model.mk
include mk/datasheet.mk
include mk/stability.mk
include mk/casc_window.mk
include mk/strap.mk
include mk/power_split.mk

.PHONY: all build layout extract layout-png sim test pytest signoff pending summary plots curves sparam p1db swing idle pdown powerup func model model_fit pa_stage drv_stage lvl_shift clean

all: build

# Build everything the benches read
build: synth cosim layout extract

# Draw the analog blocks from the kit's PCells
DRAWN := pa_core drv_core lvl_shift
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

# Each run gets its own TMPDIR, because the kit's PCell library writes a
# preprocessed module to a fixed name in the temporary folder and removes it,
# which breaks a second KLayout run at the same time.
layout:
	for block in $(DRAWN); do \
	  tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -r layout/$$block.py; status=$$?; rm -rf $$tmp; \
	  test $$status = 0 || exit 1; \
	done

# Extract every drawn block and merge its fingers, which the benches simulate 8 times faster
extract: layout
	signoff extract layout/extract.toml $(DRAWN)
	$(PYTHON) layout/merge_fingers.py build/extracted/pa_core.spice build/extracted/pa_core_merged.spice \
	  --schematic circuit/pa_core.sp --strap build/layout/pa_core_strap.json
	for block in drv_core lvl_shift; do \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$block.spice build/extracted/$${block}_merged.spice \
	    --schematic circuit/$$block.sp || exit 1; \
	done

# Pictures of the drawn blocks for the documents
layout-png: layout
	for block in $(DRAWN); do \
	  tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -rd gds=build/layout/$$block.gds -rd png=doc/$${block}_layout.png \
	    -r layout/render.py; status=$$?; rm -rf $$tmp; test $$status = 0 || exit 1; \
	done

# Run the whole IP at the typical corner
sim: build
	signoff sim $(CONFIG) func --corner tt --out $(RUNS)/sim

# Pass the tests, then sign off every configuration
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest tests -v

# The list of unmet figures is printed whatever the verdict.
# The commit it ran at is kept for make summary; a tree with changes is marked so.
SIGNOFF_COMMIT := build/signoff_commit.txt

# The configurations run side by side in lanes, each lane on its own share of
# the cores, longest first, so that no long run leaves the other cores idle.
# The lanes ask for more runs than the 8 cores: the sign-off splits a
# configuration's runs among its planted faults, and the chain's four faults
# get two each from 8, where 6 gave one each and a 440 s tail on few cores.
# The per-finger view is one long run, so it has a lane of its own.
SIGNOFF_LANES := "trillium_drive:8" "crossings pa_core drv_core lvl_shift:3" "views:1"
SIGNOFF_LOGS  := build/signoff_logs

signoff:
	@mkdir -p build $(SIGNOFF_LOGS); git describe --always --dirty > $(SIGNOFF_COMMIT) 2>/dev/null || echo "not a git checkout" > $(SIGNOFF_COMMIT)
	@listed=" $$(for lane in $(SIGNOFF_LANES); do echo $${lane%:*}; done | tr '\n' ' ')"; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  case "$$listed " in *" $$name "*) ;; *) echo "signoff: $$config is in no lane of SIGNOFF_LANES"; exit 1 ;; esac; \
	done
	@rm -f $(SIGNOFF_LOGS)/*; \
	for lane in $(SIGNOFF_LANES); do \
	  ( for name in $${lane%:*}; do \
	      start=$$(date +%s); echo "signoff run signoff/$$name.toml -j $${lane##*:}, started"; \
	      signoff run signoff/$$name.toml -j $${lane##*:} > $(SIGNOFF_LOGS)/$$name.log 2>&1; \
	      echo $$? > $(SIGNOFF_LOGS)/$$name.rc; \
	      echo "signoff run signoff/$$name.toml done in $$(( $$(date +%s) - start )) s"; \
	    done ) & \
	done; wait
	@status=0; for lane in $(SIGNOFF_LANES); do for name in $${lane%:*}; do \
	  echo; echo "signoff run signoff/$$name.toml"; cat $(SIGNOFF_LOGS)/$$name.log; \
	  test "$$(cat $(SIGNOFF_LOGS)/$$name.rc 2>/dev/null)" = 0 || status=1; \
	done; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@test -f signoff/pending || { echo "signoff/pending is missing"; exit 1; }
	@echo "Unmet figures and parts not built (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending || true

# Copy the last sign-off table into the README
summary:
	@test -s $(SIGNOFF_COMMIT) || { echo "summary: $(SIGNOFF_COMMIT) is missing; run make signoff first"; exit 1; }
	$(PYTHON) scripts/readme_results.py README.md build/signoff/trillium_drive/spec/table.md \
	  build/signoff/pa_core/spec/table.md build/signoff/drv_core/spec/table.md build/signoff/lvl_shift/spec/table.md \
	  build/signoff/views/spec/table.md --run "make signoff at commit $$(cat $(SIGNOFF_COMMIT))"

# Plot the device curves at three corners into doc/
plots:
	signoff sim $(CONFIG) curves --corner tt,ss_cold,ff_hot --out $(RUNS)/curves
	$(PYTHON) scripts/plot_curves.py $(RUNS)/curves/spec/curves doc/device_curves.png

# One bench at one corner, for example make p1db CORNER=ss_hot
curves sparam p1db swing idle pdown powerup func model model_fit: build
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out $(RUNS)/$@-$(CORNER)

# Each drawn block alone, on its extracted layout
pa_stage: build
	signoff sim signoff/pa_core.toml $@ --corner $(CORNER) --out $(RUNS)/$@-$(CORNER)
drv_stage: build
	signoff sim signoff/drv_core.toml $@ --corner $(CORNER) --out $(RUNS)/$@-$(CORNER)
lvl_shift: build
	signoff sim signoff/lvl_shift.toml $@ --corner $(CORNER) --out $(RUNS)/$@-$(CORNER)

clean:
	rm -rf build
