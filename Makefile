# Illoc: the loop at typical (default), the sizing tables, the tests and the sign-off.
PY := .venv/bin/python
SIGNOFF := signoff

.PHONY: all loop tables test venv
all: loop

venv: .venv/bin/python
.venv/bin/python:
	python3 -m venv .venv
	$(PY) -m pip install -q -r requirements.txt

loop: venv
	$(SIGNOFF) sim signoff/illoc.toml loop --corner tt

tables: venv
	$(PY) tools/gmid.py

.PHONY: trim
trim: venv
	$(PY) -m model.trim rtl/illoc_trim_table.svh

test: venv
	$(PY) -m pytest -q tests
	$(SIGNOFF) run signoff/illoc.toml
