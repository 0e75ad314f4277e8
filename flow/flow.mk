.PHONY: flow routed_netlist

flow:
	bash flow/run.sh

routed_netlist:
	mkdir -p $(BUILD)/flow
	$(PYTHON) flow/cells_netlist.py --out $(BUILD)/flow/sar_ctrl_cells.sp
