# th: gain-boosted flip-around track-and-hold. Targets run from the project's root.
PY      ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/th.toml
CORNER  ?= tt
BENCHES := settle settle_cu0 ac loop boost sfdr noise offset steps switches logic

.PHONY: all test tables plots signoff lock pending $(BENCHES) clean

all: test

# Known-answer tests of the FFT and settling code (the README's test command).
test:
	$(PY) -m pytest -q tests

# gm/ID tables of nfet_01v8 and pfet_01v8 (and the lvt devices) from ngspice sweeps.
tables:
	$(PY) python/gmid.py
	$(PY) python/gmid.py --corner tt_27 ss_m40 --device nfet_01v8_lvt pfet_01v8_lvt

# The README's settle plot, from the last sign-off run's record at tt (needs requirements-plot.txt).
plots:
	$(PY) python/plot_settle.py build/signoff/th/spec/settle/tt/settle.dat docs/settle_tt.png \
	  "settle bench at tt (signoff run signoff/th.toml): 0.8 V step, 6 warm-up frames"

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
