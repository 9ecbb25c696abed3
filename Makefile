#------------------------------------------------------------------------------
# Makefile    alfa-lanes runs and tests
#------------------------------------------------------------------------------

CORNER  ?= tt
N       ?= 16
CONFIG  := signoff/pll.toml
PYTHON  ?= python3
STAMP   := build/setup.stamp
BLOCKS  := ring_bands ring_start divider pump_match pfd_reset tap_settle

export PIP_NO_CACHE_DIR              = 1
export PIP_DISABLE_PIP_VERSION_CHECK = 1
export MPLCONFIGDIR                  = $(CURDIR)/build/matplotlib

.PHONY: setup test loop blocks loop-behavioural signoff clean

setup: $(STAMP)

# The python3 on PATH takes the packages, because signoff starts the command
# benches with it.
$(STAMP): requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@mkdir -p build/matplotlib && touch $@

test: $(STAMP)
	$(PYTHON) -m pytest -q

loop: $(STAMP)
	PLL_N=$(N) signoff sim $(CONFIG) loop --corner $(CORNER)

loop-behavioural: $(STAMP)
	PLL_N=$(N) $(PYTHON) scripts/loop.py --behavioural

blocks: $(STAMP)
	@for bench in $(BLOCKS); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

signoff: $(STAMP)
	signoff run $(CONFIG)

clean:
	rm -rf build
