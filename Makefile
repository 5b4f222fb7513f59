# ---------------------------------------------------------------------------
# Makefile  lane, blocks, tests and sign-off
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CORNER  ?= tt
CONFIG  := signoff/okapi.toml
export PYTHONPATH := $(CURDIR)

.PHONY: lane blocks offsets logic flow unit rtl gds extract signoff test plots start-sweep seed-run clean

# ---------------------------------------------------------------------------
# Design runs at one corner
# ---------------------------------------------------------------------------
lane: gds
	signoff sim $(CONFIG) lane --corner $(CORNER)

blocks: gds
	signoff sim $(CONFIG) blocks --corner $(CORNER)

offsets:
	signoff sim $(CONFIG) offsets --corner tt

logic:
	$(PYTHON) benches/logic.py

# the logic through the kit's stock OpenROAD flow, into build/flow
flow:
	$(PYTHON) flow/run.py

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

rtl:
	bash tests/rtl/run.sh

# the drawn VCO: layout/vco.py writes build/gds/vco.gds from the kit's PCells
gds: build/gds/vco.gds

build/gds/vco.gds: layout/vco.py spice/vco.sp
	$(PYTHON) layout/vco.py --out $@

# its extraction, which hand runs of benches take in place of spice/vco.sp
extract: gds
	signoff extract signoff/okapi_vco.toml vco

signoff: gds
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: unit rtl signoff

# ---------------------------------------------------------------------------
# Plots and longer sweeps
# ---------------------------------------------------------------------------
plots: gds
	$(PYTHON) channel/plot_loss.py
	$(PYTHON) layout/plot.py build/gds/vco.gds doc/vco_layout.png
	$(PYTHON) benches/plot_eye.py
	$(PYTHON) benches/plot_model.py

start-sweep:
	$(PYTHON) benches/start_sweep.py --corner $(CORNER)

seed-run:
	$(PYTHON) benches/start_sweep.py --corner $(CORNER) --offsets 0 \
	  --victim 0x3c --aggressor 0x61 --out build/seed_run/$(CORNER)

clean:
	rm -rf build
