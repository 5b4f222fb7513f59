# ---------------------------------------------------------------------------
# Makefile  lane, blocks, tests and sign-off
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CORNER  ?= tt
CONFIG  := signoff/okapi.toml
export PYTHONPATH := $(CURDIR)

.PHONY: lane blocks offsets unit rtl signoff test plots delay-sweep clean

# ---------------------------------------------------------------------------
# Design runs at one corner
# ---------------------------------------------------------------------------
lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

blocks:
	signoff sim $(CONFIG) blocks --corner $(CORNER)

offsets:
	signoff sim $(CONFIG) offsets --corner tt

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

delay-sweep:
	$(PYTHON) benches/delay_sweep.py --corner $(CORNER)

clean:
	rm -rf build
