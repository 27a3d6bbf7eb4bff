PYTHON ?= python3
CELLS := pl_lat_1 pl_pgen_1

.PHONY: all views layout lef signoff check test clean

all: views signoff

views: layout lef

layout:
	@start=$$(date +%s); \
	$(PYTHON) -m nipla.layout $(CELLS) && \
	printf '== stage layout: %s s\n' $$(( $$(date +%s) - start ))

lef: layout
	@start=$$(date +%s); \
	$(PYTHON) -m nipla.lef $(CELLS) && \
	printf '== stage lef: %s s\n' $$(( $$(date +%s) - start ))

signoff:
	@start=$$(date +%s); \
	signoff run signoff/nipla.toml; status=$$?; \
	printf '== stage signoff: %s s\n' $$(( $$(date +%s) - start )); \
	exit $$status

test:
	@start=$$(date +%s); \
	$(PYTHON) -m pytest -q; status=$$?; \
	printf '== stage pytest: %s s\n' $$(( $$(date +%s) - start )); \
	exit $$status

check: test
	$(MAKE) all

clean:
	rm -rf build
