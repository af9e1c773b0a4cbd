# Suklat

STDCELL_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
LOGIC_SOURCES := rtl/suklat_trim.sv
COSIM := build/cosim/suklat_trim.vvp
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS = $(filter-out %.limits.toml,$(CONFIGS))
JOBS := $(shell nproc)

.PHONY: all setup sim logic logic-sv flow plots layout pex test pytest signoff pending offset-20 memory rate-shift model-samples crossings clean

LOGIC_TB := build/logic/suklat_trim_tb.vvp
BLOCKS := suklat_preamp suklat_latch suklat_dac
LAYOUT := $(BLOCKS:%=build/layout/%.gds)
PEX := $(BLOCKS:%=build/pex/%.spice)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

all: $(COSIM) $(LOGIC_TB) $(LAYOUT) $(PEX)

# draw one block
build/layout/%.gds: layout/%.tcl layout/suklat_primitives.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	test -s $@ || { echo "missing $@"; exit 1; }

layout: $(LAYOUT)

# extract one drawn block and merge its parallel fingers, for the comparator's rows
build/pex/%.spice: build/layout/%.gds layout/suklat_extract.tcl scripts/merge_parallel.py cells/%.spice
	rm -rf build/pex/$*
	mkdir -p build/pex/$*
	SUKLAT_CELL=$* $(MAGIC) layout/suklat_extract.tcl < /dev/null > build/pex/$*/magic.log 2>&1 \
	  || { tail -20 build/pex/$*/magic.log; exit 1; }
	python3 scripts/merge_parallel.py build/pex/$*/$*.flat.spice cells/$*.spice $@
	python3 scripts/wiring.py $@ $(PAIRS_$*) > build/pex/$*.wiring || { rm -f $@; exit 1; }

# print each block's wiring and its differential pairs
PAIRS_suklat_preamp := inp:inn outp:outn
PAIRS_suklat_latch := outp:outn lp:ln
PAIRS_suklat_dac := outp:outn
pex: $(PEX)
	@for cell in $(BLOCKS); do echo "== $$cell wiring"; cat build/pex/$$cell.wiring; done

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

# run the logic bench: the trim logic around the comparator model, in cocotb on Icarus
logic:
	python3 benches/logic/run_logic.py

# run the SystemVerilog bench of the trim logic with its toy comparator
logic-sv: $(LOGIC_TB)
	vvp -n $(LOGIC_TB)

# take the trim logic through the stock OpenROAD flow and time it at slow and fast
flow:
	python3 flow/run_flow.py

# install the Python packages of the benches and tests
setup:
	python3 -m pip install -q --disable-pip-version-check numpy scipy pytest 'cocotb>=2.0,<3'

# run the whole comparator at typical: calibration and decisions
sim: setup all
	signoff sim signoff/suklat.toml function --corner typical

# run the measurement tests
pytest: setup
	python3 -m pytest -q tests

# run every sign-off configuration at once, each into its own log, then print the logs in order;
# the block configurations share the cores with the comparator's runs instead of waiting for them
signoff: all
	@mkdir -p build/signoff-logs; rm -f build/signoff-logs/*; \
	for config in $(RUN_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/signoff-logs/$$name.log 2>&1; \
	    echo $$? > build/signoff-logs/$$name.rc ) & \
	done; wait; status=0; \
	for config in $(RUN_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/signoff-logs/$$name.log; \
	  test "$$(cat build/signoff-logs/$$name.rc 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

# run the offset bench on 20 mismatch samples at slow_cold and at fast_hot (outside CI)
offset-20: setup all
	signoff sim signoff/suklat.toml offset --corner slow_cold,fast_hot --samples 20 \
	  -j $(JOBS) --out build/offset-20

# run the memory bench at every corner and temperature, and the rate shift on six mismatch samples
# at every corner and temperature (outside CI)
memory: setup all
	signoff sim signoff/suklat.toml memory --corner typical,slow_cold,fast_hot --at temp=-20,27,85 \
	  --at group=0,1 -j $(JOBS) --out build/memory

rate-shift: setup all
	signoff sim signoff/suklat.toml rate_shift --corner typical,slow_cold,fast_hot --at temp=-20,27,85 \
	  --samples 6 -j $(JOBS) --out build/rate-shift

# run the delay and block benches once at the crossings of the ranges (outside CI)
CROSS_DELAYS := delay_fast delay_slow
CROSS_BLOCKS := block_bias block_preamp block_latch block_srlatch block_dac
CROSSINGS := ss_1v08_85:slow_cold:--at_temp=85 ff_1v08_85:fast_hot:--at_vdd=1.08_--at_temp=85 \
  ff_1v32_m20:fast_hot:--at_temp=-20 slow_cold_vcm_0v90:slow_cold:--at_vcm=0.90_--at_temp=-20 \
  fast_hot_vcm_0v80:fast_hot:--at_vcm=0.80_--at_temp=85 res_cap:ss_res_bcs,ff_res_wcs:
# the delay benches on the extracted blocks, the block benches (which probe inner devices) on the schematic;
# only the preamplifier's bench has an input, so it alone runs at the common-mode crossings
crossings: setup all
	@pids=""; for crossing in $(CROSSINGS); do \
	  name=$${crossing%%:*}; rest=$${crossing#*:}; corner=$${rest%%:*}; at=$$(echo $${rest#*:} | tr _ ' '); \
	  signoff sim benches/crossings.toml $(CROSS_DELAYS) --corner $$corner $$at -j $(JOBS) \
	    --out build/crossings/$$name > build/crossings_$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	  blocks="$(CROSS_BLOCKS)"; case $$at in *vcm*) blocks=block_preamp;; esac; \
	  signoff sim benches/crossings.toml $$blocks --corner $$corner $$at --schematic -j 1 \
	    --out build/crossings/$${name}_blocks > build/crossings_$${name}_blocks.log 2>&1 & pids="$$pids $$!:$${name}_blocks"; \
	done; \
	failed=""; for entry in $$pids; do wait $${entry%%:*} || failed="$$failed $${entry#*:}"; done; \
	tail -n 4 build/crossings_*.log; \
	if [ -n "$$failed" ]; then echo "crossings failed:$$failed"; exit 1; fi

# run the model bench at the three corners and draw the datasheet's plots, with the drawn core
plots: setup all
	python3 -m pip install -q --disable-pip-version-check matplotlib
	signoff sim signoff/suklat.toml model --corner typical,slow_cold,fast_hot -j 3 --out build/model-runs
	python3 scripts/datasheet_plots.py --runs build/model-runs/spec/model
	klayout -zz -r scripts/layout_picture.py -rd out=doc/plots/layout_core.png

pending:
	@echo "== signoff/pending"; cat signoff/pending

# compare the model's residual with the transistors' on the offset bench's samples of the last run
model-samples:
	python3 scripts/model_samples.py build/signoff/suklat

test: setup all pytest signoff model-samples pending

clean:
	rm -rf build
