# th: gain-boosted flip-around track-and-hold. Targets run from the project's root.
PY      ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/th.toml
CORNER  ?= tt
BENCHES := settle settle_cu0 settle_2n ac loop cm_loop boost sfdr noise noise_cu0 offset steps \
           switches stress logic flow model

.PHONY: all test tables gs layout extract signoff datasheet sweeps warmup sfdr-long lock pending $(BENCHES) clean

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

# The datasheet (docs/datasheet.md, python/datasheet.py) and its plots, from a sign-off run's
# folders (default: those of the last `signoff run`, as CI leaves them). It first runs, on the
# schematic, the benches of the datasheet's schematic column at tt and the noise bench at
# ff_hot (its contributor groups need the schematic), and python/gs_op.py on the first's ac and
# boost runs as `make gs` does. signoff sim exits 1 on a missed row as on a failed run, so its
# status is not read here: the folders start empty, and datasheet.py stops with an error where a
# folder lacks its values.csv, as the model's spectrum plot does where the model bench wrote no
# spectrum. Needs matplotlib (requirements-plot.txt).
DS_RUN   ?= build/signoff/th
DS_CORE  ?= build/signoff/ota_core
DS_DIR   ?= build/datasheet
DS_DOCS  ?= docs
DS_J     ?= 2
DS_SCH_BENCHES ?= settle ac loop boost cm_loop noise switches
DS_MODEL_SPECTRUM ?= $(DS_RUN)/spec/model/tt/model_spectrum_nyq.txt
DS_CMD   ?= signoff run $(CONFIG)

datasheet:
	$(PY) -m pip install -q -r requirements-plot.txt
	rm -rf $(DS_DIR)/sch_tt $(DS_DIR)/noise_sch_ff_hot $(DS_DOCS)/sfdr_model_tt.png
	mkdir -p $(DS_DIR)
	-$(SIGNOFF) sim $(CONFIG) $(DS_SCH_BENCHES) --corner tt --schematic --samples 0 -j $(DS_J) --out $(DS_DIR)/sch_tt
	-$(SIGNOFF) sim $(CONFIG) noise --corner ff_hot --schematic --samples 0 -j $(DS_J) --out $(DS_DIR)/noise_sch_ff_hot
	$(PY) python/gs_op.py --corner tt --ac $(DS_DIR)/sch_tt/spec/ac/tt --boost $(DS_DIR)/sch_tt/spec/boost/tt > $(DS_DIR)/gs_tt.txt
	$(PY) python/plot_settle.py $(DS_RUN)/spec/settle/tt/settle.dat $(DS_DOCS)/settle_tt.png \
	  "settle bench at tt ($(DS_CMD), $(DS_RUN)): 0.8 V step, 8 warm-up frames"
	$(PY) python/plot_settle_cu0.py $(DS_RUN)/spec/settle/tt/settle.dat \
	  $(DS_RUN)/spec/settle_cu0/tt/settle_cu0.dat $(DS_DOCS)/settle_cu0_tt.png --corner tt --run "$(DS_CMD), $(DS_RUN)"
	$(PY) python/plot_gs.py $(DS_RUN)/spec/ac/tt $(DS_DOCS)/gs_tt.png --corner tt --run "$(DS_CMD), $(DS_RUN)"
	$(PY) python/plot_noise.py $(DS_DIR)/noise_sch_ff_hot/spec/noise/ff_hot_temp_125 $(DS_DOCS)/noise_ff_hot.png \
	  --run "signoff sim $(CONFIG) noise --corner ff_hot --schematic, $(DS_DIR)/noise_sch_ff_hot"
	$(PY) python/plot_sfdr_model.py $(DS_MODEL_SPECTRUM) $(DS_DOCS)/sfdr_model_tt.png --run "model bench at tt, $(DS_CMD), $(DS_MODEL_SPECTRUM)"
	$(PY) layout/plot_ota_core.py build/gds/ota_core.gds $(DS_DOCS)/ota_core_layout.png
	$(PY) python/ci_time.py $(DS_RUN) $(DS_CORE) --jobs $(DS_J) > $(DS_DIR)/ci_time.md
	$(PY) python/datasheet.py $(DS_RUN) --core $(DS_CORE) --run-command "$(DS_CMD)" \
	  --ci-time $(DS_DIR)/ci_time.md --ci-time-command "python3 python/ci_time.py $(DS_RUN) $(DS_CORE) --jobs $(DS_J)" \
	  --schematic $(DS_DIR)/sch_tt --noise $(DS_DIR)/noise_sch_ff_hot --gs $(DS_DIR)/gs_tt.txt \
	  --schematic-command "signoff sim $(CONFIG) $(DS_SCH_BENCHES) --corner tt --schematic --samples 0 --out $(DS_DIR)/sch_tt" \
	  --noise-command "signoff sim $(CONFIG) noise --corner ff_hot --schematic --samples 0 --out $(DS_DIR)/noise_sch_ff_hot" \
	  --out $(DS_DOCS)/datasheet.md

# The longer runs behind the sign-off benches' choices (signoff/sweeps.toml), recorded in
# docs/sweeps.md by python/sweeps_md.py; not part of CI (about 40 core-minutes: the warm-up at
# every corner and over the 30 mismatch samples, the sfdr record against 64 holds at 0.097 ns).
SW_DIR ?= build/sweeps
SW_J   ?= 2
sweeps: warmup sfdr-long
	$(PY) python/sweeps_md.py --out docs/sweeps.md \
	  --warmup "$(SW_DIR)/warmup=signoff sim signoff/sweeps.toml warmup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0" \
	  --warmup "$(SW_DIR)/warmup_mc=signoff sim signoff/sweeps.toml warmup --corner tt --samples 30" \
	  --sfdr-long "$(SW_DIR)/sfdr_long=signoff sim signoff/sweeps.toml sfdr_long --corner tt --samples 0" \
	  --sfdr "$(SW_DIR)/sfdr=signoff sim signoff/th.toml sfdr --corner tt --samples 0"

warmup:
	rm -rf $(SW_DIR)/warmup $(SW_DIR)/warmup_mc
	-$(SIGNOFF) sim signoff/sweeps.toml warmup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j $(SW_J) --out $(SW_DIR)/warmup
	-$(SIGNOFF) sim signoff/sweeps.toml warmup --corner tt --samples 30 -j $(SW_J) --out $(SW_DIR)/warmup_mc

sfdr-long:
	rm -rf $(SW_DIR)/sfdr_long $(SW_DIR)/sfdr
	-$(SIGNOFF) sim signoff/sweeps.toml sfdr_long --corner tt --samples 0 --out $(SW_DIR)/sfdr_long
	-$(SIGNOFF) sim $(CONFIG) sfdr --corner tt --samples 0 --out $(SW_DIR)/sfdr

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
