# Recorded sweeps, run by hand and kept in doc/ (not part of CI)

RECORDS := records/records.toml
RECORDS_OUT := build/records

.PHONY: code-sweep stress

# three whole-circuit runs, one ngspice thread each
code-sweep: netlist gates
	signoff sim $(RECORDS) code_sweep --corner tt --at vpk=3,5 --at full=1 -j 2 --out $(RECORDS_OUT)/code_sweep_full & \
	signoff sim $(RECORDS) code_sweep --corner tt --at vpk=5 --at full=0 -j 1 --out $(RECORDS_OUT)/code_sweep_light & \
	wait
	$(PYTHON) -m gelpatch.records sweep $(RECORDS_OUT)/code_sweep_full/spec/code_sweep/* \
		$(RECORDS_OUT)/code_sweep_light/spec/code_sweep/* -o doc/code_sweep.md

stress: netlist gates
	signoff sim $(RECORDS) stress --corner tt --at scenario=1,2,3,4,5,6,7,8,9 -j 3 --out $(RECORDS_OUT)/stress
	$(PYTHON) -m gelpatch.records stress $(RECORDS_OUT)/stress/spec/stress/* -o doc/stress.md
