# Esparl: set-up, tests, benches and plots
PYTHON ?= python3
CORNER ?= tt
export PYTHONPATH := $(CURDIR)

.PHONY: setup test rtl layout extract merge ratios layout-plot logic flow noise loop loop-full duty-chain tables plots signoff clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

# esparl_ctrl: lint, synthesis without latches, and an Icarus build
RTL := $(sort $(wildcard rtl/*.sv))
rtl:
	mkdir -p build/rtl
	verilator --lint-only -Wall --top-module esparl_ctrl $(RTL)
	TMPDIR=/tmp yosys -q -l build/rtl/yosys.log -p "read_slang $(RTL); synth -top esparl_ctrl; \
	  select -assert-none t:\$$dlatch t:\$$_DLATCH_*; stat"
	iverilog -g2012 -s esparl_ctrl -o build/rtl/esparl_ctrl.vvp $(RTL)

# drawn blocks: GDS from each block's gdstk script, Magic's extraction through the block's own
# configuration, then the merged netlist that signoff/esparl.toml and esparl.dev simulate
# (checked against Magic's, never committed)
DRAWN := $(filter-out kit,$(basename $(notdir $(wildcard layout/*.py))))

layout: setup
	for block in $(DRAWN); do $(PYTHON) layout/$$block.py build/layout/$$block.gds || exit 1; done

extract: layout
	for block in $(DRAWN); do signoff extract signoff/$$block.toml $$block || exit 1; done

merge: extract
	for block in $(DRAWN); do \
	  $(PYTHON) -m esparl.merge build/extracted/$$block.spice build/merged/$$block.spice || exit 1; \
	done

# extracted against schematic oscillator frequency, to doc/vco-ratios.md (a few minutes)
ratios: merge
	$(PYTHON) scripts/vco_ratio.py

# the oscillator alone, then every drawn block side by side
layout-plot: layout
	$${PYTHON_EXE:?PYTHON_EXE names the Python with the klayout module} scripts/plot_layout.py build/layout/vco.gds doc/plots/vco_layout.png
	$${PYTHON_EXE} scripts/plot_layout.py $(foreach block,$(DRAWN),build/layout/$(block).gds) doc/plots/blocks_layout.png

logic: setup rtl
	signoff sim signoff/esparl.toml logic

# esparl_ctrl through OpenROAD-flow-scripts, then its slack, routing and power figures
flow: setup
	flow/run.sh build/flow
	$(PYTHON) -m esparl.benches.flow --read build/flow

# main job: the loop at one corner through signoff, then its lock transient plot
loop: setup merge
	signoff sim signoff/esparl.toml loop --corner $(CORNER)
	$(PYTHON) scripts/plot_lock.py build/signoff/esparl.sim.loop/spec/loop/$(CORNER) doc/plots/lock_$(CORNER).png

# whole transistor loop at one corner (long; results go to doc/loop-cpu.md by hand of the run log)
loop-full: setup merge
	mkdir -p build/full/$(CORNER)
	eval "$$($(PYTHON) -m esparl.dev $(CORNER) --dir build/full/$(CORNER))" && \
	  $(PYTHON) -m esparl.bench loop --mode full | tee build/full/$(CORNER)/figures.txt

# jitter estimate at every corner through signoff (the row binds at ss), each corner's figures
# kept in build/noise, then the phase noise plot of ss
noise: setup merge
	mkdir -p build/noise
	for corner in tt ff ss; do \
	  signoff sim signoff/esparl.toml noise --corner $$corner > build/noise/$$corner.txt || exit 1; \
	  cat build/noise/$$corner.txt; \
	done
	$(PYTHON) scripts/plot_noise.py build/signoff/esparl.sim.noise/spec/noise/ss doc/plots/phase_noise_ss.png

# oscillator, out_buffer and div2 near 1.0 GHz at one corner, or a crossing with TEMP, VDD, RES and CAP
duty-chain: merge
	$(PYTHON) -m esparl.blocks.duty_chain $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD)) \
	  $(if $(RES),--res $(RES)) $(if $(CAP),--cap $(CAP))

tables: setup
	$(PYTHON) scripts/sizing_tables.py

plots: setup
	$(PYTHON) scripts/plot_tuning.py $(foreach corner,tt ss ff,build/signoff/esparl/spec/tuning/$(corner)) doc/plots/tuning.png

signoff: merge
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
