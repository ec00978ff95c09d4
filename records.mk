# Recorded sweeps, run by hand and kept in doc/ (not part of CI)

RECORDS := records/records.toml
RECORDS_OUT := build/records
RECORD_CORNERS ?= tt ss_cold ff_hot
RECORD_JOBS ?= 3

.PHONY: code-sweep stress solver-check passive model-sweep

# three whole-circuit runs a corner, one ngspice thread each
code-sweep: netlist gates layout
	for corner in $(RECORD_CORNERS); do \
		signoff sim $(RECORDS) code_sweep --corner $$corner --at vpk=3,5 --at full=1 -j 2 --out $(RECORDS_OUT)/code_sweep_full_$$corner & \
		signoff sim $(RECORDS) code_sweep --corner $$corner --at vpk=5 --at full=0 -j 1 --out $(RECORDS_OUT)/code_sweep_light_$$corner & \
		wait; \
	done
	$(PYTHON) -m gelpatch.records sweep $(foreach corner,$(RECORD_CORNERS),$(RECORDS_OUT)/code_sweep_full_$(corner)/spec/code_sweep/* \
		$(RECORDS_OUT)/code_sweep_light_$(corner)/spec/code_sweep/*) -o doc/code_sweep.md

stress: netlist gates layout
	for corner in $(RECORD_CORNERS); do \
		signoff sim $(RECORDS) stress --corner $$corner --at scenario=1,2,3,4,5,6,7,8,9 -j $(RECORD_JOBS) \
			--out $(RECORDS_OUT)/stress_$$corner; \
	done
	$(PYTHON) -m gelpatch.records stress $(foreach corner,$(RECORD_CORNERS),$(RECORDS_OUT)/stress_$(corner)/spec/stress/*) \
		-o doc/stress.md

# the whole-circuit benches' solver setting against reltol 1e-4, at the code that tran_full at tt, 4 V peak
# holds and the output's balance there
SOLVER_AT ?= --at vpk=4 --at code=82 --at vbal=3.0042

solver-check: netlist gates layout
	signoff sim records/solver.toml fixed_code --corner tt $(SOLVER_AT) --out $(RECORDS_OUT)/fixed_code & \
	signoff sim records/solver.toml fixed_code_fine --corner tt $(SOLVER_AT) --out $(RECORDS_OUT)/fixed_code_fine & \
	wait
	$(PYTHON) -m scripts.solver_compare $(RECORDS_OUT)/fixed_code/spec/fixed_code/*/record.txt \
		$(RECORDS_OUT)/fixed_code_fine/spec/fixed_code_fine/*/record.txt

# the passive cross-coupled bridge at the same coil and load, for the datasheet
passive: netlist
	signoff sim $(RECORDS) passive --corner tt,ss_cold,ff_hot --at vpk=3,4,5 -j 3 --out $(RECORDS_OUT)/passive
	$(PYTHON) -m gelpatch.passive page $(RECORDS_OUT)/passive/spec/passive/* > doc/passive.md

# the model over load, EMF peak and both ranges; the other corners take tt's fixed baseline delay
MODEL_SWEEP_RUN = $(RECORDS_OUT)/model_sweep/spec/model_sweep

model-sweep: netlist gates layout
	MODEL_SWEEP_JOBS=$(RECORD_JOBS) signoff sim $(RECORDS) model_sweep --corner tt --out $(RECORDS_OUT)/model_sweep_tt
	env MODEL_SWEEP_JOBS=$(RECORD_JOBS) $$($(PYTHON) -m gelpatch.model_sweep delays $(RECORDS_OUT)/model_sweep_tt/spec/model_sweep/tt/sweep.json) \
		signoff sim $(RECORDS) model_sweep --corner ss_cold,ff_hot -j 2 --out $(RECORDS_OUT)/model_sweep
	$(PYTHON) -m gelpatch.model_sweep page $(RECORDS_OUT)/model_sweep_tt/spec/model_sweep/tt/sweep.json \
		$(MODEL_SWEEP_RUN)/ss_cold/sweep.json $(MODEL_SWEEP_RUN)/ff_hot/sweep.json > doc/model_sweep.md
