PYTHON ?= python3
SIZES := designs/opamp1.sizes.toml
export PDK := ihp-sg13g2

.PHONY: all views gmid design netlist layout rtl signoff test unit promote promote-design clean

all: views signoff

views: netlist layout

gmid: build/gmid/done

build/gmid/done: signoff/opamp1.limits.toml opsizer/gmid.py
	$(PYTHON) -m opsizer gmid signoff/opamp1.limits.toml build/gmid
	touch $@

design: build/opamp1/design.toml

build/opamp1/design.toml: designs/opamp1.toml signoff/opamp1.limits.toml build/gmid/done opsizer/design.py opsizer/loopgain.py
	$(PYTHON) -m opsizer design designs/opamp1.toml signoff/opamp1.limits.toml build/gmid $@

netlist: build/cells/opamp1.spice

build/cells/opamp1.spice: $(SIZES) opsizer/templates/opamp1.spice.j2 opsizer/netlist.py opsizer/sizes.py
	$(PYTHON) -m opsizer netlist $(SIZES) $@

layout: build/gds/opamp1.gds

build/gds/opamp1.gds: $(SIZES) $(wildcard opsizer/*.py) opsizer/templates/opamp1.spice.j2
	$(PYTHON) -m opsizer layout $(SIZES) $@ build/lef/opamp1.lef

rtl:
	$(PYTHON) -m pytest -q tests/test_rtl_control.py tests/test_rtl_filter.py

signoff: views
	signoff run signoff/opamp1.toml

unit: views design
	$(PYTHON) -m pytest -q

test: unit signoff

# Hand target: copies the built views over the committed ones.
promote: views
	cp build/cells/opamp1.spice cells/opamp1.spice
	cp build/lef/opamp1.lef lef/opamp1.lef

# Hand target: makes the design step's result the committed sizes.
promote-design: design
	{ echo "# Promoted by make promote-design from build/opamp1/design.toml."; cat build/opamp1/design.toml; } > $(SIZES)

clean:
	rm -rf build
