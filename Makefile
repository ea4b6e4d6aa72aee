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
JOBS ?= 8

.PHONY: sim corners mc crossings crossing-ff-low-hot crossing-ff-high-cold crossing-sf-hot crossing-fs-cold test unit signoff stimuli array count layout model bist datasheet clean

# whole macro, checkerboard and inverse, one corner and mode
sim:
	signoff sim $(CONFIG) pattern --corner $(CORNER) --at mode=$(MODE_NUMBER)

# full checkerboard at the five locked corners in every mode; results kept, failures too
corners:
	@mkdir -p runs
	signoff sim $(CONFIG) pattern --corner tt,ss,ff,sf,fs --at mode=0,1,2 -j $(JOBS) \
	  --out runs/corners > runs/corners.txt 2>&1; status=$$?; cat runs/corners.txt; exit $$status

# long mismatch runs of the cell and sense-amplifier margins; results kept, failures too
mc:
	@mkdir -p runs
	signoff sim $(CONFIG) snm wtp offset --corner tt,ss,ff,sf,fs --samples 300 -j $(JOBS) \
	  --out runs/mc > runs/mc.txt 2>&1; status=$$?; cat runs/mc.txt; exit $$status

# shortest bench of each block, nominal, at the supply and temperature ends that the
# locked corners leave out; one call per crossing, run together with make -j2 crossings
CROSSING_BENCHES := cycle snm wtp offset bitline
crossing = @mkdir -p runs; signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner $(1) \
  --at vdd=$(2) --at temp=$(3) --samples 0 -j 2 --out runs/$@ > runs/$@.txt 2>&1; \
  status=$$?; cat runs/$@.txt; exit $$status

crossings: crossing-ff-low-hot crossing-ff-high-cold crossing-sf-hot crossing-fs-cold

crossing-ff-low-hot:
	$(call crossing,ff,1.08,70)

crossing-ff-high-cold:
	$(call crossing,ff,1.32,0)

crossing-sf-hot:
	$(call crossing,sf,1.08,70)

crossing-fs-cold:
	$(call crossing,fs,1.08,0)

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
