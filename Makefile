# AARDEC build, tests and runs

SIGNOFF ?= signoff
CONFIG := signoff/aardec.toml
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
IVERILOG ?= iverilog

# Cores for each configuration when both run side by side: the models run keeps a core for each of
# its five marches and two for the other benches, and the drawn core's DRC, LVS and extracted runs
# take the rest. The drawn core finishes within minutes, so the ninth job shares a core only then.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS_aardec ?= 7
JOBS_aardec_crpd ?= 2

RTL := rtl/aardec_gray.sv rtl/aardec_seq.sv
COSIM_TOPS := aardec_march_tb aardec_read_tb
COSIM := $(COSIM_TOPS:%=build/cosim/%.vvp)

.PHONY: all cosim layout test check signoff pending march share-sweep predecoder-corners snm-fs-300 crd-study clean

all: cosim layout benches/cell_states.spice

# Compile the co-simulated logic for ngspice's d_cosim (Icarus)
cosim: $(COSIM)

build/cosim/aardec_%_tb.vvp: tb/aardec_cosim_tb.sv tb/aardec_march_driver.sv $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s aardec_cosim_tb -Paardec_cosim_tb.BENCH='"$*"' -o $@ $^

# Write the slice benches' cell start states
benches/cell_states.spice: benches/cell_states.py
	$(PYTHON) benches/cell_states.py --output $@

# Draw the predecoders and write their LEF abstracts beside the GDS
layout: build/gds/aardec_crpd.gds build/gds/aardec_pd.gds build/gds/aardec_pd_en.gds

build/gds/aardec_crpd.gds: layout/aardec_crpd.py layout/aardec_layout.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/aardec_crpd.py $@ build/lef/aardec_crpd.lef

# One run draws both conventional predecoders
build/gds/aardec_pd.gds build/gds/aardec_pd_en.gds &: layout/aardec_pd.py layout/aardec_layout.py
	$(PYTHON_EXE) layout/aardec_pd.py $(dir $@)

# Run the measurement tests
test:
	$(PYTHON) -m pytest -q tests

# Run the logic bench and reset test, and take the logic through the OpenROAD flow
.PHONY: logic flow
logic:
	bash tb/run_logic.sh

flow:
	bash flow/run.sh

# Run the whole sign-off on every configuration side by side, then report every verdict
# Each run goes on to the end even when another fails, and the target fails after all have finished.
signoff:
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  jobs=$$(case $$name in aardec) echo $(JOBS_aardec);; aardec_crpd) echo $(JOBS_aardec_crpd);; *) echo 1;; esac); \
	  echo "== $(SIGNOFF) run $$config -j $$jobs"; \
	  rm -f build/logs/signoff-$$name.status; \
	  { $(SIGNOFF) run $$config -j $$jobs 2>&1; echo $$? > build/logs/signoff-$$name.status; } \
	    | tee build/logs/signoff-$$name.log | sed -u "s/^/[$$name] /" & \
	done; wait
	@status=0; \
	echo "== verdicts"; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  code=$$(cat build/logs/signoff-$$name.status 2>/dev/null || echo missing); \
	  echo "$$config: $$(tail -n 1 build/logs/signoff-$$name.log) (exit $$code)"; \
	  [ "$$code" = 0 ] || status=1; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check:
	$(MAKE) all
	$(MAKE) test
	status=0; $(MAKE) signoff || status=$$?; $(MAKE) pending; exit $$status

# Run the main job: the march at the typical corner
march: cosim
	$(SIGNOFF) sim $(CONFIG) march --corner tt

# Records outside CI, kept in doc/runs/
share-sweep:
	$(SIGNOFF) sim $(CONFIG) share --corner ss,sf -j 2

predecoder-corners:
	$(SIGNOFF) sim $(CONFIG) predecoder --corner tt,ss,ff,sf,fs --samples 12 -j 3

snm-fs-300:
	$(SIGNOFF) sim $(CONFIG) snm --corner fs --samples 300 -j 2

# Compare the recycling core candidates on the schematic with the budget wiring
crd-study:
	$(PYTHON) benches/crd_study.py --jobs 3 --output doc/runs/recycling_study.txt

# Price the extracted core against the drawn peer with its output inverters narrowed to the deadline
.PHONY: peer-deadline
peer-deadline:
	$(PYTHON) benches/peer_deadline.py --jobs 2

clean:
	rm -rf build
