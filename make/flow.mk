# Controller flow

.PHONY: flow

# Take the controller through the stock OpenROAD flow to a routed block
flow:
	bash scripts/flow.sh
