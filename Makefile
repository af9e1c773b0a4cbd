# Suklat

STDCELL_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
LOGIC_SOURCES := rtl/suklat_trim.sv
COSIM := build/cosim/suklat_trim.vvp
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all setup sim logic test pytest signoff pending clean

LOGIC_TB := build/logic/suklat_trim_tb.vvp

all: $(COSIM) $(LOGIC_TB)

# compile the trim logic for d_cosim
# the cell library prints 'sorry' for its specify blocks; the functions are kept
$(COSIM): benches/cosim/suklat_trim_cosim.sv $(LOGIC_SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -s suklat_trim_cosim -o $@ $^ \
	  $(STDCELL_V)/sg13g2_stdcell.v $(STDCELL_V)/sg13g2_udp.v 2>&1 | grep -v '^.*sorry: ifnone' || true
	test -s $@

# compile the logic testbench
$(LOGIC_TB): benches/logic/suklat_trim_tb.sv $(LOGIC_SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -s suklat_trim_tb -o $@ $^ \
	  $(STDCELL_V)/sg13g2_stdcell.v $(STDCELL_V)/sg13g2_udp.v 2>&1 | grep -v '^.*sorry: ifnone' || true
	test -s $@

# run the logic testbench
logic: $(LOGIC_TB)
	vvp -n $(LOGIC_TB)

# install the Python packages of the benches and tests
setup:
	python3 -m pip install -q --disable-pip-version-check numpy scipy pytest

# run the whole comparator at typical: calibration and decisions
sim: setup all
	signoff sim signoff/suklat.toml function --corner typical

# run the measurement tests
pytest: setup
	python3 -m pytest -q tests

# run every sign-off configuration and print the open items
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: setup all pytest signoff pending

clean:
	rm -rf build
