# Used with the top-level Makefile, whose setup, netlists and layout targets
# it needs: make -f Makefile -f sweeps/false_trigger.mk false-trigger-transistor
.PHONY: false-trigger-transistor

# Every point is written to the CSV, failures too, before a failed point
# fails the target.
false-trigger-transistor: setup netlists layout
	rm -rf $(BUILD)/false_trigger
	python3 sweeps/false_trigger_runs.py --out doc/false_trigger_transistor.csv --work $(BUILD)/false_trigger
