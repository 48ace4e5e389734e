# probefabric: `make` builds and signs off the whole library; `make test` runs the tests.
# Both create the venv (.venv, pinned requirements.txt) when it is missing.
PY      := .venv/bin/python
STAMP   := .venv/.installed-$(shell cksum requirements.txt | cut -d' ' -f1)
CELL    ?= inv_1
export OMP_NUM_THREADS := 1

.PHONY: all venv test gds cell drc lvs lib block clean

all: $(STAMP)
	$(PY) -m probefabric all

$(STAMP): requirements.txt
	test -x $(PY) || python3 -m venv .venv
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -r requirements.txt
	rm -f .venv/.installed-* && touch $@

venv: $(STAMP)

test: $(STAMP)
	$(PY) -m pytest -q -ra --durations=0 tests

gds: $(STAMP)
	$(PY) -m probefabric gds

cell: $(STAMP)
	$(PY) -m probefabric cell $(CELL)

drc: $(STAMP)
	$(PY) -m probefabric drc

lvs: $(STAMP)
	$(PY) -m probefabric lvs

lib: $(STAMP)
	$(PY) -m probefabric lib

block: $(STAMP)
	$(PY) -m probefabric block

clean:
	rm -rf build
