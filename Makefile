CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
CORNER ?= tt

.PHONY: check unit signoff pending lane bench codes cells plots clean model model-test

# CI
check: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending (open rows and parts)"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending

# WHILE DESIGNING
lane:
	signoff sim signoff/reef.toml lane --corner $(CORNER)

bench:
	signoff sim signoff/reef.toml $(BENCH) --corner $(CORNER)

codes:
	$(PYTHON) tools/find_codes.py

cells:
	$(PYTHON) tools/make_deskew.py
	$(PYTHON) tools/make_div4.py
	$(PYTHON) tools/make_demux4.py
	$(PYTHON) tools/make_demux_bench.py

plots:
	$(PYTHON) tools/plot_channel.py
	$(PYTHON) tools/plot_eye.py

# LINK MODEL
MODEL_SOURCES := $(filter-out model/unit_test.cpp,$(wildcard model/*.cpp))
MODEL_CORE := model/params.cpp model/lane.cpp model/eye.cpp model/analysis.cpp
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra

model: build/model/reef_model

build/model/reef_model: $(MODEL_SOURCES) $(wildcard model/*.hpp) $(wildcard rtl/*.sv)
	mkdir -p build/model
	verilator --cc --build -j 2 --top-module reef_top -Wno-fatal --Mdir build/model \
	  --exe $(abspath $(MODEL_SOURCES)) -o reef_model \
	  -CFLAGS "-std=c++17 -O2 -I$(abspath model)" rtl/*.sv

model-test: build/model-test/unit_test

build/model-test/unit_test: $(MODEL_CORE) model/unit_test.cpp $(wildcard model/*.hpp)
	mkdir -p build/model-test
	$(CXX) $(CXXFLAGS) -o $@ $(MODEL_CORE) model/unit_test.cpp

clean:
	rm -rf build

# LOGIC
.PHONY: rtl-test rtl-lint

RTL := rtl/reef_pkg.sv $(filter-out rtl/reef_pkg.sv,$(sort $(wildcard rtl/*.sv)))
RTL_BENCHES := prbs7 gearbox trim top

rtl-test:
	@mkdir -p build/rtl
	@for bench in $(RTL_BENCHES); do \
	  echo "== $$bench"; \
	  iverilog -g2012 -o build/rtl/$$bench.vvp $(RTL) tests/rtl/$${bench}_tb.sv || exit 1; \
	  vvp -N build/rtl/$$bench.vvp || exit 1; \
	done
	vvp -N build/rtl/top.vvp +case=faults
	vvp -N build/rtl/top.vvp +case=fast
	@echo "== reset"
	SIGNOFF_DIR=build/rtl/reset $(PYTHON) benches/reset.py

rtl-lint:
	@mkdir -p build/rtl
	verilator --lint-only -Wall --top-module reef_top $(RTL)
	# Yosys's abc can hang with TERM unset and a long TMPDIR, as under CI, so TMPDIR is kept short.
	TMPDIR=/tmp yosys -q -l build/rtl/yosys.log -p "read_slang $(RTL); synth -top reef_top; check -assert"
