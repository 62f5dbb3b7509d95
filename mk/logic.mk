.PHONY: logic-bench logic-reset flow

logic-bench:
	tclsh scripts/logic_bench.tcl

logic-reset:
	tclsh scripts/logic_reset.tcl

# place and route of the logic in the kit's OpenROAD flow, about 17 minutes on two cores
flow:
	tclsh scripts/flow.tcl
