# trillium-drive

SHELL    := /bin/bash
CONFIG   := signoff/trillium_drive.toml
CORNER   ?= tt
RUNS     := build/runs
PYTHON   ?= python3

include mk/logic.mk

.PHONY: all build sim test pytest signoff pending curves sparam p1db idle pdown powerup func clean

all: build

# Build everything the benches read
build: synth cosim

# Run the whole IP at the typical corner
sim: build
	signoff sim $(CONFIG) func --corner tt --out $(RUNS)/sim

# Pass the tests, then sign off every configuration
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest tests -v

# The list of unmet figures is printed whatever the verdict.
signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@test -f signoff/pending || { echo "signoff/pending is missing"; exit 1; }
	@echo "Unmet figures and parts not built (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending || true

# One bench at one corner, for example make p1db CORNER=ss_hot
curves sparam p1db idle pdown powerup func: build
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out $(RUNS)/$@-$(CORNER)

clean:
	rm -rf build
