PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python

.PHONY: all views rings test clean

all: views

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -e .
	touch $@

views: $(VENV)/installed
	$(PY) -m poisefilter.build --out build

# every input device alone in its n-well and p+ ring, and each block in one more ring
RINGS := $(PY) -m poisefilter.rings
rings: views
	for set in a b c; do $(RINGS) build/gds/well_pair_$$set.gds build/spice/well_pair_$$set.spice M1 M2 || exit 1; done
	$(RINGS) build/gds/wlr_ota.gds build/spice/wlr_ota.spice MW1 MB1 MB2 MW2
	$(RINGS) build/gds/follower_integrator.gds build/spice/follower_integrator.spice MW1 MB1 MB2 MW2
	$(RINGS) build/gds/fuse_section.gds build/spice/fuse_section.spice O1MW1 O1MB1 O1MB2 O1MW2 O2MW1 O2MB1 O2MB2 O2MW2

# pytest's exit status 5 (nothing collected) fails like any other
test: views rings
	$(PY) -m pytest -q
	status=0; signoff run signoff/poisefilter.toml || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
