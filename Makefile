CORNER ?= tt
BLOCK ?= ring
MISMATCH ?= 0
PYTHON ?= python3
VENV := .venv
CONFIG := signoff/lugsail.toml
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all test loop loop-split loop-pump-off bias-no-start slice blocks signoff pending clean
.PHONY: loop-preset-offset flow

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
	{ echo; echo "figures the bench printed:"; grep -E '^[a-z0-9_]+ = ' build/signoff/pumpoff.sim.loop/spec/loop/$(CORNER)/command.log; } >> doc/runs/loop-pump-off-$(CORNER).txt
	grep -Eq '^locked = 0$$' build/signoff/pumpoff.sim.loop/spec/loop/$(CORNER)/command.log

# a copy of HEAD in build/NAME with the planted patch tests/cases/PATCH applied: $(call planted_copy,NAME,PATCH)
define planted_copy
rm -rf build/$(1) && mkdir -p build/$(1)
git archive HEAD | tar -x -C build/$(1)
patch -d build/$(1) -p1 < tests/cases/$(2)
ln -s $(CURDIR)/$(VENV) build/$(1)/$(VENV)
endef

# a copy with the bias start-up path removed, which must miss bias_start
bias-no-start: $(VENV)/ready
	$(call planted_copy,bias-no-start,bias-no-start.patch)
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
	$(call planted_copy,div678-plain,div678-plain.patch)
	cd build/div678-plain && signoff sim $(CONFIG) div678 --corner $(CORNER) | tee $(CURDIR)/doc/runs/div678-plain-$(CORNER).txt || true
	grep -Eq '^row div678_starts, (missed|not measured)' doc/runs/div678-plain-$(CORNER).txt

# a copy whose logic releases the divider on the reference rising edge, which must miss restart_error
.PHONY: divider-release-rising
divider-release-rising: $(VENV)/ready
	$(call planted_copy,divider-release-rising,divider-release-rising.patch)
	{ echo "$$ make divider-release-rising CORNER=$(CORNER) (signoff sim signoff/lugsail.toml div678 --corner $(CORNER) on a copy with tests/cases/divider-release-rising.patch)"; \
	  echo "schematic; commit $$(git rev-parse --short HEAD); $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  cd build/divider-release-rising && signoff sim $(CONFIG) div678 --corner $(CORNER); } \
	  | tee $(CURDIR)/doc/runs/divider-release-rising-$(CORNER).txt || true
	grep -Eq '^row restart_error, missed' doc/runs/divider-release-rising-$(CORNER).txt

# a copy whose ring has half its tail resistor, which must miss window_use
.PHONY: ring-tail-half
ring-tail-half: $(VENV)/ready
	$(call planted_copy,ring-tail-half,ring-tail-half.patch)
	cd build/ring-tail-half && { echo "$$ signoff sim $(CONFIG) ring --corner $(CORNER) (copy with tests/cases/ring-tail-half.patch)"; \
	  echo "schematic; commit $$(git -C $(CURDIR) rev-parse --short HEAD); $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  signoff sim $(CONFIG) ring --corner $(CORNER); } | tee $(CURDIR)/doc/runs/ring-tail-half-$(CORNER).txt || true
	grep -Eq '^row window_use, (missed|not measured)' doc/runs/ring-tail-half-$(CORNER).txt

# a copy whose header bias carries a fixed current in place of one rising with temperature, which must miss
# window_use in the ring bench and the relock sweep in the model bench
.PHONY: ring-drift-fixed
ring-drift-fixed: $(VENV)/ready
	$(call planted_copy,ring-drift-fixed,ring-drift-fixed.patch)
	cd build/ring-drift-fixed && for bench in ring model; do \
	  echo "$$ signoff sim $(CONFIG) $$bench --corner $(CORNER) (copy with tests/cases/ring-drift-fixed.patch)"; \
	  echo "schematic; commit $$(git -C $(CURDIR) rev-parse --short HEAD); $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER); \
	done | tee $(CURDIR)/doc/runs/ring-drift-fixed-$(CORNER).txt || true
	grep -Eq '^row window_use, (missed|not measured)' doc/runs/ring-drift-fixed-$(CORNER).txt
	grep -Eq '^row relock, (missed|not measured)' doc/runs/ring-drift-fixed-$(CORNER).txt

# each block's shortest bench at the crossings of benches/crossings.toml, outside CI; a bench
# that fails at a crossing is recorded and the target goes on, so every crossing gets its run
CROSSINGS := ss_cold ff_hot_low ff_slow_rc ss_fast_rc
CROSSING_BENCHES ?= ring bias div678 pump pfd div2 outbuf dutydet standby model
# benches whose records also carry every figure they printed, because the tool's line shortens them
CROSSING_FIGURES ?= model
.PHONY: crossings $(addprefix crossings-,$(CROSSING_BENCHES))
crossings: $(addprefix crossings-,$(CROSSING_BENCHES))
	$(MAKE) crossings-table

$(addprefix crossings-,$(CROSSING_BENCHES)): crossings-%: $(VENV)/ready
	mkdir -p doc/runs/crossings build/crossings
	for corner in $(CROSSINGS); do \
	  { echo "$$ signoff sim benches/crossings.toml $* --corner $$corner"; \
	    echo "schematic; commit $$(git rev-parse --short HEAD); $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	    signoff sim benches/crossings.toml $* --corner $$corner; status=$$?; \
	    if echo " $(CROSSING_FIGURES) " | grep -q " $* "; then \
	      echo "printed by benches/$*.py:"; \
	      grep -E '^[a-z0-9_]+ = ' build/signoff/crossings.sim.$*/spec/$*/$$corner/command.log; \
	    fi; (exit $$status); } > doc/runs/crossings/$*-$$corner.txt 2>&1 || true; \
	  rm -rf build/crossings/$*-$$corner; \
	  cp -r build/signoff/crossings.sim.$*/spec/$*/$$corner build/crossings/$*-$$corner 2>/dev/null || true; \
	done

# every bench again with every local net at twice its estimated load, outside CI, then the
# margin table against the normal values of the last CI run (doc/runs/ci-values.csv)
WIRELOAD_BENCHES ?= ring bias div678 pump pfd div2 outbuf dutydet phases loop model logic standby
.PHONY: wireload wireload-table $(addprefix wireload-,$(WIRELOAD_BENCHES))
wireload: $(addprefix wireload-,$(WIRELOAD_BENCHES))
	$(MAKE) wireload-table

$(addprefix wireload-,$(WIRELOAD_BENCHES)): wireload-%: $(VENV)/ready
	mkdir -p doc/runs/wireload
	{ echo "$$ signoff sim $(CONFIG) $* --at cwire=3e-16"; \
	  echo "schematic; commit $$(git rev-parse --short HEAD); $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  signoff sim $(CONFIG) $* --at cwire=3e-16; } > doc/runs/wireload/$*.txt 2>&1 || true
	cp build/signoff/lugsail.sim.$*/spec/values.csv doc/runs/wireload/values-$*.csv

wireload-table: $(VENV)/ready
	{ head -n 1 $(firstword $(wildcard doc/runs/wireload/values-*.csv)); \
	  for file in doc/runs/wireload/values-*.csv; do tail -n +2 $$file; done; } > doc/runs/wireload/values.csv
	$(VENV)/bin/python benches/tables.py wireload

.PHONY: crossings-table
crossings-table: $(VENV)/ready
	$(VENV)/bin/python benches/tables.py crossings
# standby droop by shunted operating points and by standby transients, side by side
.PHONY: hold-compare
HOLD_CONFIG = $(if $(filter tt ss ff,$(CORNER)),hold,holdcrossings)
hold-compare: $(VENV)/ready
	{ echo "$$ signoff sim benches/$(HOLD_CONFIG).toml hold --corner $(CORNER)" && date -u && git log -1 --format='commit %h' && \
	  signoff sim benches/$(HOLD_CONFIG).toml hold --corner $(CORNER) && \
	  echo "printed by benches/hold.py:" && cat build/signoff/$(HOLD_CONFIG).sim.hold/spec/hold/$(CORNER)/command.log; } \
	  | tee doc/runs/hold-standby-$(CORNER).txt
# a copy whose ring return is uncrossed, run at the first seed, which must fail both of its restarts
.PHONY: restart-uncrossed
restart-uncrossed: $(VENV)/ready
	$(call planted_copy,restart-uncrossed,ring-uncrossed.patch)
	cd build/restart-uncrossed && signoff sim benches/restartplain.toml restart --corner $(CORNER) | tee $(CURDIR)/doc/runs/restart-uncrossed-$(CORNER).txt || true
	grep -Eq 'restart_failures=2(,|$$)' doc/runs/restart-uncrossed-$(CORNER).txt

# a copy with the ring's standby gating taken out and the former hold put back, which must miss standby_ring
.PHONY: standby-fight
standby-fight: $(VENV)/ready
	$(call planted_copy,standby-fight,ring-standby-fight.patch)
	{ echo "$$ make standby-fight CORNER=$(CORNER) (signoff sim $(CONFIG) standby --corner $(CORNER) on a copy of $$(git rev-parse --short HEAD) with tests/cases/ring-standby-fight.patch)"; \
	  echo "schematic; $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  cd build/standby-fight && signoff sim $(CONFIG) standby --corner $(CORNER); \
	  echo "printed by benches/standby.py:"; cat build/signoff/lugsail.sim.standby/spec/standby/$(CORNER)/command.log; } \
	  | tee doc/runs/standby-fight-$(CORNER).txt || true
	grep -Eq '^row standby_ring, missed' doc/runs/standby-fight-$(CORNER).txt

# the standby bench at tt, ss and ff, one corner after another, recorded with what the bench printed
.PHONY: standby
standby: $(VENV)/ready
	{ echo "$$ make standby (signoff sim $(CONFIG) standby --corner tt, ss, ff)"; \
	  echo "schematic; commit $$(git rev-parse --short HEAD); $$(date -u '+%Y-%m-%d %H:%M UTC')"; status=0; \
	  for corner in tt ss ff; do \
	    signoff sim $(CONFIG) standby --corner $$corner || status=1; \
	    echo "printed by benches/standby.py at $$corner:"; \
	    cat build/signoff/lugsail.sim.standby/spec/standby/$$corner/command.log || status=1; \
	    sed "s/^/$$corner,/" build/signoff/lugsail.sim.standby/spec/standby/$$corner/standby.csv \
	      | tail -n +2 > build/standby-$$corner.csv || status=1; \
	  done; exit $$status; } | tee doc/runs/standby.txt
	{ echo "# generated by make standby (benches/standby.py) on the schematic at commit $$(git rev-parse --short HEAD), $$(date -u '+%Y-%m-%d'); record doc/runs/standby.txt"; \
	  echo "corner,block,current_ua"; cat build/standby-tt.csv build/standby-ss.csv build/standby-ff.csv; } > doc/runs/standby.csv

# the restart bench at one corner, outside CI because of its cost
# each corner has its own run folder, so that the next corner does not empty it before the lines are copied
restart_run = { echo "$$ signoff sim --out build/restart/$(CORNER) $(1) restart --corner $(CORNER)"; \
	  echo "schematic; commit $$(git rev-parse --short HEAD); $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  signoff sim --out build/restart/$(CORNER) $(1) restart --corner $(CORNER); status=$$?; \
	  echo "ended $$(date -u '+%Y-%m-%d %H:%M UTC'); printed by benches/restart.py:"; \
	  cat build/restart/$(CORNER)/spec/restart/$(CORNER)/command.log || status=1; exit $$status; } | tee $(2)
.PHONY: restart restart-crossing
restart: $(VENV)/ready
	$(call restart_run,benches/restart.toml,doc/runs/restart-$(CORNER).txt)

# the crossings table takes a bench only when its records at all four crossings are in place
restart-crossing: $(VENV)/ready
	mkdir -p doc/runs/crossings
	$(call restart_run,benches/restartcrossings.toml,doc/runs/crossings/restart-$(CORNER).txt)
# whole transient duty trim at tt, seed 1, the logic in d_cosim (about 13.6 us simulated, a long run)
# CYCLES stops the trim after that many reference cycles, and the bench prints where it got to
.PHONY: duty-trim
duty-trim: $(VENV)/ready
	{ echo "$$ make duty-trim$(if $(CYCLES), CYCLES=$(CYCLES)) (signoff sim benches/dutytrim.toml trim --corner tt)"; \
	  echo "schematic; commit $$(git rev-parse --short HEAD); $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  DUTY_TRIM_CYCLES=$(CYCLES) signoff sim benches/dutytrim.toml trim --corner tt; status=$$?; \
	  echo "ended $$(date -u '+%Y-%m-%d %H:%M UTC'); printed by benches/dutytrim.py:"; \
	  cat build/signoff/dutytrim.sim.trim/spec/trim/tt/command.log || status=1; exit $$status; } \
	  | tee doc/runs/duty-trim-tt.txt

# the duty bench's whole staircase (every trim code) at one corner, outside CI because of its cost
.PHONY: duty
duty: $(VENV)/ready
	{ echo "$$ signoff sim benches/duty.toml duty --corner $(CORNER)"; \
	  echo "schematic; commit $$(git rev-parse --short HEAD); $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  signoff sim benches/duty.toml duty --corner $(CORNER); } | tee doc/runs/duty-staircase-$(CORNER).txt

# the duty bench of signoff/lugsail.toml at one corner, outside signoff run, with its record
.PHONY: duty-search
duty-search: $(VENV)/ready
	{ echo "$$ signoff sim signoff/lugsail.toml duty --corner $(CORNER) --out build/duty-$(CORNER)"; \
	  echo "schematic; commit $$(git rev-parse --short HEAD); $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  signoff sim signoff/lugsail.toml duty --corner $(CORNER) --out build/duty-$(CORNER); status=$$?; \
	  echo "ended $$(date -u '+%Y-%m-%d %H:%M UTC'); printed by benches/duty.py:"; \
	  cat build/duty-$(CORNER)/spec/duty/$(CORNER)/command.log || status=1; exit $$status; } \
	  | tee doc/runs/duty-$(CORNER).txt
# power by block at 4 GHz from the loop bench's short-run start, with the table the datasheet reads
.PHONY: power
POWER_DIR = build/signoff/power.sim.power/spec/power/$(CORNER)
power: $(VENV)/ready
	rm -f $(POWER_DIR)/power.csv
	{ echo "$$ make power CORNER=$(CORNER) (signoff sim benches/power.toml power --corner $(CORNER))"; \
	  echo "schematic; commit $$(git rev-parse --short HEAD); $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  signoff sim benches/power.toml power --corner $(CORNER); status=$$?; \
	  echo "ended $$(date -u '+%Y-%m-%d %H:%M UTC'); printed by benches/power.py:"; \
	  cat $(POWER_DIR)/command.log || status=1; exit $$status; } | tee doc/runs/power-$(CORNER).txt
	{ echo "# generated by make power CORNER=$(CORNER) (benches/power.py) on the schematic at commit $$(git rev-parse --short HEAD), $$(date -u '+%Y-%m-%d'); record doc/runs/power-$(CORNER).txt"; \
	  cat $(POWER_DIR)/power.csv; } > doc/runs/power-$(CORNER).csv.new
	mv doc/runs/power-$(CORNER).csv.new doc/runs/power-$(CORNER).csv

# the records of a finished signoff run in the clone FROM (values, printed figures, plot tables) into doc/runs/
.PHONY: ci-record datasheet
ci-record: $(VENV)/ready
	@test -n "$(FROM)" || { echo "ci-record: give FROM=DIR, a clone in which signoff run has finished" >&2; exit 1; }
	$(VENV)/bin/python benches/cirecord.py $(FROM)

# doc/datasheet.md and its plots from the committed records alone
datasheet: $(VENV)/ready
	$(VENV)/bin/python benches/datasheet.py


# the logic through the ASAP7 OpenROAD flow and its final timing (flow/run.sh), judged by signoff sim;
# the target fails only where the bench printed no setup, hold or routing figure
FLOW_LOG := build/signoff/lugsail.sim.flow/spec/flow/tt/command.log
flow: $(VENV)/ready
	@echo "flow: signoff sim $(CONFIG) flow --corner tt, about 6 minutes on an idle machine"
	{ echo "$$ make flow (signoff sim $(CONFIG) flow --corner tt)"; \
	  echo "routed logic with the flow's own parasitics; commit $$(git rev-parse --short HEAD); $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  signoff sim $(CONFIG) flow --corner tt; \
	  echo "ended $$(date -u '+%Y-%m-%d %H:%M UTC'); printed by benches/flow.py:"; \
	  cat $(FLOW_LOG); } | tee doc/runs/flow.txt || true
	for figure in setup_slack_ps hold_slack_ps route_violations; do \
	  grep -Eq "^$$figure = -?[0-9]" $(FLOW_LOG) || { echo "flow: no $$figure"; exit 1; }; \
	done

# hold switch resistance at both window ends, loop running, at one corner or crossing
.PHONY: hold-switch
hold-switch: $(VENV)/ready
	{ echo "$$ signoff sim benches/holdswitch.toml switch --corner $(CORNER)"; \
	  echo "schematic; commit $$(git rev-parse --short HEAD); $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  signoff sim benches/holdswitch.toml switch --corner $(CORNER); status=$$?; \
	  echo "printed by benches/holdswitch.py:"; \
	  cat build/signoff/holdswitch.sim.switch/spec/switch/$(CORNER)/command.log || status=1; exit $$status; } \
	  | tee doc/runs/hold-switch-$(CORNER).txt

# the model bench on a copy with the filter's zero resistor at half, which must miss phase_margin
.PHONY: rzero-half
rzero-half: $(VENV)/ready
	$(call planted_copy,rzero-half,lpf-rzero-half.patch)
	cd build/rzero-half && { echo "$$ signoff sim $(CONFIG) model --corner $(CORNER) (copy with tests/cases/lpf-rzero-half.patch)"; \
	  echo "commit $$(git -C $(CURDIR) rev-parse --short HEAD); $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  signoff sim $(CONFIG) model --corner $(CORNER); } | tee $(CURDIR)/doc/runs/rzero-half-$(CORNER).txt || true
	grep -Eq '^row phase_margin, (missed|not measured)' doc/runs/rzero-half-$(CORNER).txt

# the dutydet bench on a copy whose window check hangs the shared section on ctrl, which must miss ctrl_kick
.PHONY: window-on-section
window-on-section: $(VENV)/ready
	$(call planted_copy,window-on-section,window-on-section.patch)
	cd build/window-on-section && { echo "$$ signoff sim $(CONFIG) dutydet --corner $(CORNER) (copy with tests/cases/window-on-section.patch)"; \
	  echo "schematic; commit $$(git -C $(CURDIR) rev-parse --short HEAD); $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  signoff sim $(CONFIG) dutydet --corner $(CORNER); \
	  echo "printed by benches/dutydet.py:"; cat build/signoff/lugsail.sim.dutydet/spec/dutydet/$(CORNER)/command.log; } \
	  | tee $(CURDIR)/doc/runs/window-on-section-$(CORNER).txt || true
	grep -Eq '^row ctrl_kick, (missed|not measured)' doc/runs/window-on-section-$(CORNER).txt

# the ring's supply pushing at the window middle at tt: the ring bench at 0.70 and 0.71 V, outside CI
.PHONY: pushing
pushing: $(VENV)/ready
	mkdir -p build/pushing
	{ echo "$$ signoff sim benches/pushing.toml ring --corner tt, then --corner tt_plus10mv"; \
	  echo "schematic; commit $$(git rev-parse --short HEAD); $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  for corner in tt tt_plus10mv; do \
	    signoff sim benches/pushing.toml ring --corner $$corner && \
	    cp build/signoff/pushing.sim.ring/spec/ring/$$corner/ring_window.csv build/pushing/$$corner.csv || exit 1; \
	  done; \
	  echo "bands in use at 0.35 V:"; cat build/pushing/tt.csv; \
	  $(VENV)/bin/python benches/pushing.py build/pushing/tt.csv build/pushing/tt_plus10mv.csv 0.01; } \
	  | tee doc/runs/pushing-tt.txt
