# Dattwin: simulation, sign-off and regeneration targets

CONFIG := signoff/dattwin.toml
CORNER ?= tt
MODE ?= normal
MODE_normal := 0
MODE_norm := 0
MODE_hs := 1
MODE_dep := 2
MODE_NUMBER = $(or $(MODE_$(MODE)),$(error MODE must be normal, hs or dep))
PYTHON ?= python3
CORNERS := tt ss ff sf fs

.PHONY: sim corners mc test unit signoff stimuli array count layout model bist datasheet clean

# whole macro, checkerboard and inverse, one corner and mode
sim:
	signoff sim $(CONFIG) pattern --corner $(CORNER) --at mode=$(MODE_NUMBER)

# full checkerboard at every corner, mode and temperature end; results kept, failures too
corners:
	@mkdir -p runs
	@for corner in $(CORNERS); do for mode in 0 1 2; do for temp in 0 70; do \
	  echo "== pattern $$corner mode=$$mode temp=$$temp"; \
	  signoff sim $(CONFIG) pattern --corner $$corner --at mode=$$mode,temp=$$temp 2>&1 | tail -n 3; \
	done; done; done | tee runs/corners.txt

# long mismatch runs of the cell and sense-amplifier margins; results kept, failures too
mc:
	@mkdir -p runs
	@for bench in snm wtp offset; do for corner in $(CORNERS); do \
	  echo "== $$bench $$corner, 300 samples"; \
	  signoff sim $(CONFIG) $$bench --corner $$corner --samples 300 2>&1 | tail -n 3; \
	done; done | tee runs/mc.txt

test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff:
	signoff run $(CONFIG)

stimuli:
	$(PYTHON) tools/stimulus.py
	$(PYTHON) tools/array_state.py --pattern checkerboard --cells 0-1:0-15,2-15:0 > bench/stim/bitline_checkerboard.ic
	$(PYTHON) tools/array_state.py --prefix xarr --pattern checkerboard > bench/stim/leakage_checkerboard.ic
	$(PYTHON) tools/array_state.py --pattern checkerboard --cells 0-15:0 > bench/stim/column_checkerboard.ic

array:
	$(PYTHON) tools/gen_array.py

# transistors of the whole macro, through the kit's standard cells
count:
	$(PYTHON) tools/count_devices.py dattwin spice/*.sp

layout model bist datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
