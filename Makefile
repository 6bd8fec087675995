PYTHON ?= python3
CORNER ?= tt
BENCH ?= loop

.PHONY: all build unit signoff test loop bench slice plots blocks crossings clean

all: build

# elaborate every block in the whole PLL once
build:
	$(PYTHON) -m pllbench.elaborate build/elaborate

unit:
	$(PYTHON) -m pytest -q tests

# the whole sign-off, every configuration; SIGNOFF OPEN or PASS exits 0
signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; signoff run $$config || exit $$?; \
	done
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@$(PYTHON) scripts/bench_minutes.py build/signoff

test: build unit signoff

# the main job: the transistor loop locking at typical
loop:
	signoff sim signoff/pll.toml loop --corner tt

# one bench at one corner while working
bench:
	signoff sim signoff/pll.toml $(BENCH) --corner $(CORNER) --samples 0

# timed 0.5 us slice of the transistor loop, for the CPU estimate of a whole run
slice:
	mkdir -p build/slice
	$(PYTHON) -m pllbench.kit $(CORNER) build/slice/$(CORNER) > build/slice/$(CORNER).env
	. build/slice/$(CORNER).env && $(PYTHON) -m pllbench.bench loop --slice-ns 500

# the block benches of benches/blocks at one corner
blocks:
	$(PYTHON) scripts/run_blocks.py $(CORNER)

# the shortest bench of every block at the crossing corners, outside CI
crossings:
	$(PYTHON) scripts/run_crossings.py

plots:
	$(PYTHON) scripts/plot_tuning.py
	$(PYTHON) scripts/plot_lock.py
	$(PYTHON) scripts/plot_step.py
	$(PYTHON) scripts/plot_ramps.py

clean:
	rm -rf build
