# Kipin's make targets. Keep this file small; other targets may be added below.

PY ?= .venv/bin/python
BUILD ?= $(or $(KIPIN_BUILD),build)

# ---- libs (the specification, section 6.1): merge the Liberty fragments under
# $(BUILD)/liberty/fragments/<library>/<corner>/ into $(BUILD)/liberty/<library>__<corner>.lib,
# one library per kit library and corner. Fails when there is no fragment to merge.
.PHONY: libs
libs:
	$(PY) -m kipin.liberty.merge $(BUILD)

# ---- set-up, main job, tests
VENV_STAMP := .venv/.kipin-requirements
SYS_PY ?= python3

.PHONY: venv run gates gates-full check test report samples unmet
venv: $(VENV_STAMP)
$(VENV_STAMP): requirements.txt
	$(SYS_PY) -m venv .venv
	.venv/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

# The main job: characterise the cell list at the corner list, write and merge the libraries,
# print where they are.
run: venv
	$(PY) -m kipin run

# The gate step: every gate of kipin.gates.record.GATES (config/gates.toml) run once on what the
# main job wrote, each writing <build>/gates/<gate>.json. Fails when a gate fails, crashes, writes
# no record or has no module. It runs under the caller's KIPIN_SAMPLE (none: every point).
gates: venv
	$(PY) -m kipin.gates.runner

# The full gates: the main job and every gate on every point (no sample), then 7.1 on the kit cells
# that no rule choice read (config/cells_unseen.txt; a figure given, not a gate: kipin/gates/shipped_unseen.py)
# and the check, each whatever the steps before it gave; then the record of this run of every point,
# reports/full_run.json (kipin/full_run.py: command, commit, date, each step's exit status, each gate
# record's state, the result; commit it: the unmet list of every sampled run names it), and the unmet
# list. The exit status is non-zero when any step failed.
gates-full: venv
	status=0; \
	env -u KIPIN_SAMPLE $(PY) -m kipin run; r_run=$$?; \
	env -u KIPIN_SAMPLE $(PY) -m kipin.gates.runner; r_gates=$$?; \
	env -u KIPIN_SAMPLE $(PY) -m kipin.gates.shipped_unseen; r_unseen=$$?; \
	env -u KIPIN_SAMPLE $(PY) -m kipin.gates.check; r_check=$$?; \
	env -u KIPIN_SAMPLE $(PY) -m kipin.full_run run=$$r_run gates=$$r_gates unseen=$$r_unseen check=$$r_check || status=1; \
	env -u KIPIN_SAMPLE $(PY) -m kipin unmet || status=1; \
	exit $$status

# CI's fixed sample of points (the specification, section 11; kipin/sample.py)
CI_SAMPLE ?= config/ci_sample.toml

# One line per gate record; fails unless every record is of the current run and passing.
check: venv
	$(PY) -m kipin.gates.check

# The tests (CI): the main job first (the gates judge what it writes), then the gate step, every test
# (they read the gate records), the check of the gate records, 7.1 on the kit cells that no rule choice
# read (config/cells_unseen.txt, in <build>/unseen with the build's ngspice cache; a figure given, not a
# gate, which fails the target only when a run of it fails or a figure is missing; for its twelve cells
# 7 min 49 s wall with KIPIN_JOBS=2 under `taskset -c 6,7` on a fresh <build>/unseen and a fresh ngspice
# cache at 5499a71, 36 ngspice runs none of them cached, where its four cells took 1 min 35 s), the report
# made from this build into $(BUILD)/report (never reports/) with --require-all (it fails on a garbled results file, e.g. a
# Miller part that is not total - static, which kipin.results.load refuses, and on a missing input or
# a gate record not passed), and the unmet list, all on CI's fixed sample of points (CI_SAMPLE). Each
# step runs whatever the steps before it gave (a main job that fails leaves no run record, so every
# gate record then reads as stale and the check fails); the unmet list is the last step, and it fails
# itself where it cannot be made (no run record, a garbled reports/full_run.json, a sample file changed
# since the run). The exit status is non-zero when any step failed.
test: export KIPIN_SAMPLE = $(CI_SAMPLE)
test: venv
	status=0; \
	$(PY) -m kipin run || status=1; \
	$(PY) -m kipin.gates.runner || status=1; \
	$(PY) -m pytest -q -p no:cacheprovider tests; rc=$$?; \
	if [ $$rc = 5 ]; then echo "kipin: pytest collected no tests" >&2; fi; \
	if [ $$rc != 0 ]; then status=1; fi; \
	$(PY) -m kipin.gates.check || status=1; \
	$(PY) -m kipin.gates.shipped_unseen || status=1; \
	$(PY) -m kipin report --require-all --out $(BUILD)/report || status=1; \
	$(PY) -m kipin unmet || status=1; \
	exit $$status

report: venv
	$(PY) -m kipin report

unmet: venv
	$(PY) -m kipin unmet

# Copy the run's Liberty fragments into samples/<library>/<corner>/ (small Liberty samples kept in the
# repository: one cell each, under the specification's 50 KB) and make samples/README.md and the
# README's measured block from them and from reports/ (kipin/report/readme.py).
samples: venv
	rm -rf samples/*/
	mkdir -p samples
	cp -r $(BUILD)/liberty/fragments/* samples/
	$(PY) -m kipin.report.readme
