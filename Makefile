# ------------------------------------------------------------------------------
# Makefile  build, simulate and sign off venrank
# ------------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CORNER  ?= tt
JOBS    ?= $(shell nproc)

RTL     := rtl/venrank_logic.sv rtl/venrank_cosim.sv
VVP     := build/rtl/venrank_cosim.vvp build/rtl/trips_search.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl full full250 trips test check clean

# whole circuit at typical
all: full

rtl: $(VVP)

build/rtl/venrank_cosim.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/venrank_cosim.sv rtl/venrank_logic.sv

build/rtl/trips_search.vvp: benches/trips_search.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s trips_cosim -o $@ $<

full: rtl
	$(SIGNOFF) sim signoff/venrank.toml full --corner $(CORNER) --out build/work/full -j $(JOBS)

# whole-circuit benches too long for CI
full250: rtl
	$(SIGNOFF) sim benches/long.toml full250 --corner slow_cold --out build/work/full250 -j $(JOBS)

trips: rtl
	$(SIGNOFF) sim benches/long.toml trips --corner $(CORNER) --out build/work/trips -j $(JOBS)

# what CI runs
test: rtl
	$(PYTHON) -m pytest -q tests

check: test
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done

clean:
	rm -rf build
