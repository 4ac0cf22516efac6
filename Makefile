PDK_ROOT ?= /opt/pdk
export PDK_ROOT

VENV := .venv
PYTHON := $(VENV)/bin/python
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist layout venv tables plots proof engine views update engine-check test signoff-release release

# The engine's sizes and the views generated from them under build/rebuilt,
# and the layout from the committed sizes, which signoff holds to the rebuilt ones.
all: views layout

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	test -x $(PYTHON) || python3.11 -m venv $(VENV)
	$(VENV)/bin/pip install -e '.[test]'
	touch $@

# every device, L and corner; tables that are up to date are kept. The unit
# tests' small table is built beside them, where signoff holds the committed
# copy in tests/cases/ to it.
tables: venv
	$(PYTHON) -m truscale tables
	$(PYTHON) -m truscale tables --out build/fixture --device nfet_01v8_lvt --length 0.5 --corner tt_room \
		--vds 0.1,0.3,0.6,1.0 --vsb 0,0.2

plots: tables $(VENV)/.plots
	$(PYTHON) doc/plot_tables.py

$(VENV)/.plots: pyproject.toml $(VENV)/.installed
	$(VENV)/bin/pip install -e '.[test,plots]'
	touch $@

# The committed netlist and bench values from the committed sizes. A fault
# that patches the sizes rebuilds through this.
netlist: venv
	$(PYTHON) -m truscale netlist opamp

# Magic can end a batch run with status 0 after a Tcl error, so the GDS is
# removed first and must exist afterwards.
layout:
	mkdir -p build/opamp
	rm -f build/opamp/opamp.gds
	$(MAGIC) layout/opamp.tcl </dev/null
	@test -s build/opamp/opamp.gds || { echo "make layout: layout/opamp.tcl wrote no build/opamp/opamp.gds" >&2; exit 1; }

proof: venv
	$(PYTHON) -m truscale proof

# The engine's op-amp sizes for the network of sizes/opamp_network.toml and
# the views generated from them, under build/rebuilt. signoff's [[rebuilt]]
# holds the committed copies to these, and make update copies them over the
# committed ones.
REBUILT := build/rebuilt
VIEWS := sizes/opamp.toml netlist/opamp.spice benches/opamp_network.inc

engine: $(REBUILT)/sizes/opamp.toml

$(REBUILT)/sizes/opamp.toml: $(VENV)/.installed sizes/opamp_network.toml $(wildcard truscale/*.py) | tables
	$(PYTHON) -m truscale size opamp --out $@

$(REBUILT)/netlist/opamp.spice $(REBUILT)/benches/opamp_network.inc &: $(REBUILT)/sizes/opamp.toml
	$(PYTHON) -m truscale netlist opamp --sizes $< --out-dir $(REBUILT)

views: $(addprefix $(REBUILT)/,$(VIEWS))

update: views
	for view in $(VIEWS); do cp $(REBUILT)/$$view $$view; done

# The predictions against the engine's test amplifier in ngspice. It reads
# the sizes as they are, because the pfet_table_for_nfet fault runs it on a
# patched copy whose engine must not size again.
engine-check:
	$(PYTHON) -m truscale check opamp

test: venv tables views
	@$(PYTHON) -m pytest; status=$$?; \
	if [ $$status -eq 5 ]; then echo "make test: pytest collected no tests, which counts as a failure" >&2; fi; \
	exit $$status
	$(PYTHON) -m truscale proof
	$(PYTHON) -m truscale check opamp
	signoff run signoff/opamp.toml

# every corner of the specification; a release cut leaves nothing open
signoff-release: all
	signoff run signoff/opamp.toml -D form=release

release: all
	signoff run signoff/opamp.toml -D form=release --release
