# EGAL: build what the benches need, run the benches, test, draw the plots.
#   make          install the Python packages (requirements.txt, once), compile the logic for d_cosim
#                 and run the main job (bench loop at typical)
#   make test     the Python packages (once), pytest (measurements, Icarus benches of the logic), then
#                 the whole sign-off run, then the list of what is still pending
#   make dco      bench dco at typical (while designing)
#   make loop     bench loop at typical (while designing)
#   make model    bench model at typical (while designing)
#   make dcc      bench dcc at typical (while designing): the duty-cycle corrector under mismatch
#   make dac      bench dac at typical (while designing): the coarse-fine tuning DAC at DC under mismatch
#   make dac-cases  the DACs' records under mismatch for the cycle model (tests/cases/dac_cf_*.csv,
#                 dac_binary_*.csv)
#   make idac-cf  write blocks/idac_cf.sp from its generator (egal/idacgen.py)
#   make logic-bench  bench logic (cocotb in Icarus around the cycle model)
#   make flow     bench flow alone (while designing): the logic through the kit's stock OpenROAD flow,
#                 timed at slow and fast (the sign-off run runs it as its bench flow)
#   make tables   tuning tables of bench dco for the logic's tests (tests/cases/tuning_*.csv)
#   make plots    draw docs/plots/*.png from the last runs' data
#   make datasheet  docs/datasheet.md and README.md's summary table and work by bench from a sign-off run
#                 (RUN=, default build/signoff/egal, the last) and the CI gate's figures of the same run
#                 (WORK=, default RUN's build/ci-work/gate.json, which .ci/run writes; WORK= with nothing
#                 leaves the work out, and the datasheet says so). The commit and the run's start come from
#                 the gate's file; COMMIT=... RUN_NOTE="what run, when" give or override them
PYTHON ?= python3
# Cores that the sign-off run uses at once: the machine's, at most 4 (2 on the CI machine kind's stated
# 2 cores). More runs at once cost each more CPU (docs/notes/ci-cpu-parallel.md), but .ci/run's CPU gate
# counts work, not CPU (docs/notes/ci-cpu-work-gate.md); at most 4 leaves this shared machine's other
# cores to others.
CORES  ?= $(shell n=$$(nproc 2>/dev/null || echo 2); [ "$$n" -gt 4 ] && n=4; echo $$n)
CONFIG := signoff/egal.toml
BUILD  := build
SV     := $(wildcard rtl/*.sv)
# The Python packages that the project imports, installed once from the pinned list: the stamp is
# made anew when the list changes.
REQS   := $(BUILD)/.requirements

.PHONY: all reqs logic test pytest signoff dco loop model dcc dac dac-cases idac-cf logic-bench flow tables plots datasheet clean

all: reqs logic loop

reqs: $(REQS)

$(REQS): requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

logic: $(BUILD)/cosim/egal_cosim.vvp

$(BUILD)/cosim/egal_cosim.vvp: benches/egal_cosim.sv $(SV)
	mkdir -p $(BUILD)/cosim
	iverilog -g2012 -o $@ benches/egal_cosim.sv $(SV)

test: reqs pytest signoff

pytest: reqs logic
	$(PYTHON) -m pytest -q tests

signoff: reqs
	signoff run -j $(CORES) $(CONFIG); status=$$?; \
	echo "== signoff/pending (not met, not built) =="; cat signoff/pending; exit $$status

dco: reqs
	signoff sim $(CONFIG) dco --corner typical

loop: reqs logic
	signoff sim $(CONFIG) loop --corner typical

model: reqs
	signoff sim $(CONFIG) model --corner typical

dcc: reqs
	signoff sim $(CONFIG) dcc --corner typical

dac: reqs
	signoff sim $(CONFIG) dac --corner typical

dac-cases: reqs
	$(PYTHON) benches/dac_cases.py cf
	$(PYTHON) benches/dac_cases.py binary

idac-cf:
	$(PYTHON) -m egal.idacgen > blocks/idac_cf.sp

logic-bench: reqs
	signoff sim $(CONFIG) logic --corner typical

flow: reqs
	$(PYTHON) flow/flow.py

tables: reqs
	$(PYTHON) benches/dco_tables.py

plots: reqs
	$(PYTHON) -m egal.plots

RUN    ?= $(BUILD)/signoff/egal
WORK   ?= $(abspath $(RUN)/../../ci-work/gate.json)

datasheet: reqs
	$(PYTHON) -m egal.datasheet --run '$(RUN)' --readme README.md $(if $(WORK),--work '$(WORK)') \
	  $(if $(COMMIT),--commit '$(COMMIT)') $(if $(RUN_NOTE),--run-note '$(RUN_NOTE)')

clean:
	rm -rf $(BUILD)
