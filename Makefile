# th: gain-boosted flip-around track-and-hold. Targets run from the project's root.
PY      ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/th.toml
CORNER  ?= tt
BENCHES := settle settle_cu0 ac loop boost sfdr noise offset steps switches logic

.PHONY: all test tables signoff lock pending $(BENCHES) clean

all: test

# Known-answer tests of the FFT and settling code (the README's test command).
test:
	$(PY) -m pytest -q tests

# gm/ID tables of nfet_01v8 and pfet_01v8 (and the lvt devices) from ngspice sweeps.
tables:
	$(PY) python/gmid.py
	$(PY) python/gmid.py --corner tt_27 ss_m40 --device nfet_01v8_lvt pfet_01v8_lvt

# One bench at one corner while designing: make settle CORNER=ss_hot
$(BENCHES):
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# The whole sign-off: only a last line of SIGNOFF PASS is signed off.
signoff:
	$(SIGNOFF) run $(CONFIG)

lock:
	$(SIGNOFF) lock

pending:
	@cat signoff/pending

clean:
	rm -rf build
