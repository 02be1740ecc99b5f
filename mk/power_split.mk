# Power split at P1dB, typical corner, outside CI: make power-split

SPLIT_DIR := build/power_split

.PHONY: power-split

# One p1db run at the centre tone and nominal supplies, then its split
power-split: build
	signoff sim $(CONFIG) p1db --corner tt --at vdd=2.5 --at ftone=5.25e9 --samples 0 -j 1 --out $(SPLIT_DIR)
	@runs=$$(find $(SPLIT_DIR)/spec/p1db -name p1db.txt -printf '%h\n'); \
	if [ $$(echo "$$runs" | grep -c .) -ne 1 ]; then echo "power-split: expected one p1db run, found: $$runs"; exit 1; fi; \
	$(PYTHON) scripts/power_split.py --dir $$runs --step-ns 5.7142857 --steps 16 --measure-cycles 10 --vdd 2.5 --vctl 1.2 \
	  && cat $$runs/power_split.md
