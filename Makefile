# Suklat

STDCELL_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
LOGIC_SOURCES := rtl/suklat_trim.sv
COSIM := build/cosim/suklat_trim.vvp
CONFIGS := $(wildcard signoff/*.toml)
JOBS := $(shell nproc)

.PHONY: all setup sim logic layout test pytest signoff pending offset-20 crossings clean

LOGIC_TB := build/logic/suklat_trim_tb.vvp
LAYOUT := build/layout/suklat_preamp.gds build/layout/suklat_latch.gds build/layout/suklat_dac.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

all: $(COSIM) $(LOGIC_TB) $(LAYOUT)

# draw the core blocks
$(LAYOUT) &: layout/suklat_layout.tcl
	mkdir -p build/layout
	rm -f $(LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/suklat_layout.tcl < /dev/null > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	for gds in $(LAYOUT); do test -s $$gds || { echo "missing $$gds"; exit 1; }; done

layout: $(LAYOUT)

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

# run the offset bench on 20 mismatch samples at slow_cold and at fast_hot (outside CI)
offset-20: setup all
	signoff sim signoff/suklat.toml offset --corner slow_cold,fast_hot --samples 20 \
	  -j $(JOBS) --out build/offset-20

# run the delay and block benches once at the crossings of the ranges (outside CI)
CROSS_BENCHES := delay_fast delay_slow block_bias block_preamp block_latch block_srlatch block_dac
crossings: setup all
	signoff sim benches/crossings.toml $(CROSS_BENCHES) --corner slow_cold --at temp=85 \
	  -j $(JOBS) --out build/crossings/ss_1v08_85
	signoff sim benches/crossings.toml $(CROSS_BENCHES) --corner fast_hot --at vdd=1.08 --at temp=85 \
	  -j $(JOBS) --out build/crossings/ff_1v08_85
	signoff sim benches/crossings.toml $(CROSS_BENCHES) --corner fast_hot --at temp=-20 \
	  -j $(JOBS) --out build/crossings/ff_1v32_m20
	signoff sim benches/crossings.toml $(CROSS_BENCHES) --corner slow_cold --at vcm=0.90 --at temp=-20 \
	  -j $(JOBS) --out build/crossings/slow_cold_vcm_0v90
	signoff sim benches/crossings.toml $(CROSS_BENCHES) --corner fast_hot --at vcm=0.80 --at temp=85 \
	  -j $(JOBS) --out build/crossings/fast_hot_vcm_0v80
	signoff sim benches/crossings.toml $(CROSS_BENCHES) --corner ss_res_bcs,ff_res_wcs \
	  -j $(JOBS) --out build/crossings/res_cap

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: setup all pytest signoff pending

clean:
	rm -rf build
