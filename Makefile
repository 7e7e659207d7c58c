PYTHON ?= python3
SIZES := designs/opamp1.sizes.toml
export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk

.PHONY: all views gmid design refine refine-study netlist layout rtl signoff test unit matching promote promote-design promote-refined input-range clean

all: views signoff

views: netlist layout

gmid: build/gmid/done

build/gmid/done: signoff/opamp1.limits.toml opsizer/gmid.py
	$(PYTHON) -m opsizer gmid signoff/opamp1.limits.toml build/gmid
	touch $@

design: build/opamp1/design.toml

build/opamp1/design.toml: designs/opamp1.toml signoff/opamp1.limits.toml build/gmid/done opsizer/design.py opsizer/loopgain.py
	$(PYTHON) -m opsizer design designs/opamp1.toml signoff/opamp1.limits.toml build/gmid $@

# Not part of make test: a run of the default budget takes about seven minutes on 6 cores.
REFINE_EVALUATIONS ?= 12
REFINE_SEED ?= 1
refine: build/opamp1/refined.toml

build/opamp1/refined.toml: build/opamp1/design.toml opsizer/refine.py
	$(PYTHON) -m opsizer refine designs/opamp1.toml signoff/opamp1.limits.toml build/gmid build/opamp1/design.toml $@ \
	  --evaluations $(REFINE_EVALUATIONS) --seed $(REFINE_SEED) --history build/opamp1/refine_history.csv

# refine against the blind optimiser over three seeds at one budget, for the sizing notes
STUDY_EVALUATIONS ?= 16
STUDY_SEEDS ?= 1 2 3
refine-study: build/opamp1/design.toml
	@mkdir -p build/opamp1/study
	@for seed in $(STUDY_SEEDS); do for method in refine blind; do \
	  $(PYTHON) -m opsizer refine designs/opamp1.toml signoff/opamp1.limits.toml build/gmid build/opamp1/design.toml \
	    build/opamp1/study/$${method}_$${seed}.toml --evaluations $(STUDY_EVALUATIONS) --seed $$seed \
	    $$( [ $$method = blind ] && echo --blind ) --history build/opamp1/study/$${method}_$${seed}.csv \
	    > build/opamp1/study/$${method}_$${seed}.log 2>&1; \
	  echo "$$method seed $$seed: exit $$?, $$(tail -1 build/opamp1/study/$${method}_$${seed}.log)"; \
	done; done
	$(PYTHON) -m opsizer study build/opamp1/study/*.csv

netlist: build/cells/opamp1.spice

build/cells/opamp1.spice: $(SIZES) opsizer/templates/opamp1.spice.j2 opsizer/netlist.py opsizer/sizes.py
	$(PYTHON) -m opsizer netlist $(SIZES) $@

# The switched-capacitor network of integrator1, which its bench includes.
NETWORK_SIZES := designs/integrator1.sizes.toml
.PHONY: network
network: build/cells/integrator1.spice

build/cells/integrator1.spice: $(NETWORK_SIZES) opsizer/templates/integrator1.spice.j2 opsizer/netlist.py opsizer/sizes.py
	$(PYTHON) -m opsizer netlist --cell integrator1 $(NETWORK_SIZES) $@

layout: build/gds/opamp1.gds

build/gds/opamp1.gds: $(SIZES) $(wildcard opsizer/*.py opsizer/layout/*.py) opsizer/templates/opamp1.spice.j2
	$(PYTHON) -m opsizer layout $(SIZES) $@ build/lef/opamp1.lef

rtl:
	$(PYTHON) -m pytest -q tests/test_rtl_control.py tests/test_rtl_filter.py

# The control of integrator1 as a d_cosim library. vlnggen names the library after its first source and
# writes it, with Verilator's folder, where it runs. It exits 0 even when Verilator fails, so the
# library is removed first and looked for afterwards. d_cosim takes the ports in Verilator's order,
# which is not always the Verilog one, so the library is refused unless it matches the benches.
CONTROL_SOURCES := rtl/integrator1_control.v rtl/phases.v rtl/fractal.v rtl/rotate3.v rtl/invswap.v
.PHONY: control
control: build/integrator1/integrator1_control.so

build/integrator1/integrator1_control.so: $(CONTROL_SOURCES) benches/integrator1_pair.inc opsizer/cosim.py
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && ngspice vlnggen -- -j 2 --top-module integrator1_control $(abspath $(CONTROL_SOURCES)) > vlnggen.log 2>&1
	@test -s $@ || { echo "vlnggen built no $@, see $(@D)/vlnggen.log"; exit 1; }
	$(PYTHON) -m opsizer.cosim $(@D)/integrator1_control_obj_dir benches/integrator1_pair.inc || { rm -f $@; exit 1; }

# The Verilog-A model of opamp1, loaded in ngspice by models/opamp1_model.spice
OPENVAF ?= openvaf
.PHONY: model
model: build/models/opamp1.osdi

build/models/opamp1.osdi: models/opamp1.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@ || { rm -f $@; exit 1; }

# The model's tt_27 section against the extracted opamp1 in the same benches, once signoff has extracted it.
.PHONY: model-check
model-check: model
	$(PYTHON) -m opsizer.modelcheck build/signoff/opamp1/netlists/opamp1.spice models/opamp1.lib --section tt_27

# Every configuration runs whole, and the target fails when any of them fails.
SIGNOFF_CONFIGS := signoff/opamp1.toml signoff/integrator1.toml
signoff: views network control
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; exit $$status

unit: views design
	$(PYTHON) -m pytest -q

# Common centroids in the GDS, and equal wiring of the differential nets in the netlist that signoff extracted.
matching: layout
	$(PYTHON) -m opsizer placement build/gds/opamp1.gds
	$(PYTHON) -m opsizer symmetry build/signoff/opamp1/netlists/opamp1.spice

# Every device drawn in the GDS with the finger count, width and length that the netlist gives it.
.PHONY: fingers
fingers: netlist layout
	$(PYTHON) -m opsizer.fingers build/cells/opamp1.spice build/gds/opamp1.gds

test: unit signoff matching model-check

# Hand target: copies the built views over the committed ones.
promote: views
	cp build/cells/opamp1.spice cells/opamp1.spice
	cp build/lef/opamp1.lef lef/opamp1.lef

# Hand target: makes the design step's result the committed sizes.
promote-design: design
	{ echo "# Promoted by make promote-design from build/opamp1/design.toml."; cat build/opamp1/design.toml; } > $(SIZES)

# Hand target: makes refine's result the committed sizes.
promote-refined: refine
	{ echo "# Promoted by make promote-refined from build/opamp1/refined.toml."; cat build/opamp1/refined.toml; } > $(SIZES)

# The input common-mode range of the schematic at the nine points, for the sizing notes.
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
RANGE_POINTS ?= tt:typ:0 tt:typ:27 tt:typ:85 ss:wcs:0 ss:wcs:27 ss:wcs:85 ff:bcs:0 ff:bcs:27 ff:bcs:85
RANGE_CELL ?= build/cells/opamp1.spice
RANGE_DIR ?= build/input_range
input-range: $(RANGE_CELL)
	@mkdir -p $(RANGE_DIR) && cp $(MODELS)/.spiceinit benches/opamp1.nodeset $(RANGE_DIR)/
	@for point in $(RANGE_POINTS); do \
	  set -- $$(echo $$point | tr : ' '); \
	  { echo "* input range at $$1, $$3 C"; \
	    echo ".lib $(MODELS)/models/cornerMOShv.lib mos_$$1"; \
	    echo ".lib $(MODELS)/models/cornerRES.lib res_$$2"; \
	    echo ".lib $(MODELS)/models/cornerCAP.lib cap_$$2"; \
	    echo ".temp $$3"; echo ".include $(abspath $(RANGE_CELL))"; \
	    tail -n +2 benches/input_range.sp; } > $(RANGE_DIR)/$$1_$$3.sp; \
	  (cd $(RANGE_DIR) && ngspice -b $$1_$$3.sp > $$1_$$3.log 2>&1) || { echo "ngspice failed at $$1, $$3 C"; exit 1; }; \
	  found=$$(grep -E '^(icm_low_v|icm_high_v|output_cm_low_v|output_cm_high_v) ' $(RANGE_DIR)/$$1_$$3.log | tr -s ' '); \
	  [ $$(echo "$$found" | grep -c =) -eq 4 ] || { echo "no input range at $$1, $$3 C, see $(RANGE_DIR)/$$1_$$3.log"; exit 1; }; \
	  echo "$$1 $$3 C " $$found; \
	done

# Hand target: slew, settling, common-mode bandwidth and input capacitance of the netlist that signoff
# extracted, at the nine points.
EXTRACTED := build/signoff/opamp1/netlists/opamp1.spice
.PHONY: characterise
characterise:
	@test -f $(EXTRACTED) || { echo "$(EXTRACTED) is missing: run signoff run signoff/opamp1.toml first"; exit 1; }
	$(PYTHON) -m opsizer.characterise $(EXTRACTED) build/characterise/values.csv

# Hand target: the model's parameters at the nine points, from the last sign-off run and make characterise,
# both of the committed design.
.PHONY: model-params
model-params:
	$(PYTHON) -m opsizer.model build/signoff/opamp1/spec/values.csv build/characterise/values.csv --commit $$(git rev-parse --short HEAD)

clean:
	rm -rf build
