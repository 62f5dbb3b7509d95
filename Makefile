LOGIC_SOURCES := rtl/adc_logic_cosim.sv rtl/adc_logic.sv

all: logic

# model, logic bench and flow rules
include $(wildcard mk/*.mk)

.PHONY: all logic test test-logic adc signoff check layout png crossings stress

logic: build/adc_logic.so

# vlnggen names the library after a .v source only, so an .sv build comes out
# as .so and is renamed. The port check guards the node order of the d_cosim
# instance in spice/adc_logic.spice against Verilator reordering the ports.
build/adc_logic.so: $(LOGIC_SOURCES)
	rm -rf build/logic/cosim
	mkdir -p build/logic/cosim
	cd build/logic/cosim && ngspice vlnggen -- --top-module adc_logic_cosim -Wall \
		$(addprefix ../../../,$(LOGIC_SOURCES)) > vlnggen.log 2>&1
	printf '%s\n' 'VL_DATA(8,inputs,3,0)' > build/logic/cosim/expected_ports.h
	printf '%s\n' 'VL_DATA(,controls,30,0)' 'VL_DATA(,radix,17,0)' >> build/logic/cosim/expected_ports.h
	grep -h '^VL_DATA' build/logic/cosim/_obj_dir/inputs.h build/logic/cosim/_obj_dir/outputs.h \
		| diff build/logic/cosim/expected_ports.h -
	mv build/logic/cosim/.so $@

test-logic:
	mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-timescale -o build/logic/tb_adc_logic.vvp rtl/adc_logic.sv tests/logic/tb_adc_logic.sv
	vvp -n build/logic/tb_adc_logic.vvp

test: test-logic
	tclsh tests/all.tcl

adc: logic layout
	signoff sim signoff/adc.toml adc_dc --corner tt --samples 0

signoff: logic layout
	signoff run signoff/core.toml
	signoff run signoff/adc.toml

check: logic test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

# outside ci: eight whole-converter runs with the input levels and the first clock edge moved
stress: logic layout
	signoff run stress/stress.toml --only spec

# outside ci: block benches at the crossings of the supply, temperature and process ranges
crossings: logic layout
	signoff run crossings/crossings.toml --only spec -j 2

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/core.gds

# magic exits 0 even when the script fails, so the log is checked as well
build/layout/core.gds: scripts/layout/core.tcl spice/core.spice
	rm -rf build/layout
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/layout/core.tcl < /dev/null > build/layout.log 2>&1
	! grep -q '^Error' build/layout.log
	test -s $@

png: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds scripts/layout/png.py
	klayout -zz -rd gds=build/layout/core.gds -rd png=$@ -r scripts/layout/png.py
