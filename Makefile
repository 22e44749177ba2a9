# =============================================================================
# Makefile  icepeak readout channel
# =============================================================================

CONFIG  := signoff/icepeak.toml
PYTHON  ?= python3
TYPICAL := chain peaking noise

.PHONY: all tools check test signoff pending blocks crossings ready layout gmid clean

# channel at the typical corner, the benches side by side
all: tools layout
	@pids=""; \
	for bench in $(TYPICAL); do \
		rm -f build/typical_$$bench.failed; \
		( start=$$(date +%s); echo "$$bench: started"; \
		  if signoff sim $(CONFIG) $$bench --corner tt --samples 0 --out build/typical/$$bench \
				> build/typical_$$bench.log 2>&1; then \
			echo "$$bench: done in $$(( $$(date +%s) - start )) s"; \
		  else \
			echo "$$bench: FAILED after $$(( $$(date +%s) - start )) s"; touch build/typical_$$bench.failed; \
		  fi ) & \
		pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid; done; \
	failed=""; \
	for bench in $(TYPICAL); do \
		if [ -e build/typical_$$bench.failed ]; then \
			failed="$$failed $$bench"; echo; echo "== $$bench (build/typical_$$bench.log)"; cat build/typical_$$bench.log; \
		fi; \
	done; \
	[ -z "$$failed" ] || { echo; echo "failed:$$failed"; exit 1; }; \
	for bench in $(TYPICAL); do echo; cat build/typical/$$bench/spec/table.md; done

tools:
	@mkdir -p build
	@for tool in signoff ngspice $(PYTHON); do \
		command -v $$tool > /dev/null || { echo "missing tool: $$tool is not on the PATH"; exit 1; }; \
	done
	@test -d "$${PDK_ROOT:-/opt/pdk}/sky130A" || { echo "missing kit: sky130A not found under $${PDK_ROOT:-/opt/pdk}"; exit 1; }
	@for file in $(CONFIG) signoff/icepeak.limits.toml spice/icepeak.spice; do \
		test -f $$file || { echo "missing input file: $$file"; exit 1; }; \
	done

check: test layout signoff pending

test: tools
	$(PYTHON) -m pytest -q tests

# The drawn csa first, then the channel with its extraction. Eight benches
# at once on eight cores, one ngspice run each: a command bench starts its
# runs one after another here (ICEPEAK_WORKERS=1).
signoff: tools layout
	signoff run signoff/csa.toml
	ICEPEAK_WORKERS=1 signoff run -j 8 $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# block benches at tt on the schematics, from a configuration written here
BLOCKS := bias_dc csa_step csa_loop csa_noise gain_step gain_loop shaper_pulse \
          pdh_hold pdh_track_loop pdh_buffer_loop pdh_droop pdh_dc
blocks: tools
	@printf 'include = "signoff/icepeak.limits.toml"\n[library]\ncells = ["bias", "csa", "gain", "shaper", "pdh"]\nschematic = "spice/{cell}.spice"\n[spice]\noptions = "gmin=1e-15 abstol=1e-16"\n' > build/blocks.toml
	@for bench in $(BLOCKS); do printf '[[bench]]\nname = "%s"\ndeck = "benches/%s.sp"\n' $$bench $$bench >> build/blocks.toml; done
	@for bench in $(BLOCKS); do \
		signoff sim build/blocks.toml $$bench --corner tt --samples 0 --out build/blocks/$$bench 2>&1 | grep -v '^Not a sign-off'; \
	done

# Crossings of process, supply, temperature and passives, outside CI: each
# block's shortest bench and the channel's chain and peaking benches, with
# the drawn csa as in the sign-off.
CROSSING_BENCHES := bias_dc csa_step gain_step shaper_pulse pdh_hold chain peaking
CROSSING_JOBS    ?= 4
crossings: tools layout
	@printf 'include = "$(CONFIG)"\n' > build/crossings.toml
	@printf '[[corner]]\nname = "ss_1v71_0c"\nprocess = "ss"\nvdd = 1.71\ntemp = 0\n' >> build/crossings.toml
	@printf '[[corner]]\nname = "ff_1v71_70c"\nprocess = "ff"\nvdd = 1.71\ntemp = 70\n' >> build/crossings.toml
	@printf '[[corner]]\nname = "ss_rc_low"\nprocess = "ss"\nvdd = 1.8\ntemp = 27\nres = "low"\ncap = "low"\n' >> build/crossings.toml
	@printf '[[corner]]\nname = "ff_rc_high"\nprocess = "ff"\nvdd = 1.8\ntemp = 27\nres = "high"\ncap = "high"\n' >> build/crossings.toml
	@for bench in bias_dc csa_step gain_step shaper_pulse pdh_hold; do printf '[[bench]]\nname = "%s"\ndeck = "benches/%s.sp"\n' $$bench $$bench >> build/crossings.toml; done
	ICEPEAK_WORKERS=1 signoff sim build/crossings.toml $(CROSSING_BENCHES) -j $(CROSSING_JOBS) --samples 0 \
		--corner ss_1v71_0c,ff_1v71_70c,ss_rc_low,ff_rc_high --out build/crossings 2>&1 | tee build/crossings.log

# Ready times from a dead supply (0.1 pA and 10 pA, 40 us) and after a live
# pt_sel change either way (10 pA), outside CI: runs of about a second.
READY_CORNERS ?= tt,slow_cold,fast_hot
ready: tools layout
	@printf 'include = "$(CONFIG)"\n' > build/ready.toml
	@printf '[[bench]]\nname = "ready_power"\ndeck = "benches/ready_power.sp"\npost = "python3 benches/ready_post.py ready_power 0"\n' >> build/ready.toml
	@printf '[[bench]]\nname = "ready_ptsel"\ndeck = "benches/ready_ptsel.sp"\npost = "python3 benches/ready_post.py ready_ptsel 1e-3"\n' >> build/ready.toml
	signoff sim build/ready.toml ready_power --at il=1e-13,1e-11 -j 3 --samples 0 \
		--corner $(READY_CORNERS) --out build/ready/power 2>&1 | tee build/ready_power.log
	signoff sim build/ready.toml ready_ptsel --at pt=0,1 -j 3 --samples 0 \
		--corner $(READY_CORNERS) --out build/ready/ptsel 2>&1 | tee build/ready_ptsel.log

# drawn charge amplifier, generated (never committed)
layout:
	@mkdir -p build/gds
	$(PYTHON) layout/csa.py build/gds/csa.gds

# gm/ID tables, generated
gmid:
	$(PYTHON) tools/gmid.py doc/gmid

clean:
	rm -rf build
