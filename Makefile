PDK_ROOT ?= /opt/pdk
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
VENV := .venv
PYTHON := $(VENV)/bin/python
PARAMS := params/qvco.toml
SOURCES := $(shell find routedtank -name '*.py') $(PARAMS)

.PHONY: all setup test signoff check views clean

all: build/views.stamp

# the SG13_dev PCells load only inside the KLayout application
build/views.stamp: $(SOURCES)
	@mkdir -p build
	KLAYOUT_PATH=$(KIT_KLAYOUT) KLAYOUT_PYTHONPATH=$(CURDIR) \
		klayout -zz -rd params=$(PARAMS) -rd out=build -r routedtank/build.py
	@touch $@

setup: $(VENV)/installed.stamp

$(VENV)/installed.stamp: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	@touch $@

test: all setup
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/lo.toml

check: test signoff

views: all
	cp build/schematic/*.spice views/schematic/

clean:
	rm -rf build
