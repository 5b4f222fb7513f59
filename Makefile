# ---------------------------------------------------------------------------
# Makefile  lane, blocks, tests and sign-off
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CORNER  ?= tt
CONFIG  := signoff/okapi.toml
export PYTHONPATH := $(CURDIR)

.PHONY: lane blocks offsets logic unit rtl signoff test plots start-sweep seed-run clean

# ---------------------------------------------------------------------------
# Design runs at one corner
# ---------------------------------------------------------------------------
lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

blocks:
	signoff sim $(CONFIG) blocks --corner $(CORNER)

offsets:
	signoff sim $(CONFIG) offsets --corner tt

logic:
	$(PYTHON) benches/logic.py

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

rtl:
	bash tests/rtl/run.sh

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: unit rtl signoff

# ---------------------------------------------------------------------------
# Plots and longer sweeps
# ---------------------------------------------------------------------------
plots:
	$(PYTHON) channel/plot_loss.py
	$(PYTHON) benches/plot_eye.py
	$(PYTHON) benches/plot_model.py

start-sweep:
	$(PYTHON) benches/start_sweep.py --corner $(CORNER)

seed-run:
	$(PYTHON) benches/start_sweep.py --corner $(CORNER) --offsets 0 \
	  --victim 0x3c --aggressor 0x61 --out build/seed_run/$(CORNER)

clean:
	rm -rf build
