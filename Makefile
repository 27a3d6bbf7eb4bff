VENV := .venv
BASE_PYTHON ?= $(shell command -v python3.11 || command -v python3)
PYTHON ?= $(VENV)/bin/python
ifeq ($(PYTHON),$(VENV)/bin/python)
PYTHON_READY := $(VENV)/.installed
endif
CELLS := pl_lat_1 pl_pgen_1 maj3_1 tplat_1 pl_lat_2 maj3_2 pl_phgen4_1
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C

.PHONY: all venv views layout lef extract char liberty verilog datasheet chain block routed signoff check test clean

all: views routed signoff

views: layout lef liberty verilog datasheet

# The environment is made once, when it is missing; delete .venv to remake it.
venv: $(VENV)/.installed

$(VENV)/.installed:
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

layout: $(PYTHON_READY)
	@start=$$(date +%s); \
	$(PYTHON) -m nipla.layout $(CELLS) && \
	printf '== stage layout: %s s\n' $$(( $$(date +%s) - start ))

lef: layout
	@start=$$(date +%s); \
	$(PYTHON) -m nipla.lef $(CELLS) && \
	printf '== stage lef: %s s\n' $$(( $$(date +%s) - start ))

extract: layout
	@start=$$(date +%s); \
	signoff extract signoff/nipla.toml $(CELLS) && \
	printf '== stage extract: %s s\n' $$(( $$(date +%s) - start ))

char: extract lef $(PYTHON_READY)
	@start=$$(date +%s); \
	rm -rf build/char && \
	$(PYTHON) -m nipla.char $(CELLS) && \
	printf '== stage characterisation: %s s\n' $$(( $$(date +%s) - start ))

liberty: char
	@start=$$(date +%s); \
	for corner in $(CORNERS); do \
	    $(PYTHON) -m nipla.char.liberty --corner $$corner --records build/char/$$corner \
	        --out build/lib/nipla_$$corner.lib || exit 1; \
	done; \
	printf '== stage liberty: %s s\n' $$(( $$(date +%s) - start ))

verilog: liberty
	@start=$$(date +%s); \
	$(PYTHON) -m nipla.verilog --lib build/lib/nipla_typ_1p20V_25C.lib --out build/verilog $(CELLS) && \
	printf '== stage verilog: %s s\n' $$(( $$(date +%s) - start ))

# The critical charges come from a committed record of nipla.study.critical_charge.
datasheet: liberty lef
	@start=$$(date +%s); \
	$(PYTHON) -m nipla.datasheet --libs build/lib --corners $(CORNERS) --lef build/lef --gds build/gds \
	    --pictures build/doc --out build/datasheets $(CELLS) && \
	printf '== stage datasheet: %s s\n' $$(( $$(date +%s) - start ))

chain: $(PYTHON_READY)
	@start=$$(date +%s); \
	$(PYTHON) -m nipla.chain --out build/chain && \
	$(PYTHON) -m nipla.chain.demo --out build/chain && \
	printf '== stage chain: %s s\n' $$(( $$(date +%s) - start ))

include flow/Makefile.flow

block: chain

# The routed blocks are held to the compiler's netlists as soon as they exist.
routed: block
	@NIPLA_BLOCK_REQUIRED=1 $(PYTHON) -m pytest -q tests/test_block.py

signoff:
	@start=$$(date +%s); \
	signoff run signoff/nipla.toml; status=$$?; \
	printf '== stage signoff: %s s\n' $$(( $$(date +%s) - start )); \
	exit $$status

test: $(PYTHON_READY)
	@start=$$(date +%s); \
	$(PYTHON) -m pytest -q; status=$$?; \
	printf '== stage pytest: %s s\n' $$(( $$(date +%s) - start )); \
	exit $$status

check: test
	$(MAKE) all

clean:
	rm -rf build
