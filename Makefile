# limpet-ram build and test targets

IVERILOG ?= iverilog
COSIM := build/cosim
RTL := rtl/sa_cal.sv rtl/sa_cal_cosim.sv
BENCH_RTL := $(RTL) tb/macro_cpu.sv tb/bench_cosim.sv
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

# restore interval of each bench, in cycles
FUNCTION_RESTORE := 256
COSIM_TARGETS := $(COSIM)/sa_cal_bench.vvp $(COSIM)/macro_function.vvp $(COSIM)/column.vvp \
                 $(COSIM)/macro_read.vvp $(COSIM)/supply.vvp $(COSIM)/sa_cal_tb.vvp

.PHONY: all cosim initial sim test ctrl_bench pytest signoff clean

all: cosim initial

initial: build/ic/macro_ic.inc

build/ic/macro_ic.inc: benches/initial_state.py
	mkdir -p $(dir $@)
	python3 $< xdut.xarray $@

cosim: $(COSIM_TARGETS)

$(COSIM):
	mkdir -p $@

$(COSIM)/sa_cal_bench.vvp: $(RTL) | $(COSIM)
	$(IVERILOG) -g2012 -o $@ -s sa_cal_cosim $(RTL)

$(COSIM)/macro_function.vvp: $(BENCH_RTL) | $(COSIM)
	$(IVERILOG) -g2012 -o $@ -s bench_cosim -Pbench_cosim.PATTERN=0 -Pbench_cosim.RESTORE_CYCLES=$(FUNCTION_RESTORE) $(BENCH_RTL)

$(COSIM)/column.vvp: $(BENCH_RTL) | $(COSIM)
	$(IVERILOG) -g2012 -o $@ -s bench_cosim -Pbench_cosim.PATTERN=1 $(BENCH_RTL)

$(COSIM)/macro_read.vvp: $(BENCH_RTL) | $(COSIM)
	$(IVERILOG) -g2012 -o $@ -s bench_cosim -Pbench_cosim.PATTERN=2 $(BENCH_RTL)

$(COSIM)/supply.vvp: $(BENCH_RTL) | $(COSIM)
	$(IVERILOG) -g2012 -o $@ -s bench_cosim -Pbench_cosim.PATTERN=3 $(BENCH_RTL)

$(COSIM)/sa_cal_tb.vvp: rtl/sa_cal.sv tb/macro_cpu.sv tb/sa_cal_tb.sv | $(COSIM)
	$(IVERILOG) -g2012 -o $@ -s sa_cal_tb $^

# controller testbench in Icarus, figures for sign-off
ctrl_bench: $(COSIM)/sa_cal_tb.vvp
	vvp -n $<

# the whole macro at typical
sim: all
	signoff sim signoff/sram.toml macro_function --corner tt

pytest:
	python3 -m pytest -q tests

signoff: all
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# what CI runs
test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
