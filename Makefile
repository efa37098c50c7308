VENV = .venv
PYTHON = $(VENV)/bin/python
SIZER = PYTHONPATH=$(CURDIR) $(PYTHON) -m lenta_sizer.cli
SIZES = sizes/bandgap.toml

.PHONY: all install size adopt netlist layout views variants dynamics mc test clean arrays

all: install netlist layout

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml $(shell find lenta_sizer -name '*.py' -o -name '*.toml' -o -name '*.j2')
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check '.[test]'
	touch $@

# The search of the sizes over the corners against every row, with its default budget. It writes
# build/sizes/bandgap.toml and resumes from build/size/study.db after a stop. SEARCH passes more options,
# such as the sizes file to start from, the counts of T1 units, the splits of R2 and R5 (--splits 4:0,2:2),
# the segments of Rz (--rz-segments 0,4) and the budget.
size: install
	$(SIZER) size --out build/sizes/bandgap.toml $(SEARCH)

# The array-size study at the worst corner, about two hours on four cores (one of them for the T2 of
# one-emitter units). A study that stopped reads the runs that ended under build/arrays again.
arrays: install
	$(SIZER) arrays --out doc/array_study.toml

# Ship the sizes that make size wrote, with their netlists
adopt:
	cp build/sizes/bandgap.toml $(SIZES)
	$(MAKE) views

# netlist and layout never reinstall, since a fault's copy shares the environment
netlist:
	$(SIZER) netlist --cell bandgap_core --sizes $(SIZES) --out build/cells/bandgap_core.spice
	$(SIZER) netlist --cell bandgap --sizes $(SIZES) --out build/cells/bandgap.spice

layout:
	$(SIZER) layout --sizes $(SIZES) --out build/gds/bandgap_core.gds

# Refresh the committed netlists after a change of sizes, table or template
views: netlist
	cp build/cells/bandgap_core.spice cells/bandgap_core.spice
	cp build/cells/bandgap.spice cells/bandgap.spice

# The gain study of the three amplifier variants at every corner, about half a minute on eight cores
variants: install
	$(SIZER) variants --sizes $(SIZES) --out doc/variants.rst

# The loop, the counts of Cc and the start-up at every corner on the schematic with the extracted
# core, about a minute on eight cores
dynamics: all
	signoff extract signoff/bandgap.toml bandgap_core --to build/extracted
	$(SIZER) dynamics --sizes $(SIZES) --core build/extracted/bandgap_core.spice --out doc/dynamics.rst

# The Monte Carlo of Vref at every corner, one corner after another on every core
mc: install netlist
	$(SIZER) mc --out doc/monte_carlo.rst

test: all
	PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q
	signoff run signoff/bandgap.toml

clean:
	rm -rf build
