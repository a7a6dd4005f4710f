# th: gain-boosted flip-around track-and-hold. Targets run from the project's root.
PY      ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/th.toml
CORNER  ?= tt
BENCHES := settle settle_cu0 settle_2n ac loop boost sfdr sfdr_2n noise noise_cu0 offset steps \
           switches stress logic

.PHONY: all test tables plots gs layout extract signoff lock pending $(BENCHES) clean

all: test

# Known-answer tests of the FFT and settling code (the README's test command).
test:
	$(PY) -m pip install -q -r requirements.txt
	$(PY) -m pytest -q tests

# gm/ID tables of nfet_01v8 and pfet_01v8 (and the lvt devices) from ngspice sweeps.
tables:
	$(PY) python/gmid.py --corner tt_27 tt_125 ss_m40 ss_125 ff_m40 ff_125 \
	  --device nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt
	$(PY) python/opcheck.py vth-tables --corner tt_27 tt_125 ss_m40 ss_125 ff_m40 ff_125

# The README's settle plot, from the last sign-off run's record at tt (needs requirements-plot.txt).
plots:
	$(PY) python/plot_settle.py build/signoff/th/spec/settle/tt/settle.dat docs/settle_tt.png \
	  "settle bench at tt (signoff run signoff/th.toml, extracted ota_core): 0.8 V step, 20 warm-up frames"
	$(PY) python/plot_gs.py build/signoff/th/spec/ac/tt docs/gs_tt.png --corner tt --run "signoff run signoff/th.toml"
	$(PY) layout/ota_core.py && $(PY) layout/plot_ota_core.py build/gds/ota_core.gds docs/ota_core_layout.png

# G(s) of ota_core from the schematic's operating point at a corner, beside the ac bench's fit
# and the boost bench's own-loop doublets (both benches run on the schematic, a few seconds
# each, into build/gs/): make gs CORNER=ss_hot. signoff sim exits 1 on a missed row as on a
# failed run, so its status is not read here: the folders start empty, and gs_op.py stops with
# an error when a figure it compares is missing from a bench's post.log.
gs:
	rm -rf build/gs/gs_$(CORNER)_ac build/gs/gs_$(CORNER)_boost
	-$(SIGNOFF) sim $(CONFIG) ac --corner $(CORNER) --samples 0 -j 2 --schematic --out build/gs/gs_$(CORNER)_ac
	-$(SIGNOFF) sim $(CONFIG) boost --corner $(CORNER) --samples 0 -j 2 --schematic --out build/gs/gs_$(CORNER)_boost
	$(PY) python/gs_op.py --corner $(CORNER) --ac build/gs/gs_$(CORNER)_ac/spec/ac/$(CORNER) \
	  --boost build/gs/gs_$(CORNER)_boost/spec/boost/$(CORNER)

# The drawn ota_core (gdstk, sizes from ip/, placement from layout/ota_core_place.toml).
layout:
	$(PY) layout/ota_core.py

# Its extraction for simulation: Magic's netlist (signoff extract of the core's own configuration,
# as its DRC, LVS and extraction are signed off there), parallel fingers merged
# into m copies (layout/merge_fingers.py); signoff/th.toml simulates this file.
extract: layout
	$(SIGNOFF) extract signoff/ota_core.toml ota_core
	$(PY) layout/merge_fingers.py build/extracted/ota_core.spice build/extracted/ota_core_sim.spice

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
