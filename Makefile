# Dattwin: simulation, sign-off and regeneration targets

CONFIG := signoff/dattwin.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS := build/layout/array7t.gds
EXTRACTED := build/extracted/array7t_reduced.spice
COLUMN_CELLS := precharge senseamp wdriver
MODEL_CORNERS := tt,ss,ff,sf,fs
CORNER ?= tt
MODE ?= normal
MODE_normal := 0
MODE_norm := 0
MODE_hs := 1
MODE_dep := 2
MODE_NUMBER = $(or $(MODE_$(MODE)),$(error MODE must be normal, hs or dep))
PYTHON ?= python3
JOBS ?= 8

.PHONY: elmore gds extract model-update model-plots cell-plots layout-png sim corners mc low-supply crossings crossing-ff-low-hot crossing-ff-high-cold crossing-sf-hot crossing-fs-cold test unit signoff stimuli array count layout model bist flow datasheet clean

# whole macro, checkerboard and inverse, one corner and mode
sim: extract
	signoff sim $(CONFIG) pattern --corner $(CORNER) --at mode=$(MODE_NUMBER)

# full checkerboard at the five locked corners in every mode; results kept, failures too
corners: extract
	@mkdir -p runs
	signoff sim $(CONFIG) pattern --corner tt,ss,ff,sf,fs --at mode=0,1,2 -j $(JOBS) \
	  --out runs/corners > runs/corners.txt 2>&1; status=$$?; cat runs/corners.txt; exit $$status

# long mismatch runs of the cell and sense-amplifier margins; results kept, failures too
# (MC_BENCHES=offset runs the sense amplifier's part alone)
MC_BENCHES ?= snm wtp offset
mc: extract
	@mkdir -p runs
	signoff sim $(CONFIG) $(MC_BENCHES) --corner tt,ss,ff,sf,fs --samples 300 -j $(JOBS) \
	  --out runs/mc > runs/mc.txt 2>&1; status=$$?; cat runs/mc.txt; exit $$status

# shortest bench of each block, nominal, at the supply and temperature ends that the
# locked corners leave out; one call per crossing, run together with make -j2 crossings
CROSSING_BENCHES := cycle snm wtp offset bitline
crossing = @mkdir -p runs; signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner $(1) \
  --at vdd=$(2) --at temp=$(3) --samples 0 -j 2 --out runs/$@ > runs/$@.txt 2>&1; \
  status=$$?; cat runs/$@.txt; exit $$status

# the cycle bench below the supply range, at every corner and mode; a record, not a row
low-supply: extract
	@mkdir -p runs
	signoff sim $(CONFIG) cycle --corner tt,ss,ff,sf,fs --at vdd=0.9,0.8 --at mode=0,1,2 -j $(JOBS) \
	  --out runs/low-supply > runs/low-supply.txt 2>&1; status=$$?; cat runs/low-supply.txt; exit $$status

crossings: crossing-ff-low-hot crossing-ff-high-cold crossing-sf-hot crossing-fs-cold

crossing-ff-low-hot: extract
	$(call crossing,ff,1.08,70)

crossing-ff-high-cold: extract
	$(call crossing,ff,1.32,0)

crossing-sf-hot: extract
	$(call crossing,sf,1.08,70)

crossing-fs-cold: extract
	$(call crossing,fs,1.08,0)

test: unit extract model signoff

unit:
	$(PYTHON) -m unittest discover -s tests -v

# every configuration, each to its own verdict; a failed one does not stop the next
signoff: extract
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# the drawn array and column cells, built from their scripts; never committed
gds:
	$(PYTHON) layout/array7t.py
	$(PYTHON) layout/column.py

# Magic's extraction of the array and the column cells, through signoff, with their smallest
# couplings moved to ground
$(EXTRACTED): layout/array7t.py layout/column.py tools/reduce_couplings.py spice/array7t.sp \
  spice/bitcell7t.sp $(COLUMN_CELLS:%=spice/%.sp)
	$(MAKE) extract

extract: gds
	signoff extract signoff/array7t.toml array7t
	signoff extract signoff/column.toml $(COLUMN_CELLS)
	for cell in array7t $(COLUMN_CELLS); do \
	  $(PYTHON) tools/reduce_couplings.py build/extracted/$$cell.spice build/extracted/$${cell}_reduced.spice \
	    --cell $$cell --ground VSS --below 50e-18 || exit 1; \
	done

# draw the array and the column, then DRC, LVS, extraction and the rows of both
layout: extract
	@status=0; for config in signoff/array7t.toml signoff/column.toml; do \
	  signoff run $$config || status=1; done; exit $$status

# the wordline's Elmore delay before and after its strap, from one cell's wordline load at tt
elmore: extract
	signoff sim signoff/array7t.toml wordline_load --corner tt --out build/elmore > build/elmore.txt
	@load=$$(sed -n 's/.*cell_load_ff=\([0-9.eE+-]*\).*/\1/p' build/elmore.txt); \
	[ -n "$$load" ] || { echo "elmore: no cell load in build/elmore.txt" >&2; exit 1; }; \
	echo "cell load $$load fF"; \
	echo "unstrapped poly, wire of the unstrapped extraction (6.0 fF):"; \
	$(PYTHON) tools/wordline_elmore.py --cell-load-ff $$load --wire-ff 6.0 --unstrapped && \
	echo "strapped, wire of this extraction:" && \
	$(PYTHON) tools/wordline_elmore.py --cell-load-ff $$load --extracted build/extracted/array7t.spice

# pictures of the drawn array and one column for the README and the datasheet (generated,
# committed)
layout-png: gds
	$(PYTHON) tools/layout_png.py $(GDS) array7t doc/img/array7t_pair.png --window 0.4 -0.4 3.84 6.85 --width 420
	$(PYTHON) tools/layout_png.py $(GDS) array7t doc/img/array7t.png --width 600
	$(PYTHON) layout/column.py --stack
	$(PYTHON) tools/layout_png.py build/layout/column_stack.gds column_stack doc/img/column.png --width 320

stimuli:
	$(PYTHON) tools/stimulus.py
	$(PYTHON) tools/array_state.py --pattern checkerboard --cells 0-1:0-15,2-15:0 > bench/stim/bitline_checkerboard.ic
	$(PYTHON) tools/array_state.py --prefix xarr --pattern checkerboard > bench/stim/array_checkerboard.ic
	$(PYTHON) tools/array_state.py --pattern checkerboard --cells 0-15:0 > bench/stim/column_checkerboard.ic

array:
	$(PYTHON) tools/gen_array.py

# transistors of the whole macro, through the kit's standard cells
count:
	$(PYTHON) tools/count_devices.py dattwin spice/*.sp

# the model's parameters at every locked corner, in one signoff sim call (sample 1 fits the
# access stages, sample 2 the reads and writes), into build/model/params
model: $(EXTRACTED)
	signoff sim $(CONFIG) model_fit --corner $(MODEL_CORNERS) --samples 2 -j $(JOBS) \
	  --out build/model/runs
	$(PYTHON) tools/model_fit.py params --runs build/model/runs --out build/model/params

# after a design change: the parameters just built become the committed ones
model-update:
	@mkdir -p model/params
	cp build/model/params/*.svh model/params/

# the model's curves for the datasheet (generated, committed): from make model's runs and,
# where it exists, the model bench of the last sign-off run
model-plots:
	$(PYTHON) tools/model_plots.py --out doc/img

# the March C- self-test around the model and its reset test, in Icarus
bist:
	$(PYTHON) tools/model_tb.py bist --work build/bist

# the sequencer through the stock OpenROAD flow, into build/flow
flow:
	$(PYTHON) flow/run.py build/flow

# the cell's curves for the datasheet (generated, committed): nominal tt, the read butterfly
# at the dependable SNM condition and the write trip at the high-speed write condition, each
# beside its own margin bench
cell-plots:
	signoff sim $(CONFIG) butterfly snm --corner tt --at vdd=1.08 --at temp=70 --samples 0 \
	  -j 1 --out build/cell_plots/read
	signoff sim $(CONFIG) write_trip wtp --corner tt --at vdd=1.08 --at temp=0 --samples 0 \
	  -j 1 --out build/cell_plots/write
	$(PYTHON) tools/cell_plots.py --read build/cell_plots/read --write build/cell_plots/write \
	  --out doc/img

# the datasheet (generated, committed) from the last sign-off run of each configuration
SIGNOFF_RUNS ?= build/signoff
datasheet:
	$(PYTHON) tools/datasheet.py --signoff $(SIGNOFF_RUNS)

clean:
	rm -rf build
