# thresholdtablewatch: the two set-up commands are `make demo` and `make test` (see README.md).
PYTHON ?= python3
OUT    ?= out
JOBS   ?=
J      := $(if $(JOBS),-j $(JOBS),)
STAMP  := $(OUT)/.installed

.PHONY: install demo test merge clean help sg13g2 release

help:
	@echo "make demo   - install, characterise clkinv_8 at tt_025C_1v80, compare with the kit"
	@echo "make test   - install and run the test suite (what .ci/run calls)"
	@echo "make merge  - merge each $(OUT)/lib/<pvt>/*.lib into $(OUT)/lib/<pvt>.lib"
	@echo "make sg13g2 - the IHP sg13g2 sample at its six shipped PVTs (ttw sample, reports/sg13g2.md)"
	@echo "make release VERSION=X.Y.Z - tag vX.Y.Z; refused while unmet.toml holds a row"

$(STAMP): pyproject.toml
	$(PYTHON) -m pip install -q -e '.[test]'
	@mkdir -p $(OUT) && touch $@

install: $(STAMP)

demo: $(STAMP)
	$(PYTHON) -m ttw cell --cells sky130_fd_sc_hd__clkinv_8 --pvt tt_025C_1v80 --out $(OUT) $(J)
	$(PYTHON) -m ttw compare-kit $(OUT) --pvt tt_025C_1v80 --out $(OUT)/report

sg13g2: $(STAMP)
	$(PYTHON) -m ttw sample --kit ihp-sg13g2 --out $(OUT)/sg13g2 $(J)

# the test suite, then the one list of unmet figures, last in the log; the suite's exit status is kept
test: $(STAMP)
	@$(PYTHON) -m pytest -q; rc=$$?; echo; $(PYTHON) -m ttw unmet; exit $$rc

release: $(STAMP)
	@test -n "$(VERSION)" || { echo "usage: make release VERSION=X.Y.Z"; exit 2; }
	$(PYTHON) -m ttw unmet --release
	git tag -a v$(VERSION) -m "ttw $(VERSION)"

# one library per PVT from the single-cell files
PVT_DIRS := $(patsubst %/,%,$(sort $(dir $(wildcard $(OUT)/lib/*/*.lib))))
merge: $(addsuffix .lib,$(PVT_DIRS))

.SECONDEXPANSION:
$(OUT)/lib/%.lib: $$(wildcard $(OUT)/lib/$$*/*.lib)
	$(PYTHON) -m ttw.liberty merge $@ $^ --name ttw_$*

clean:
	rm -rf $(OUT)
