# mextalk: the main job at one corner, the tests and sign-off

PYTHON ?= python3
CORNER ?= tt
VENV := .venv
BIN := $(VENV)/bin
INSTALLED := $(VENV)/installed
SHELL := /bin/bash

.PHONY: all wires cells drivers liberty map receiver handoff test signoff speed check full report clean

all: wires drivers liberty map receiver handoff

$(INSTALLED): pyproject.toml
	$(PYTHON) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11) and "mextalk needs Python 3.11")'
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

wires: $(INSTALLED)
	time $(BIN)/python -m mextalk wires

cells: $(INSTALLED)
	time $(BIN)/python -m mextalk cells --corner $(CORNER)

drivers: cells
	time $(BIN)/python -m mextalk drivers --corner $(CORNER)

liberty: cells
	time $(BIN)/python -m mextalk liberty --corner $(CORNER)

map: liberty
	time $(BIN)/python -m mextalk map --corner $(CORNER)

receiver: $(INSTALLED)
	time $(BIN)/python -m mextalk receiver --corner $(CORNER)

handoff: wires drivers liberty receiver
	time $(BIN)/python -m mextalk handoff tests/cases/buses/sram_din.toml --corner $(CORNER)

test: $(INSTALLED)
	time $(BIN)/pytest -q

signoff: all
	time signoff run signoff/mextalk.toml

speed: all
	time $(BIN)/python -m mextalk bench-speed --corner $(CORNER)

check: test signoff speed

# every cell pair and every arc through the glitch bench, into a record of its own
full: all
	time $(BIN)/python -m mextalk.bench glitch --corner $(CORNER) --full

report: $(INSTALLED)
	$(BIN)/python -m mextalk report --corner $(CORNER)

clean:
	rm -rf build
