PYTHON ?= python3
VENV ?= .venv
BUILD ?= build
JOBS ?= $(shell nproc)

KICARD = $(VENV)/bin/kicard
PYTEST = $(VENV)/bin/pytest
PY = $(VENV)/bin/python

CORNERS := cold_n40 typ25 hot100 hot125
SAMPLE_CELLS := inv_8 nand2_1 buf_1
FULL_CELLS := inv_8 nand2_1 buf_1
CELLS ?= $(SAMPLE_CELLS)
FIT_LINE := --stages vth,swing,mobility,dits,cv,temp
FLAVOURS ?=

.PHONY: all check venv test sweep fit reach spread marks cells libs bench signoff-sample signoff-full pending clean

all: venv
	$(MAKE) sweep fit marks CELLS="$(FULL_CELLS)"
	$(MAKE) cells libs CELLS="$(FULL_CELLS)"
	$(MAKE) signoff-full
	$(KICARD) pending --cells "$(FULL_CELLS)" --build $(BUILD)

check: venv
	$(MAKE) test
	$(MAKE) sweep fit marks CELLS="$(SAMPLE_CELLS)"
	$(MAKE) cells libs CELLS="$(SAMPLE_CELLS)"
	$(MAKE) signoff-sample
	$(KICARD) pending --cells "$(SAMPLE_CELLS)" --build $(BUILD)

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

test:
	$(PYTEST) -q

# device curves, refits and the committed cards

sweep:
	$(KICARD) sweep --cells "$(CELLS)" -j $(JOBS) --build $(BUILD)

# a measured miss exits 1 and is judged against the list by kicard pending; a crash (2) or an unconverged refit of a
# published card (3) stops here
fit:
	@mkdir -p $(BUILD); flavours="$(FLAVOURS)"; [ -n "$$flavours" ] || flavours="$$($(KICARD) flavours $(CELLS))"; status=0; \
	for f in $$flavours; do \
	  line=""; [ $$f = nfet_01v8 ] && line="$(FIT_LINE)"; \
	  ( $(KICARD) fit --device $$f $$line --build $(BUILD) -j 1 > $(BUILD)/fit_$$f.out 2>&1; echo $$? > $(BUILD)/fit_$$f.status ) & \
	done; wait; \
	for f in $$flavours; do \
	  cat $(BUILD)/fit_$$f.out; s=$$(cat $(BUILD)/fit_$$f.status); \
	  echo "kicard fit --device $$f exited $$s"; [ $$s -le 1 ] || status=1; \
	done; exit $$status

# the oracle cards of the finished fits, outside make check; their figures are committed in reach/
reach:
	@for f in $$($(KICARD) flavours $(CELLS)); do \
	  $(KICARD) reach --device $$f --build $(BUILD) -j $(JOBS) || exit 1; \
	  mkdir -p reach; cp $(BUILD)/reports/$$f/oracle.json reach/$$f.json; cp $(BUILD)/reports/$$f/oracle.md reach/$$f.md; \
	done

# two whole fits of each flavour from nudged starts, beside the finished fit, outside make check
spread:
	@for f in $$($(KICARD) flavours $(CELLS)); do \
	  $(KICARD) spread --device $$f --build $(BUILD) -j $(JOBS) || exit 1; \
	done

marks:
	@for f in $$($(KICARD) flavours $(CELLS)); do \
	  if [ -f cards/$$f.spice ]; then $(KICARD) marks --device $$f --build $(BUILD) -j $(JOBS) || exit 1; \
	  else echo "$$f: no card in cards/, so no committed card to judge"; fi; \
	done

# cells and merged libraries

cells:
	$(KICARD) cells $(CELLS) $(foreach c,$(CORNERS),--corner $(c)) -j $(JOBS) --build $(BUILD)

libs:
	$(KICARD) publish --liberty --build $(BUILD)

# ngspice cost of the cell runs, on a folder of its own that the bench empties first
bench:
	$(PY) scripts/bench.py -j $(JOBS) --build $(BUILD)/bench

# sign-off; only a last line of SIGNOFF PASS is signed off

signoff-sample:
	signoff run signoff/kitref_ci.toml
	@if [ "$$($(KICARD) model-sets $(SAMPLE_CELLS))" = kitref ]; then \
	  echo "signoff/kicard_ci.toml not run: its library is empty, as signoff/pending says"; \
	else signoff run signoff/kicard_ci.toml; fi

signoff-full:
	signoff run signoff/kitref.toml
	@if [ "$$($(KICARD) model-sets $(FULL_CELLS))" = kitref ]; then \
	  echo "signoff/kicard.toml not run: its library is empty, as signoff/pending says"; \
	else signoff run signoff/kicard.toml; fi

pending:
	$(KICARD) pending --cells "$(SAMPLE_CELLS)"

clean:
	rm -rf $(BUILD)
