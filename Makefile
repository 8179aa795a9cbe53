CONFIG := signoff/sukcco.toml
LOGIC := build/logic
RTL := rtl/sukcco_gray_counter.sv rtl/sukcco_frame.sv
PYTHON ?= python3

.PHONY: all logic logic-bench logic-cases tables test check clean

all: logic layout
	signoff sim $(CONFIG) sense grounded whole powerdown --corner tt --samples 0

logic: $(LOGIC)/sukcco_frame_cosim.vvp $(LOGIC)/sukcco_frame_tb.vvp

$(LOGIC)/sukcco_frame_cosim.vvp: bench/sukcco_frame_cosim.sv $(RTL)
	mkdir -p $(LOGIC)
	iverilog -g2012 -o $@ bench/sukcco_frame_cosim.sv $(RTL)

$(LOGIC)/sukcco_frame_tb.vvp: bench/sukcco_frame_tb.sv $(RTL)
	mkdir -p $(LOGIC)
	iverilog -g2012 -o $@ bench/sukcco_frame_tb.sv $(RTL)

logic-bench: $(LOGIC)/sukcco_frame_tb.vvp
	vvp -n $<

# rewrites the edge streams in tests/cases that logic-bench replays
logic-cases:
	$(PYTHON) model/streams.py

tables:
	$(PYTHON) tables/sweep.py

.PHONY: layout layout-png plots

layout:
	$(PYTHON) layout/sukcco_layout.py build/layout

layout-png:
	$(PYTHON) layout/sukcco_layout.py build/layout --pictures doc

# the datasheet's plots, from one run of the model and whole benches at the three corners
plots: logic layout-png
	signoff sim $(CONFIG) model whole --corner tt,slow,fast --samples 0 -j $(RUN_JOBS) --out build/plots
	$(PYTHON) doc/plots.py build/plots doc

test: logic
	$(PYTHON) -m pytest -q tests

check: test layout
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

CROSSINGS := slow,fast_low_supply,slow_best_passives,fast_worst_passives,fast_iref_high,slow_iref_low,fast_cold
MODE_CHANGES := en_short_low,en_before_edge,en_after_edge,both_falls_running,both_rises_running
RUN_JOBS ?= 3

.PHONY: crossings mode-change

# once each, outside CI; the figures are recorded in doc/design_notes.md
crossings: layout
	mkdir -p build
	signoff sim signoff/runs/crossings.toml sense --corner $(CROSSINGS) --samples 0 -j $(RUN_JOBS) \
	  --out build/crossings >build/crossings.log 2>&1; \
	  status=$$?; cat build/crossings.log; exit $$status

mode-change: logic layout
	mkdir -p build
	signoff sim signoff/runs/mode_change.toml mode_change --corner $(MODE_CHANGES) --samples 0 -j $(RUN_JOBS) \
	  --out build/mode_change >build/mode_change.log 2>&1; \
	  status=$$?; cat build/mode_change.log; exit $$status

.PHONY: mismatch

# 20 samples at slow and fast on the short rest bench, outside CI; the figures are recorded in doc/design_notes.md
mismatch: layout
	mkdir -p build
	signoff sim signoff/runs/mismatch.toml rest --corner slow,fast --samples 20 -j $(RUN_JOBS) \
	  --out build/mismatch >build/mismatch.log 2>&1; \
	  status=$$?; cat build/mismatch.log; exit $$status

clean:
	rm -rf build

DECIMATOR := build/decimator
DECIMATOR_RTL := rtl/sukcco_decimator.sv rtl/sukcco_clock_gate.sv rtl/sukcco_decimator_coefficients.svh

.PHONY: decimator decimator-bench decimator-cases decimator-coefficients

decimator: $(DECIMATOR)/sukcco_decimator_tb.vvp

$(DECIMATOR)/sukcco_decimator_tb.vvp: bench/sukcco_decimator_tb.sv $(DECIMATOR_RTL)
	mkdir -p $(DECIMATOR)
	iverilog -g2012 -I rtl -o $@ bench/sukcco_decimator_tb.sv $(filter %.sv,$(DECIMATOR_RTL))

decimator-bench: $(DECIMATOR)/sukcco_decimator_tb.vvp
	vvp -n $<

# rewrites rtl/sukcco_decimator_coefficients.svh, which the RTL and model/decimator.py read
decimator-coefficients:
	$(PYTHON) model/decimator_design.py

# rewrites the frame streams in tests/cases that decimator-bench replays
decimator-cases:
	$(PYTHON) model/frame_streams.py

.PHONY: flow-bench

# the flow, the activity bench on its netlist and the power analysis write to
# a log, so only the figures reach signoff
flow-bench:
	mkdir -p build
	./flow/run.sh >build/flow.log 2>&1 || { tail -n 40 build/flow.log >&2; exit 1; }
	$(PYTHON) flow/report.py
