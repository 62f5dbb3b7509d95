# plots of doc/datasheet.md, drawn by gnuplot from the Debian package gnuplot-nox
PLOT_PARAMS ?= tests/cases/model/realistic.txt
PLOT_PARAMS_LOW ?= tests/cases/model/ratio_low.txt
PLOT_PNGS := doc/plots/linearity.png doc/plots/spectrum.png doc/plots/sndr.png doc/plots/residue_settling.png
SETTLING_RUN := build/signoff/plots.sim.residue_settling/spec/residue_settling/slow_hot

.PHONY: plots

plots: $(PLOT_PNGS)

build/plots/model/figures.txt: build/model/verilator/model_tb scripts/plots/plot_data.tcl scripts/spectrum.tcl \
		$(PLOT_PARAMS) $(PLOT_PARAMS_LOW)
	mkdir -p build/plots/model
	tclsh scripts/plots/plot_data.tcl model $< $(PLOT_PARAMS) $(PLOT_PARAMS_LOW) build/plots/model > $@.tmp
	mv $@.tmp $@

build/plots_config/adc.toml: scripts/plots/config.tcl signoff/adc.toml
	tclsh $< $@

# one slow_hot run, about 15 minutes of one core
$(SETTLING_RUN)/residue_held.txt: build/plots_config/adc.toml benches/plots/residue_settling.sp \
		benches/stage_fixture.spice $(wildcard spice/*.spice) build/layout/core.gds
	rm -f $(SETTLING_RUN)/residue_clocked.txt $@
	mkdir -p build/plots
	signoff sim build/plots_config/adc.toml residue_settling --corner slow_hot --samples 0 > build/plots/residue_settling.log 2>&1
	test -s $(SETTLING_RUN)/residue_clocked.txt
	test -s $@

# the switch threshold is half of AVDD at slow_hot (2.7 V)
build/plots/settling/figures.txt: $(SETTLING_RUN)/residue_held.txt scripts/plots/plot_data.tcl
	mkdir -p build/plots/settling
	tclsh scripts/plots/plot_data.tcl settling $(SETTLING_RUN)/residue_clocked.txt $< 1.35 build/plots/settling > $@.tmp
	mv $@.tmp $@

doc/plots/%.png: scripts/plots/%.gp build/plots/model/figures.txt
	mkdir -p doc/plots
	gnuplot -e "data='build/plots/model/$*.dat'; output='$@'; first='$(basename $(notdir $(PLOT_PARAMS)))'; second='$(basename $(notdir $(PLOT_PARAMS_LOW)))'" $<
	test $$(stat -c %s $@) -lt 102400

doc/plots/residue_settling.png: scripts/plots/residue_settling.gp build/plots/settling/figures.txt
	mkdir -p doc/plots
	gnuplot -e "data='build/plots/settling/settling.dat'; output='$@'" $<
	test $$(stat -c %s $@) -lt 102400
