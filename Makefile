PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python

.PHONY: all views test clean

all: views

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -e .
	touch $@

views: $(VENV)/installed
	$(PY) -m poisefilter.build --out build

# pytest exits 5 when it collects nothing, which is not a failure here
test: views
	$(PY) -m pytest -q; status=$$?; [ $$status -eq 0 ] || [ $$status -eq 5 ]
	status=0; signoff run signoff/poisefilter.toml || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
