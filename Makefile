CONFIG := signoff/sukcco.toml
LOGIC := build/logic
RTL := rtl/sukcco_gray_counter.sv rtl/sukcco_frame.sv
PYTHON ?= python3

.PHONY: all logic logic-bench tables test check clean

all: logic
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

tables:
	$(PYTHON) tables/sweep.py

test: logic
	$(PYTHON) -m pytest -q tests

check: test
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
