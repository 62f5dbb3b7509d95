MODEL_SOURCES := rtl/adc_logic.sv model/analog_model.sv
MODEL_CASES := tests/cases/model

.PHONY: model model-binary test-model

test: test-model

model-binary: build/model/verilator/model_tb

build/model/verilator/model_tb: $(MODEL_SOURCES) model/model_tb.sv
	rm -rf build/model/verilator
	mkdir -p build/model
	verilator --binary --timing --timescale 1ns/1ps -O2 -j 2 --top-module model_tb \
		-Mdir build/model/verilator -o model_tb $^ > build/model/verilator.log 2>&1

build/model/ideal_check.vvp: $(MODEL_SOURCES) model/ideal_check_tb.sv
	mkdir -p build/model
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

build/model/model_tb.vvp: $(MODEL_SOURCES) model/model_tb.sv
	mkdir -p build/model
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

# The ideal check runs bare and with the drawn values written out. Every
# file under bad/ must stop the model with the message its first line expects.
# Icarus and Verilator must give the same codes with settling, slewing and noise.
test-model: build/model/ideal_check.vvp build/model/model_tb.vvp build/model/verilator/model_tb
	vvp -n build/model/ideal_check.vvp
	vvp -n build/model/ideal_check.vvp +params=$(MODEL_CASES)/drawn.txt
	@for file in $(MODEL_CASES)/bad/*.txt; do \
		expected=$$(sed -n 's/^# expect: //p' $$file); \
		if vvp -n build/model/ideal_check.vvp +params=$$file > build/model/bad_case.log 2>&1; then \
			echo "FAIL $$file: accepted"; exit 1; \
		fi; \
		if [ -z "$$expected" ] || ! grep -qF -- "$$expected" build/model/bad_case.log; then \
			echo "FAIL $$file: stopped without '$$expected'"; cat build/model/bad_case.log; exit 1; \
		fi; \
		echo "PASS $$file: $$expected"; \
	done
	! tclsh scripts/model.tcl --params $(MODEL_CASES)/drawn.txt --params-12mhz $(MODEL_CASES)/realistic_12mhz.txt \
		--dir build/model/incomplete 2> build/model/incomplete.log
	grep -q 'does not set ota_gain' build/model/incomplete.log
	! env -u SIGNOFF_DIR tclsh scripts/model.tcl --dir build/model/no_parameters 2> build/model/no_parameters.log
	grep -q 'give --params' build/model/no_parameters.log
	vvp -n build/model/model_tb.vvp +params=$(MODEL_CASES)/realistic_12mhz.txt +clock_mhz=12 +seed=3 \
		+sine=build/model/sine_icarus.txt > build/model/sine_icarus.log
	build/model/verilator/model_tb +params=$(MODEL_CASES)/realistic_12mhz.txt +clock_mhz=12 +seed=3 \
		+sine=build/model/sine_verilator.txt > build/model/sine_verilator.log
	cmp build/model/sine_icarus.txt build/model/sine_verilator.txt

# the model on ideal and on hand-set parameters, outside signoff
model: build/model/verilator/model_tb
	tclsh scripts/model.tcl --ideal --binary $< --dir build/model/ideal
	tclsh scripts/model.tcl --params $(MODEL_CASES)/realistic.txt --params-12mhz $(MODEL_CASES)/realistic_12mhz.txt \
		--binary $< --dir build/model/realistic
	tclsh scripts/model.tcl --params $(MODEL_CASES)/ratio_low.txt --params-12mhz $(MODEL_CASES)/ratio_low_12mhz.txt \
		--binary $< --dir build/model/ratio_low
