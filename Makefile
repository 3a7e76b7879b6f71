PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
VENV := .venv
PYTHON := $(VENV)/bin/python
PARAMS := params/qvco.toml
SOURCES := $(shell find routedtank -name '*.py') $(PARAMS)
CHAR := build/char/varactor_card.rst build/char/varactor_cv.csv build/char/pmos_bias.csv
SIZING := build/sizing/qvco_sizes.toml
# every cell with a layout, and those that the project extracts itself because they hold a spiral;
# the blocks keep their layout manifest apart from their schematic's
LAYOUT_CELLS := switch_pair varactor_pair mim_pair spiral cg_pair
BLOCKS := qvco
EXTRACTED := build/pex/spiral.spice build/pex/qvco.spice
# the cores that this process may use, so that a run pinned with taskset starts no more
# test workers than it has cores; each file's tests stay in one worker
CORES := $(shell python3 -c 'import os; print(len(os.sched_getaffinity(0)))')

.PHONY: all setup test signoff check views char sizing study clean

all: build/views.stamp build/geometry.stamp $(EXTRACTED) $(CHAR) $(SIZING)
	@cat build/sizing/sizing.txt

# the SG13_dev PCells load only inside the KLayout application
build/views.stamp: $(SOURCES) params/qvco_sizes.toml
	@mkdir -p build
	@mkdir -p build/tmp
	KLAYOUT_PATH=$(KIT_KLAYOUT) KLAYOUT_PYTHONPATH=$(CURDIR) TMPDIR=$(CURDIR)/build/tmp \
		klayout -zz -rd params=$(PARAMS) -rd out=build -r routedtank/build.py
	@touch $@

build/geometry.stamp: build/views.stamp
	PYTHONPATH=$(CURDIR) python3 -m routedtank.geometry --gds build/gds --manifest build/manifest $(LAYOUT_CELLS)
	PYTHONPATH=$(CURDIR) python3 -m routedtank.geometry --gds build/gds --manifest build/layout $(BLOCKS)
	@touch $@

build/pex/qvco.spice: build/views.stamp magic/extract.tcl
	PYTHONPATH=$(CURDIR) python3 -m routedtank.extract --gds build/gds/qvco.gds --manifest build/layout/qvco.json \
		--schematic build/schematic/qvco.spice --out $@ --work build/pex/qvco

build/pex/%.spice: build/views.stamp magic/extract.tcl
	PYTHONPATH=$(CURDIR) python3 -m routedtank.extract --gds build/gds/$*.gds --manifest build/manifest/$*.json \
		--schematic build/schematic/$*.spice --out $@ --work build/pex/$*

char: $(CHAR)

build/char/varactor_card.rst: build/views.stamp benches/char/varactor_card.sp
	PYTHONPATH=$(CURDIR) python3 -m routedtank.characterise.varactor_card \
		--netlist build/schematic/varactor_pair.spice --out build/char > /dev/null

build/char/varactor_cv.csv: $(SOURCES) benches/char/varactor_cv.sp
	PYTHONPATH=$(CURDIR) python3 -m routedtank.characterise.varactor_cv --out build/char > /dev/null

build/char/pmos_bias.csv: $(SOURCES) benches/char/pmos_bias.sp
	PYTHONPATH=$(CURDIR) python3 -m routedtank.characterise.pmos_bias --out build/char > /dev/null

sizing: $(SIZING)

$(SIZING): $(SOURCES) $(wildcard benches/char/*.sp) build/char/pmos_bias.csv
	PYTHONPATH=$(CURDIR) python3 -m routedtank.sizing --params $(PARAMS) --char build/char --out build/sizing > /dev/null

# the lock, offset, coupling and spiral studies of the schematic, outside CI (about an
# hour on 3 cores with 50 ns lock runs); the coupling study fails while a variant
# it runs does not oscillate
study: build/views.stamp
	PYTHONPATH=$(CURDIR) python3 -m routedtank.analysis.lock --out build/study/lock --stop-ns 50
	PYTHONPATH=$(CURDIR) python3 -m routedtank.analysis.offset --out build/study/offset
	PYTHONPATH=$(CURDIR) python3 -m routedtank.analysis.coupling --out build/study/coupling
	PYTHONPATH=$(CURDIR) python3 -m routedtank.analysis.spirals --out build/study/spirals --spacings 1.2,2,3,4

setup: $(VENV)/installed.stamp

$(VENV)/installed.stamp: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	@touch $@

test: all setup
	$(PYTHON) -m pytest -q -n $(CORES) --dist loadfile --durations=10

signoff: all
	signoff run signoff/lo.toml

check: test signoff

views: all
	cp build/schematic/*.spice views/schematic/
	cp build/char/varactor_card.rst doc/varactor_card.rst
	mkdir -p views/char
	cp build/char/varactor_cv.csv build/char/pmos_bias.csv views/char/
	cp build/sizing/sizing.txt doc/sizing.txt
	cp $(SIZING) params/qvco_sizes.toml

clean:
	rm -rf build
