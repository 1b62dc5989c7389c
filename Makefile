# limpet-ram build and test targets

IVERILOG ?= iverilog
COSIM := build/cosim
RTL := rtl/sa_cal.sv rtl/sa_cal_cosim.sv
CONFIGS := $(wildcard signoff/*.toml)

# An ngspice run of the whole macro holds about 4 GB and every other run at most 1.5 GB. macro_function's three
# corners are the only whole-macro runs left, so the jobs are what memory allows beside those three.
JOBS ?= $(shell python3 -c "import os; memory = os.sysconf('SC_PAGE_SIZE') * os.sysconf('SC_PHYS_PAGES'); print(max(1, min(os.cpu_count(), 3 + int((memory - 3 * 4.8e9) // 1.5e9))))")
LIMITS := $(wildcard signoff/*.limits.toml)

STIMULUS_RTL := rtl/sa_cal.sv tb/macro_cpu.sv tb/stimulus.sv
COSIM_TARGETS := $(COSIM)/sa_cal_4096.vvp $(COSIM)/sa_cal_512.vvp $(COSIM)/sa_cal_bench.vvp $(COSIM)/sa_cal_tb.vvp
STIMULUS_TARGETS := build/stimulus/macro_function.inc build/stimulus/macro_read.inc build/stimulus/column.inc \
                    build/stimulus/column_reference.inc build/stimulus/column_strike.inc

.PHONY: all cosim initial stimulus layout extract sim test ctrl_bench pytest signoff crossings read_plot sa_trim clean

all: cosim initial stimulus layout extract

cosim: $(COSIM_TARGETS)

initial: build/ic/macro_ic.inc build/ic/macro_function_ic.inc

stimulus: $(STIMULUS_TARGETS)

$(COSIM) build/stimulus build/ic:
	mkdir -p $@

build/ic/macro_ic.inc: benches/initial_state.py | build/ic
	python3 $< xdut.xarray $@

# the complements of the words that pattern 0 of tb/macro_cpu.sv writes before its masked writes
PRESET := 5.0=1001 5.2=0110 5.3=1100 10.0=0110 10.1=1001 10.3=0011
build/ic/macro_function_ic.inc: benches/initial_state.py Makefile | build/ic
	python3 $< xdut.xarray $@ $(addprefix --word ,$(PRESET))

# the controller as d_cosim runs it; macro_function shortens the restore interval to 512 cycles
$(COSIM)/sa_cal_%.vvp: $(RTL) | $(COSIM)
	$(IVERILOG) -g2012 -o $@ -s sa_cal_cosim -Psa_cal_cosim.RESTORE_CYCLES=$* $(RTL)

$(COSIM)/sa_cal_bench.vvp: $(RTL) | $(COSIM)
	$(IVERILOG) -g2012 -o $@ -s sa_cal_cosim $(RTL)

$(COSIM)/sa_cal_tb.vvp: rtl/sa_cal.sv tb/macro_cpu.sv tb/sa_cal_tb.sv | $(COSIM)
	$(IVERILOG) -g2012 -o $@ -s sa_cal_tb $^

# processor side of each bench: pattern, restore interval, whole array or column 0 alone
define stimulus_rule
build/stimulus/$(1).inc: $(STIMULUS_RTL) | build/stimulus
	$(IVERILOG) -g2012 -o build/stimulus/$(1).vvp -s stimulus -Pstimulus.PATTERN=$(2) \
		-Pstimulus.RESTORE_CYCLES=$(3) -Pstimulus.ALL_COLUMNS=$(4) $(STIMULUS_RTL)
	vvp -n build/stimulus/$(1).vvp +output=$$@ > build/stimulus/$(1).log
endef
$(eval $(call stimulus_rule,macro_function,0,512,1))
$(eval $(call stimulus_rule,column,1,4096,0))
$(eval $(call stimulus_rule,macro_read,2,4096,1))
$(eval $(call stimulus_rule,column_reference,4,4096,0))
$(eval $(call stimulus_rule,column_strike,5,4096,0))

# core layout from the Magic scripts: cell, column and array GDS, and the cell plot
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout
LAYOUT_COMMON := layout/common.tcl layout/build.tcl

layout: $(LAYOUT)/shield_cell.gds $(LAYOUT)/shield_column.gds $(LAYOUT)/shield_array.gds

$(LAYOUT):
	mkdir -p $@

$(LAYOUT)/shield_cell.gds: layout/shield_cell.tcl $(LAYOUT_COMMON) | $(LAYOUT)
	cd $(LAYOUT) && LAYOUT_SCRIPT=shield_cell.tcl $(MAGIC) $(CURDIR)/layout/build.tcl > shield_cell.log 2>&1
	@grep "^DRC" $(LAYOUT)/shield_cell.log

$(LAYOUT)/shield_column.gds: layout/shield_column.tcl $(LAYOUT)/shield_cell.gds $(LAYOUT_COMMON)
	cd $(LAYOUT) && LAYOUT_SCRIPT=shield_column.tcl $(MAGIC) $(CURDIR)/layout/build.tcl > shield_column.log 2>&1
	@grep "^DRC" $(LAYOUT)/shield_column.log

$(LAYOUT)/shield_array.gds: layout/shield_array.tcl $(LAYOUT)/shield_cell.gds $(LAYOUT_COMMON)
	cd $(LAYOUT) && LAYOUT_SCRIPT=shield_array.tcl $(MAGIC) $(CURDIR)/layout/build.tcl > shield_array.log 2>&1
	@grep "^DRC" $(LAYOUT)/shield_array.log

# Magic's extraction of the column and array through signoff extract, then the coupling that no cell owns moved
# to ground, for the benches to simulate (signoff/sram.toml names these files)
EXTRACTED := build/extracted
extract: $(EXTRACTED)/shield_column_decoupled.spice $(EXTRACTED)/shield_array_decoupled.spice

$(EXTRACTED)/%.spice: $(LAYOUT)/%.gds $(LAYOUT)/shield_cell.gds cells/%.spice cells/shield_cell.spice
	signoff extract signoff/core.toml $*

$(EXTRACTED)/%_decoupled.spice: $(EXTRACTED)/%.spice layout/decouple.py
	python3 -m layout.decouple $< $@

doc/shield_cell.png: $(LAYOUT)/shield_cell.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=$@

# controller testbench in Icarus, figures for sign-off; its VCD feeds doc/timing_diagrams.py
ctrl_bench: $(COSIM)/sa_cal_tb.vvp
	@mkdir -p build/ctrl
	vvp -n $< +figures=tb/model_figures.txt +vcd=build/ctrl/sa_cal_tb.vcd

# the whole macro at typical
sim: all
	signoff sim signoff/sram.toml macro_function --corner tt

pytest:
	python3 -m pytest -q tests

# The configurations run side by side, because the core's runs are short beside the macro's, and their reports
# are printed one after the other.
signoff: all
	@mkdir -p build/signoff_logs
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		name=$$(basename $$config .toml); \
		( signoff run -j $(JOBS) $$config > build/signoff_logs/$$name.log 2>&1; \
		  echo $$? > build/signoff_logs/$$name.status ) & \
	done; wait
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		cat build/signoff_logs/$$name.log; \
		[ "$$(cat build/signoff_logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

# what CI runs
test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# Crossings of the supply, temperature and process ranges, outside CI. Each corner gets its own signoff sim,
# so that its table carries the verdict of that crossing alone, with at most two ngspice runs at a time.
CROSSING_CONFIG := crossings/sram.toml
CROSSING_CORNERS ?= ff_hot_1v5 ss_cold_1v95 sf_cold_1v5 sf_cold_1v95 sf_hot_1v5 sf_hot_1v95 fs_cold_1v5 \
                    fs_cold_1v95 fs_hot_1v5 fs_hot_1v95 ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES ?= seu sa_offset periphery model
CROSSING_JOBS ?= 2

crossings: all
	@mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do echo $$corner $$bench; done; done | \
		xargs -P $(CROSSING_JOBS) -L 1 sh -c 'signoff sim $(CROSSING_CONFIG) $$1 --corner $$0 -j 1 \
			--out build/crossings/$$0/$$1 > build/crossings/$$0.$$1.log 2>&1; echo "== $$1 at $$0, exit $$?"'
	python3 -m crossings.report $(CROSSING_CONFIG) build/crossings doc/crossings.rst

# The datasheet's read at tt, outside CI: one signoff sim of macro_read from its own configuration, whose deck is
# run again with the drawn nodes written out, because signoff keeps no waveforms.
READ_RUN := build/plots/macro_read
READ_NODES := v(CLK) v(xdut.wl15) v(xdut.bl3) v(xdut.blb3) v(xdut.xperiphery.sae) v(Q0)

read_plot: all
	signoff sim doc/read_plot.toml macro_read --corner tt --out $(READ_RUN)
	cd $(READ_RUN)/spec/macro_read/tt && sed -e '/^\.save /s/$$/ $(READ_NODES)/' -e '/^\.end$$/d' run.sp > wave.sp \
		&& printf '.control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata wave.txt $(READ_NODES)\n.endc\n.end\n' >> wave.sp \
		&& ngspice -b wave.sp > wave.log 2>&1
	python3 doc/plots.py read $(READ_RUN)/spec/macro_read/tt/wave.txt --names "$(shell echo '$(READ_NODES)' | tr ' ' ',')" \
		--window 354,360 --label "macro_read at tt, extracted array, last read" doc/read_tt.png

# The datasheet's trim steps and the codes for +10 and -10 mV, outside CI: sa_offset's nominal runs with the
# trim-step sweep and the second calibration, from their own configuration.
sa_trim: all
	signoff sim doc/sa_trim.toml sa_offset --corner ss_cold,ff_hot -j 2 --out build/plots/sa_trim

clean:
	rm -rf build
