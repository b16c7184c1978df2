SIGNOFF ?= signoff
CONFIG  := signoff/olatune.toml
PYTHON  ?= python3

.PHONY: setup filter pytest signoff test plots clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

filter:
	$(SIGNOFF) sim $(CONFIG) trim --corner tt
	$(SIGNOFF) sim $(CONFIG) thd --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# The whole sign-off: prints the open list, the run's time and the verdict. Only
# SIGNOFF PASS is signed off; SIGNOFF OPEN (exit 0) means all that failed is listed in
# signoff/pending; anything else fails this target.
signoff:
	@mkdir -p build
	@echo "== signoff/pending (open items) =="; cat signoff/pending; echo
	@start=$$(date +%s); \
	$(SIGNOFF) run $(CONFIG) -v > build/signoff-run.log 2>&1; rc=$$?; \
	end=$$(date +%s); cat build/signoff-run.log; \
	echo "signoff run took $$((end - start)) s (exit $$rc)"; \
	last=$$(tail -n 1 build/signoff-run.log); \
	case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit $$rc ;; *) echo "signoff verdict: $$last"; exit 1 ;; esac

test: pytest signoff

plots:
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
