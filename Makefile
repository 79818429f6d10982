CORNER ?= tt
BLOCK ?= ring
PYTHON ?= python3
VENV := .venv
CONFIG := signoff/lugsail.toml
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all test loop loop-split loop-pump-off bias-no-start slice blocks signoff pending clean
.PHONY: loop-preset-offset

all: test

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: $(VENV)/ready
	$(VENV)/bin/python -m pytest -q tests

loop: $(VENV)/ready
	signoff sim benches/whole.toml loop --corner $(CORNER) | tee doc/runs/loop-whole-$(CORNER).txt

loop-split: $(VENV)/ready
	signoff sim $(CONFIG) loop --corner $(CORNER)

# the rows miss here by design, so the target passes only on a printed locked = 0
loop-pump-off: $(VENV)/ready
	signoff sim benches/pumpoff.toml loop --corner $(CORNER) | tee doc/runs/loop-pump-off-$(CORNER).txt || true
	grep -q 'locked=0$$' doc/runs/loop-pump-off-$(CORNER).txt

# a copy with the bias start-up path removed, which must miss bias_start
bias-no-start: $(VENV)/ready
	rm -rf build/bias-no-start && mkdir -p build/bias-no-start
	git archive HEAD | tar -x -C build/bias-no-start
	patch -d build/bias-no-start -p1 < tests/cases/bias-no-start.patch
	ln -s $(CURDIR)/$(VENV) build/bias-no-start/$(VENV)
	cd build/bias-no-start && signoff sim $(CONFIG) bias --corner $(CORNER) | tee $(CURDIR)/doc/runs/bias-no-start-$(CORNER).txt || true
	grep -Eq '^row bias_start, (missed|not measured)' doc/runs/bias-no-start-$(CORNER).txt

# settling runs with and without a 5 mV preset error against the model; agreement_pct must barely move
loop-preset-offset: $(VENV)/ready
	signoff sim benches/presetoffset.toml loop --corner $(CORNER) | tee doc/runs/loop-preset-offset-$(CORNER).txt || true
	grep -Eq 'offset_agreement_shift_pct=-?[0-4]\.[0-9]+(,|$$)' doc/runs/loop-preset-offset-$(CORNER).txt

slice: $(VENV)/ready
	signoff sim benches/slice.toml loop --corner $(CORNER) | tee doc/runs/slice-$(CORNER).txt

blocks: $(VENV)/ready
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER)

signoff: $(VENV)/ready
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build $(VENV)
