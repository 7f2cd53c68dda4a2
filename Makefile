# Texora: trimmed sub-1 V bandgap reference on IHP SG13G2

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/texora.toml
CORE_CONFIG := signoff/tx_core.toml
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
BLOCKS := build/blocks
CORNERS := tt slow_cold fast_hot

export PDK_ROOT ?= /opt/pdk

.PHONY: all typical test check cells layout gds picture code-sweep ota-offset buf-ol mirror-ratio loop-dc loop-dc-core code-change trimdrv-static blocks startup-mc crossings trim-yield clean

all: cells layout

# regenerate the typed-out core netlist
cells: cells/tx_core.sp

cells/tx_core.sp: tools/gen_core.py
	$(PYTHON) tools/gen_core.py

# the drawn core and the netlist that is simulated for it
layout: build/netlists/tx_core.spice

gds: build/layout/tx_core.gds

build/layout/tx_core.gds: tools/draw_core.py tools/core_sizes.py
	$(LAYOUT_PYTHON) tools/draw_core.py $@

build/netlists/tx_core.spice: build/layout/tx_core.gds cells/tx_core.sp tools/own_netlist.py
	$(SIGNOFF) extract $(CORE_CONFIG) tx_core -D core_netlist=
	$(PYTHON) tools/own_netlist.py build/extracted/tx_core.spice $@

# the picture of the layout in doc/, generated from the GDS
picture: build/layout/tx_core.gds
	klayout -zz -r tools/plot_core.py -rd gds=build/layout/tx_core.gds -rd png=doc/tx_core.png

# the macro at typical: trimmed VREF and trim code of a nominal part, supply current
typical: cells layout
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 0 --out build/typical/trim
	$(SIGNOFF) sim $(CONFIG) idd --corner tt --out build/typical/idd

# the tests: trim procedure and bench measurements, then the whole sign-off
test: cells layout
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(CORE_CONFIG)

check: test

# block benches, recorded in doc/block_benches.rst
# one bench at each corner: $(call each_corner,bench,flags)
define each_corner
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) $(1) --corner $$corner $(2) --out $(BLOCKS)/$(1)_$$corner || exit 1; \
	done
endef

code-sweep: cells
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) code_sweep --corner $$corner --at temp=27 --out $(BLOCKS)/code_sweep_$$corner || exit 1; \
	  $(PYTHON) tools/fit_law.py $(BLOCKS)/code_sweep_$$corner/spec/code_sweep/$${corner}_temp_27.0/run.log || exit 1; \
	done

ota-offset: cells
	$(call each_corner,ota_offset,--schematic)

buf-ol: cells
	$(call each_corner,buf_ol)

mirror-ratio: cells
	$(call each_corner,mirror_ratio)

loop-dc: cells
	$(call each_corner,loop_dc)

loop-dc-core: cells
	$(call each_corner,loop_dc_core,--schematic)

# start-up over 30 mismatch samples at each corner, recorded in doc/block_benches.rst
startup-mc: cells
	$(SIGNOFF) sim benches/startup_mc.toml startup startup_resistive --samples 30 --out $(BLOCKS)/startup_mc

# each block's shortest benches at the crossings of the ranges, recorded in doc/block_benches.rst
crossings: cells
	$(SIGNOFF) sim benches/crossings.toml psrr pm_core pm_buf startup startup_resistive op_check loop_dc mirror_ratio buf_ol buf_cl --out $(BLOCKS)/crossings

code-change: cells
	$(call each_corner,code_change)

trimdrv-static: cells
	$(call each_corner,trimdrv_static)

blocks: code-sweep ota-offset buf-ol mirror-ratio loop-dc loop-dc-core code-change trimdrv-static

# trim yield of the Verilog-A model, 1000 parts drawn from 30 mismatch samples at each corner
TRIM_YIELD := build/trim_yield

# The three corners run side by side, two cores each, to leave the rest of the machine free.
trim-yield: cells layout
	mkdir -p $(TRIM_YIELD)
	set --; \
	for corner in $(CORNERS); do \
	  echo "trim-yield: model benches at $$corner, log in $(TRIM_YIELD)/$$corner.log"; \
	  { $(SIGNOFF) sim $(CONFIG) model_parameters --corner $$corner --samples 0 -j 2 --out $(TRIM_YIELD)/$${corner}_nominal && \
	    $(SIGNOFF) sim $(CONFIG) model_parameters --corner $$corner --samples 30 -j 2 --out $(TRIM_YIELD)/$${corner}_samples; \
	  } > $(TRIM_YIELD)/$$corner.log 2>&1 & \
	  set -- "$$@" "$$corner:$$!"; \
	done; \
	status=0; \
	for job in "$$@"; do \
	  if wait $${job#*:}; then echo "trim-yield: model benches at $${job%%:*} done"; \
	  else echo "trim-yield: signoff failed at $${job%%:*}, see $(TRIM_YIELD)/$${job%%:*}.log"; status=1; fi; \
	done; \
	exit $$status
	$(PYTHON) -m benches.commands.trim_yield --runs $(TRIM_YIELD) --parts 1000 --samples 30

clean:
	rm -rf build
