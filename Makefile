# capwidth -- build and test. `make test` is what CI runs; `make demo` simulates the whole circuit.
# Every simulation goes through signoff's simulator, which supplies the kit's models and corners.

CONFIG   := signoff/capwidth.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM      := signoff sim $(CONFIG)
CORNERS  := tt,slow,fast

.PHONY: all test unit cosim layout lock signoff pending demo own rin leak buflag servo trim windup step pins comp glue stmux slopes seq crossings clean

all: test

# The project's own tests, then the sign-off of every configuration, then what is still open.
test: unit signoff pending

unit:
	tclsh tests/pwmeas_test.tcl
	$(MAKE) seq

seq:
	mkdir -p build/seq
	iverilog -g2012 -o build/seq/seq_tb.vvp rtl/capwidth_seq.sv tb/seq_tb.sv
	vvp -n build/seq/seq_tb.vvp

# The sequencer as ngspice's d_cosim runs it (benches/selftest.sp, benches/own/seq_cosim.sp).
cosim: build/seq/capwidth_seq_cosim.vvp
build/seq/capwidth_seq_cosim.vvp: rtl/capwidth_seq.sv benches/seq_cosim_top.sv
	mkdir -p build/seq
	iverilog -g2012 -o $@ rtl/capwidth_seq.sv benches/seq_cosim_top.sv

# The drawn core, from its netlist (build/layout/ca_core.gds).
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/ca_core.gds
build/layout/ca_core.gds: layout/ca_core.tcl $(wildcard spice/*.spice)
	@mkdir -p build; rm -f $@
	$(MAGIC) layout/ca_core.tcl </dev/null > build/layout.log 2>&1; \
	grep -E '^ca_core.tcl:|^Error' build/layout.log; test -s $@

lock:
	signoff lock

# The configurations run side by side, each into its own log, which is printed when both are done.
# The drawn core's DRC, LVS and extraction then overlap the whole circuit's benches.
signoff: cosim layout
	@mkdir -p build/logs; \
	for c in $(CONFIGS); do \
	    name=$$(basename $$c .toml); \
	    (signoff run $$c > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc) & \
	done; wait; \
	failed=0; for c in $(CONFIGS); do \
	    name=$$(basename $$c .toml); \
	    echo "== signoff run $$c"; cat build/logs/$$name.log; \
	    test "$$(cat build/logs/$$name.rc 2>/dev/null)" = 0 || failed=1; \
	done; exit $$failed

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending || echo "(none)"

# The whole circuit at typical over the sensor's pressure range: pressure, CX and pulse width.
demo: cosim
	$(SIM) demo --corner tt

# Own runs beside the rows (results recorded in doc/own-runs.md).
own: rin leak buflag servo trim windup
rin:
	$(SIM) rin --corner $(CORNERS)
leak:
	$(SIM) leak --corner fast
buflag:
	$(SIM) buflag --corner $(CORNERS)
servo:
	$(SIM) servo --corner $(CORNERS)
trim:
	$(SIM) trim --corner $(CORNERS)
windup:
	$(SIM) windup --corner tt --at wcase=1,2,3
comp:
	$(SIM) comp --corner $(CORNERS)
glue:
	$(SIM) glue --corner tt
stmux:
	$(SIM) stmux --corner tt
slopes:
	$(SIM) slopes --corner tt
pins:
	$(SIM) pins --corner $(CORNERS) --at pcase=0,1,2,3,4,5,6,7,8,9 -j 4
step:
	$(SIM) step --corner tt
seqcosim: cosim
	$(SIM) seqcosim --corner tt

# Each block's shortest bench at the crossing corners (benches/crossings.toml), outside CI.
CROSSINGS := slow_hv,fast_lv,tt_rc_high,tt_rc_low,slow_rc_low,fast_rc_high
crossings: layout
	signoff sim benches/crossings.toml startup buffer servo trim stmux comp glue input cmfb offset --samples 0 --corner $(CROSSINGS) -j 2

clean:
	rm -rf build

# Clean pulses over the width range (results recorded in doc/own-runs.md).
.PHONY: range narrow vlag
range:
	$(SIM) range --corner $(CORNERS) --at rcase=0,1,2,3,4,5,6,7 -j 4
narrow:
	$(SIM) narrow --corner $(CORNERS) -j 2
vlag:
	$(SIM) vlag --corner $(CORNERS) -j 2

# The sequencer's logic bench around the model, its reset test and its stock OpenROAD flow. The
# flow writes under build/own/logic_flow; its picture of the routed block is copied to doc/.
.PHONY: logic reset flow
logic:
	$(SIM) logic --corner tt
reset:
	$(SIM) reset --corner tt
flow:
	tclsh flow/capwidth_seq.tcl
	cp build/own/logic_flow/capwidth_seq.png doc/flow_capwidth_seq.png

# The real-number model: its bench against the transistors at each corner, one corner at a time,
# the committed parameter files from the bench's parameter step, and the model's transfer sweep.
.PHONY: model model_params sweep
model:
	$(SIM) model --corner $(CORNERS) -j 1 --out build/own/model
model_params:
	@mkdir -p rtl/capwidth_model_params
	for c in tt slow fast; do \
	    $(SIM) model --corner $$c --at params_only=1 --out build/own/model_params_$$c; \
	    cp build/own/model_params_$$c/spec/model/$${c}_params_only*/model_params.txt rtl/capwidth_model_params/$$c.txt || exit 1; \
	done
sweep:
	tclsh tools/sweep.tcl
