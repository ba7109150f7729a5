# portcorner: set-up, the demo, the tests, the corners report, merging per-cell Liberty.
PYTHON ?= python3
LIBRARY ?= sky130_fd_sc_hd
CORNER ?= tt_025C_1v50
WORK ?= build/work
MODELS ?= build/models
OUT ?= build/$(LIBRARY)/$(CORNER)
SAMPLE ?= samples/$(LIBRARY)/$(CORNER)

.PHONY: install demo sample merge test corners matrix ring gates

install:
	$(PYTHON) -m pip install --quiet -e '.[test]'

# The main job on the embedded default: hd inv_8, nand2_1, buf_1 fitted in tt (once),
# then written at tt, 25 C, 1.50 V from the saved models.
demo: install
	$(PYTHON) -m portcorner.cli scale --library $(LIBRARY) --target $(CORNER) --work $(WORK) --models $(MODELS) --out $(OUT)

# Regenerate the committed sample (small per-cell and merged files): the demo's cells and
# the flop (fitted in full where its models are missing: MODELS=build/models-matrix reuses
# `make matrix`'s).
SAMPLE_CELLS ?= inv_8,nand2_1,buf_1,sdfrtp_1
sample: install
	$(PYTHON) -m portcorner.cli scale --library $(LIBRARY) --cells $(SAMPLE_CELLS) --target $(CORNER) --work $(WORK) --models $(MODELS) --out $(SAMPLE)

# Every cell, section and netlist of the corners report, measured afresh into reports/corners.md.
corners: install
	$(PYTHON) -m portcorner.cli corners --work $(WORK) --models build/models-corners --out reports/corners.md

# Every arc of the six combinational and three-state twins and every table of sdfrtp_1 (hd
# and hdll), measured afresh into reports/matrix.md and its histograms (tt and ff, as
# committed; SECTIONS=tt,ss,ff for all; PART=twins or PART=flop for one of the two).
SECTIONS ?= tt,ff
PART ?= all
matrix: install
	$(PYTHON) -m portcorner.cli matrix --work $(WORK) --models build/models-matrix --sections $(SECTIONS) --part $(PART) --out reports/matrix.md

# The ring bench ("Homogeneous Ring Oscillator with Staggered Layout for Delay Variability
# Characterization", sections 2.1-2.3): hd and hdll inv_8 rings of 3, 5, 7, 13 stages at
# four supplies and two temperatures against OpenSTA on our scaled Liberty, the planted fault,
# the threshold sensitivities of the homogeneous and NAND-gated 7-stage rings; measured
# afresh into reports/ring.md and its plots (the models are fitted where missing).
ring: install
	$(PYTHON) -m portcorner.cli ring --work $(WORK) --models build/models-ring --out reports/ring.md

# Every sign-off gate just inside and just past its limit, into reports/gates.md.
gates: install
	$(PYTHON) -m portcorner.cli gates --out reports/gates.md

# Merge the per-cell files of one corner in $(OUT) into $(OUT)/$(LIBRARY)__$(CORNER).lib.
merge:
	$(PYTHON) -m portcorner.cli merge $(OUT)/$(LIBRARY)__$(CORNER).lib \
	    $(filter-out $(OUT)/$(LIBRARY)__$(CORNER).lib,$(wildcard $(OUT)/$(LIBRARY)__*.lib))

test: install
	$(PYTHON) -m pytest -q -rxs --durations=30
