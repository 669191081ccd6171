# tidora: sign-off benches, measurement tests and the whole-circuit run
SIGNOFF ?= signoff
CONFIG := signoff/tidora.toml
CORNER ?= tt
PYTHON ?= python3

ALL_CORNERS := tt,ss_hot,ss_cold,ff_cold

.PHONY: sim test unit signoff lock deps cases crossings count datasheet layout clean

# the whole circuit at typical: lock run from reset, then the 16 DC levels. It prints the figures and
# the rows (met, missed or not yet measured) and fails only when the simulation did not finish, which
# leaves no code_error value in the run's table.
sim: deps
	-$(SIGNOFF) sim $(CONFIG) adc --corner $(CORNER) --out build/sim
	@grep -q '^code_error,' build/sim/spec/values.csv 2>/dev/null || \
		{ echo "make sim: the adc bench did not finish; see build/sim" >&2; exit 1; }

# measurement tests, then the whole sign-off
test: deps unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# the whole converter (kind models), then the drawn trio (kind analog). Beside the converter's, the trio's four
# extracted runs added their work to the 90 minutes in which the adc bench must finish (the CI run of 86b38ba
# stopped that bench at its limit); after it they took 596 s with the cores to themselves (each run has its
# own 30-minute limit). Either run's failure fails the target; the trio's report comes second.
signoff: lock layout
	@mkdir -p build
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "$(SIGNOFF) run signoff/tidora_vpc3.toml"; \
	$(SIGNOFF) run signoff/tidora_vpc3.toml || status=$$?; \
	exit $$status

lock:
	$(SIGNOFF) lock

# listed cases beside the rows: no row reads them, so the sign-off leaves them out
cases: deps
	$(SIGNOFF) sim $(CONFIG) vpc_track --corner $(ALL_CORNERS) --out build/cases/vpc_track
	$(SIGNOFF) sim $(CONFIG) flash_check --corner $(ALL_CORNERS) --out build/cases/flash_check
	$(SIGNOFF) sim $(CONFIG) bank_hold --corner ss_hot --out build/cases/bank_hold
	$(SIGNOFF) sim $(CONFIG) adc_recovery --corner tt,ss_hot --out build/cases/adc_recovery
	$(SIGNOFF) sim $(CONFIG) adc_convergence --corner tt --out build/cases/adc_convergence

# each block's shortest bench at the crossed corners (crossings/tidora_crossings.toml), the line's trim
# against the trio's window (dll_trim, rows line_fast_end and line_slow_end) at every corner of that file,
# and the whole circuit at ss_hot_bcs (about an hour); a missed row is recorded in the README, so the
# target goes on past it
CROSSINGS := ss_cold_hv_bcs,ff_hot_lv_wcs,tt_bcs,tt_wcs,ss_hot_bcs,sf_hot_bcs
CROSSING_BENCHES := zcd_trip bias_start flash_check bank_hold

crossings: deps
	@for bench in $(CROSSING_BENCHES); do \
		$(SIGNOFF) sim crossings/tidora_crossings.toml $$bench --corner $(CROSSINGS) --out build/crossings/$$bench; \
	done
	-$(SIGNOFF) sim crossings/tidora_crossings.toml dll_trim --corner $(ALL_CORNERS),$(CROSSINGS) --out build/crossings/dll_trim
	-$(SIGNOFF) sim crossings/tidora_crossings.toml adc --corner ss_hot_bcs --out build/crossings/adc

count:
	$(PYTHON) tools/count_devices.py

# the datasheet's plots (docs/datasheet/*.png) and its tables (docs/datasheet.md) from finished `signoff sim`
# run folders: the adc bench (ADC_RUN), dll_dnl (DNL_RUN) and adc_model (MODEL_RUN; a folder that does not
# exist reads 'not yet run'); TRIO_RUN (trio_match) and RUNS (any others, for the rows table) are optional
ADC_RUN ?= build/sim
DNL_RUN ?= build/dnl
MODEL_RUN ?= build/model/sim
TRIO_RUN ?=
RUNS ?=

datasheet:
	@$(PYTHON) -c "import numpy, matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) tools/datasheet.py --adc $(ADC_RUN) --dnl $(DNL_RUN) --model $(MODEL_RUN) \
		$(if $(TRIO_RUN),--trio $(TRIO_RUN)) $(foreach run,$(RUNS),--run $(run)) --out docs/datasheet

# the drawn converter trio: build/layout/tidora_vpc3.gds and the generated picture docs/tidora_vpc3_layout.png;
# signoff/tidora_vpc3.toml checks it (DRC, LVS, pw_inl on the extracted netlist)
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/tidora_vpc3.py

deps:
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not installed" >&2; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is not installed" >&2; exit 1; }
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q numpy scipy pytest

clean:
	rm -rf build
