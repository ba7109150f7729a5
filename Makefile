# portcorner: set-up, the demo, the tests, and merging per-cell Liberty of a corner.
PYTHON ?= python3
LIBRARY ?= sky130_fd_sc_hd
CORNER ?= tt_025C_1v50
WORK ?= build/work
OUT ?= build/$(LIBRARY)/$(CORNER)
SAMPLE ?= samples/$(LIBRARY)/$(CORNER)

.PHONY: install demo sample merge test

install:
	$(PYTHON) -m pip install --quiet -e '.[test]'

# The main job on the embedded default: hd inv_8, nand2_1, buf_1 at tt, 25 C, 1.50 V.
demo: install
	$(PYTHON) -m portcorner.cli scale --library $(LIBRARY) --target $(CORNER) --work $(WORK) --out $(OUT)

# Regenerate the committed sample (small per-cell and merged files).
sample: install
	$(PYTHON) -m portcorner.cli scale --library $(LIBRARY) --target $(CORNER) --work $(WORK) --out $(SAMPLE)

# Merge the per-cell files of one corner in $(OUT) into $(OUT)/$(LIBRARY)__$(CORNER).lib.
merge:
	$(PYTHON) -m portcorner.cli merge $(OUT)/$(LIBRARY)__$(CORNER).lib \
	    $(filter-out $(OUT)/$(LIBRARY)__$(CORNER).lib,$(wildcard $(OUT)/$(LIBRARY)__*.lib))

test: install
	$(PYTHON) -m pytest -q -rxs
