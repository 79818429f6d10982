CORNER ?= tt
BLOCK ?= ring
MISMATCH ?= 0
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
	grep -Eq '(: |, )locked=0(,|$$)' doc/runs/loop-pump-off-$(CORNER).txt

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

# a bench without a mismatch case fails on MISMATCH=1
blocks: $(VENV)/ready
	MISMATCH=$(MISMATCH) signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER)

signoff: $(VENV)/ready
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build $(VENV)

# jitter estimate at tt, N = 16, which also draws doc/plots/phase-noise.png, and the same with half-size kicks or kicks into p3
.PHONY: budget budget-linearity budget-symmetry
budget: $(VENV)/ready
	{ echo "$$ signoff sim benches/budget.toml budget --corner tt" && date -u && \
	  signoff sim benches/budget.toml budget --corner tt && \
	  echo "printed by benches/budget.py:" && cat build/signoff/budget.sim.budget/spec/budget/tt/command.log; } \
	  | tee doc/runs/budget-tt.txt

budget-linearity: $(VENV)/ready
	{ echo "$$ signoff sim benches/budget.toml linearity --corner tt" && date -u && \
	  signoff sim benches/budget.toml linearity --corner tt && \
	  echo "printed by benches/budget.py:" && cat build/signoff/budget.sim.linearity/spec/linearity/tt/command.log; } \
	  | tee doc/runs/budget-linearity-tt.txt

budget-symmetry: $(VENV)/ready
	{ echo "$$ signoff sim benches/budget.toml symmetry --corner tt" && date -u && \
	  signoff sim benches/budget.toml symmetry --corner tt && \
	  echo "printed by benches/budget.py:" && cat build/signoff/budget.sim.symmetry/spec/symmetry/tt/command.log; } \
	  | tee doc/runs/budget-symmetry-tt.txt

# logic around the real-number model, in Verilator and Icarus
.PHONY: model
model: $(VENV)/ready
	$(VENV)/bin/python benches/logic.py

# a copy whose div678 has lost its self-correction, which must miss div678_starts
.PHONY: div678-plain
div678-plain: $(VENV)/ready
	rm -rf build/div678-plain && mkdir -p build/div678-plain
	git archive HEAD | tar -x -C build/div678-plain
	patch -d build/div678-plain -p1 < tests/cases/div678-plain.patch
	ln -s $(CURDIR)/$(VENV) build/div678-plain/$(VENV)
	cd build/div678-plain && signoff sim $(CONFIG) div678 --corner $(CORNER) | tee $(CURDIR)/doc/runs/div678-plain-$(CORNER).txt || true
	grep -Eq '^row div678_starts, (missed|not measured)' doc/runs/div678-plain-$(CORNER).txt

# whole transient duty trim at tt, seed 1, the logic in d_cosim (about 13.6 us simulated, a long run)
.PHONY: duty-trim
duty-trim: $(VENV)/ready
	{ echo "$$ signoff sim benches/dutytrim.toml trim --corner tt" && date -u && \
	  signoff sim benches/dutytrim.toml trim --corner tt && \
	  echo "printed by benches/dutytrim.py:" && cat build/signoff/dutytrim.sim.trim/spec/trim/tt/command.log; } \
	  | tee doc/runs/duty-trim-tt.txt
