# Hodra sequencer flow

.PHONY: flow

# route the sequencer in build/flow and print its figures
flow:
	flow/run.sh build/flow
	$(SYSTEM_PYTHON) scripts/flow_report.py build/flow
