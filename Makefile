PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
VENV := .venv
PYTHON := $(VENV)/bin/python
PARAMS := params/qvco.toml
SOURCES := $(shell find routedtank -name '*.py') $(PARAMS)
CHAR := build/char/varactor_card.rst

.PHONY: all setup test signoff check views char clean

all: build/views.stamp $(CHAR)

# the SG13_dev PCells load only inside the KLayout application
build/views.stamp: $(SOURCES)
	@mkdir -p build
	KLAYOUT_PATH=$(KIT_KLAYOUT) KLAYOUT_PYTHONPATH=$(CURDIR) \
		klayout -zz -rd params=$(PARAMS) -rd out=build -r routedtank/build.py
	@touch $@

char: $(CHAR)

$(CHAR): build/views.stamp benches/char/varactor_card.sp
	PYTHONPATH=$(CURDIR) python3 -m routedtank.characterise.varactor_card \
		--netlist build/schematic/varactor_pair.spice --out build/char > /dev/null

setup: $(VENV)/installed.stamp

$(VENV)/installed.stamp: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	@touch $@

test: all setup
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/lo.toml

check: test signoff

views: all
	cp build/schematic/*.spice views/schematic/
	cp $(CHAR) doc/varactor_card.rst

clean:
	rm -rf build
