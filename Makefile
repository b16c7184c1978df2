SIGNOFF ?= signoff
CONFIG  := signoff/olatune.toml
CONFIGS := signoff/olatune.toml signoff/gm_cell.toml
PYTHON  ?= python3

.PHONY: setup layout model filter pytest signoff test datasheet clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

layout: build/layout/gm_cell.gds

build/layout/gm_cell.gds: layout/gm_cell.tcl
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/gm_cell.tcl < /dev/null > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	@test -s $@ || (echo "no GDS written"; exit 1)

model: build/model/gm_unit.osdi

build/model/gm_unit.osdi: model/gm_unit.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || (cat build/model/openvaf.log; exit 1)

filter: layout
	$(SIGNOFF) sim $(CONFIG) trim --corner tt
	$(SIGNOFF) sim $(CONFIG) thd --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# only SIGNOFF PASS is signed off; OPEN (exit 0) has every miss on signoff/pending
signoff: layout model
	@mkdir -p build
	@echo "== signoff/pending (open items) =="; cat signoff/pending; echo
	@fail=0; for cfg in $(CONFIGS); do \
	  name=$$(basename $$cfg .toml); start=$$(date +%s); \
	  $(SIGNOFF) run $$cfg -v > build/signoff-$$name.log 2>&1; rc=$$?; \
	  end=$$(date +%s); cat build/signoff-$$name.log; \
	  echo "signoff run $$cfg took $$((end - start)) s (exit $$rc)"; \
	  last=$$(tail -n 1 build/signoff-$$name.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$rc -eq 0 ] || fail=1 ;; \
	    *) echo "signoff verdict of $$cfg: $$last"; fail=1 ;; esac; \
	done; exit $$fail

test: pytest layout signoff

datasheet:
	$(PYTHON) scripts/datasheet.py

clean:
	rm -rf build
