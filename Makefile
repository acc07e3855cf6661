SHELL := /bin/bash
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/hue_strobe.toml
CORNER ?= tt
SIM := build/signoff/hue_strobe.sim

.PHONY: setup lane quiet-eye blocks rtl unit test plots clean

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# the lane at one corner, printing its figures
lane: setup
	signoff sim $(CONFIG) lane --corner $(CORNER)

# the write eye with quiet neighbours at ss, beside the lane's eye with aggressors; kept out of CI for
# its cost and recorded in results/, failures too
QUIET := results/quiet_eye_ss.txt
quiet-eye: setup
	@mkdir -p build results
	LANE_DECKS=quiet signoff sim $(CONFIG) lane --corner ss -j 2 > build/quiet_eye.log 2>&1; status=$$?; \
	{ echo "# written by make quiet-eye: benches/lane.py with LANE_DECKS=quiet, signoff sim at ss, schematic"; \
	  echo "# run of $$(date -u +%Y-%m-%dT%H:%MZ), exit status $$status"; \
	  grep -E "^lane ss:|failed" build/quiet_eye.log || echo "no figures printed"; } > $(QUIET); \
	cat $(QUIET); exit $$status

blocks: setup
	for bench in ser mux dline slicer driver channel; do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

rtl:
	bash tests/test_rtl.sh

unit: setup
	python -m pytest -q tests

test: setup
	@start=$$(date +%s); $(MAKE) --no-print-directory rtl || exit 1; echo "stage rtl: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory unit || exit 1; echo "stage unit: $$(( $$(date +%s) - start )) s"
	@mkdir -p build; start=$$(date +%s); signoff run $(CONFIG) | tee build/signoff_run.log; status=$${PIPESTATUS[0]}; \
		echo "stage signoff: $$(( $$(date +%s) - start )) s"; tail -n 1 build/signoff_run.log; exit $$status

# the committed pictures, from runs at tt
plots: setup
	signoff sim $(CONFIG) lane --corner tt
	mkdir -p docs/img
	python3 benches/channel.py --plot docs/img/channel_loss.png
	cp $(SIM).lane/spec/lane/tt/eye_write.png docs/img/eye_write_tt.png
	cp $(SIM).lane/spec/lane/tt/eye_read.png docs/img/eye_read_tt.png
	cp $(SIM).lane/spec/lane/tt/write_strobe_scan.png docs/img/write_strobe_scan_tt.png

clean:
	rm -rf build

# CROSSED CORNERS
# every block bench once at each crossing, recorded in docs/crossed_corners.md; CROSSED_BENCHES picks some
CROSSED_BENCHES ?=
.PHONY: crossed
crossed: setup
	python3 benches/crossed.py $(CROSSED_BENCHES)
