PYTHON ?= python3
CORNER ?= tt
BENCH ?= loop

.PHONY: all build layout unit yardstick signoff test loop bench slice spur-settling flow plots blocks crossings ripple clean

all: build

# elaborate every block in the whole PLL once
build:
	$(PYTHON) -m pllbench.elaborate build/elaborate

# the capbank's GDS from its Magic script
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/capbank.gds build/extracted/capbank_reduced.spice

build/layout/capbank.gds: layout/capbank.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/capbank.tcl </dev/null >capbank.log 2>&1 || { cat capbank.log; exit 1; }
	grep "^capbank:" build/layout/capbank.log
	test -s build/layout/capbank.gds

# signoff's extraction of the capbank, its parallel fingers merged for the benches
build/extracted/capbank_reduced.spice: build/layout/capbank.gds
	signoff extract signoff/capbank.toml capbank -D extracted=
	$(PYTHON) -m pllbench.reduce build/extracted/capbank.spice $@

unit:
	$(PYTHON) -m pytest -q tests

# the machine's yardstick: eight copies of a frozen oscillator deck at once, before the sign-off
yardstick:
	$(PYTHON) scripts/yardstick.py run build/yardstick

# the whole sign-off, every configuration side by side; SIGNOFF OPEN or PASS exits 0
signoff: layout
	@mkdir -p build/logs; status=0; pids=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/logs/signoff_$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; cat build/logs/signoff_$$(basename $$config .toml).log; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	$(PYTHON) scripts/bench_minutes.py build/signoff || status=1; \
	exit $$status

test: build unit yardstick signoff

# the main job: the transistor loop locking at typical, on the drawn bank's extraction, with its progress as it runs
loop: layout
	$(PYTHON) scripts/follow_bench.py build/loop/spec/loop/tt/command.log -- signoff sim signoff/pll.toml loop --corner tt --out build/loop

# one bench at one corner while working
bench: layout
	signoff sim signoff/pll.toml $(BENCH) --corner $(CORNER) --samples 0

# timed 0.5 us slice of the transistor loop, for the CPU estimate of a whole run
slice:
	mkdir -p build/slice
	$(PYTHON) -m pllbench.kit $(CORNER) build/slice/$(CORNER) > build/slice/$(CORNER).env
	. build/slice/$(CORNER).env && $(PYTHON) -m pllbench.bench loop --slice-ns 500

# the spur deck run to SETTLING_NS on the drawn bank's extraction, its figure read every 500 ns; outside CI
# RELTOL, where set, replaces the spur deck's relative tolerance, and the run gets a folder of its own
SETTLING_NS ?= 6000
RELTOL ?=
SETTLING_RUN = $(CORNER)$(if $(RELTOL),_reltol$(RELTOL))
spur-settling: layout
	mkdir -p build/spur_settling
	$(PYTHON) -m pllbench.kit $(CORNER) build/spur_settling/$(SETTLING_RUN) --extracted build/extracted/capbank_reduced.spice > build/spur_settling/$(SETTLING_RUN).env
	. build/spur_settling/$(SETTLING_RUN).env && $(PYTHON) -m pllbench.bench spur_settling --stop-ns $(SETTLING_NS) $(if $(RELTOL),--reltol $(RELTOL))

# the logic through the stock OpenROAD flow on sky130hd
FLOW_FOLDER ?= build/flow
flow:
	$(PYTHON) -m pllbench.flow --folder $(FLOW_FOLDER)

# the block benches of benches/blocks at one corner
blocks:
	$(PYTHON) scripts/run_blocks.py $(CORNER)

# the shortest bench of every block at the crossing corners, outside CI
crossings:
	$(PYTHON) scripts/run_crossings.py

# the spur bench with a locked loop run's tank on its varactor, for the control node's 8 GHz ripple; never a sign-off bench
RIPPLE_LOOP ?= build/signoff/pll/spec/loop/$(CORNER)
RIPPLE_SPUR ?= build/signoff/pll/spec/spur/$(CORNER)
RIPPLE_FOLDER ?= build/ripple/$(CORNER)
ripple:
	$(PYTHON) -m pllbench.ripple $(CORNER) $(RIPPLE_LOOP) $(RIPPLE_FOLDER) --spur $(RIPPLE_SPUR)

plots:
	$(PYTHON) scripts/plot_tuning.py
	$(PYTHON) scripts/plot_lock.py
	$(PYTHON) scripts/plot_step.py
	$(PYTHON) scripts/plot_ramps.py
	$(PYTHON) scripts/plot_phase_noise.py
	$(PYTHON_EXE) scripts/plot_layout.py

clean:
	rm -rf build
