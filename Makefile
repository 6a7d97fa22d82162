# Lilbeat: build, sign-off and tests

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG ?= signoff/lilbeat.toml
BENCH ?= ia_ac
CORNER ?= tt

PLOT_RUNS ?= build/signoff/lilbeat

BUILD := build
RTL_SRC := rtl/lb_seq.sv rtl/lb_seq_cosim.sv

.PHONY: all rtl signoff sim test clean layout gds rules model ecg seq-tb seq-reset seq-flow plots noise-cm

all: rtl layout model

# sequencer for ngspice d_cosim (Icarus)
rtl: $(BUILD)/rtl/lb_seq_cosim

$(BUILD)/rtl/lb_seq_cosim: $(RTL_SRC)
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $(RTL_SRC)

# whole sign-off of every configuration; only the last line, SIGNOFF PASS, signs off
signoff: rtl layout model
	signoff run signoff/lb_opamp.toml
	signoff run signoff/lilbeat.toml

# one bench at one corner while designing
sim: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# sequencer: self-checking bench, reset test in Icarus, routed flow
seq-tb:
	mkdir -p $(BUILD)/tb
	iverilog -g2012 -o $(BUILD)/tb/lb_seq_tb tb/lb_seq_tb.sv rtl/lb_seq.sv
	vvp -n $(BUILD)/tb/lb_seq_tb

seq-reset:
	mkdir -p $(BUILD)/tb
	iverilog -g2012 -o $(BUILD)/tb/lb_seq_reset_tb tb/lb_seq_reset_tb.sv rtl/lb_seq.sv
	vvp -n $(BUILD)/tb/lb_seq_reset_tb

seq-flow:
	$(PYTHON) flow/run.py

# datasheet plots from the run folders of a sign-off, at one corner
plots: $(BUILD)/gds/lb_opamp.gds
	$(PYTHON) doc/plots.py $(PLOT_RUNS) --corner $(CORNER)

# input noise against common mode at tt for the datasheet, op-amps extracted (not in CI, 11 noise
# runs)
noise-cm: rtl layout
	$(PYTHON) tools/noise_cm.py

test: rtl
	$(PYTHON) -m pytest -q tests

# behavioural model for ngspice
model: $(BUILD)/model/lilbeat.osdi

$(BUILD)/model/lilbeat.osdi: model/lilbeat.va
	mkdir -p $(BUILD)/model
	openvaf $< -o $@

# 10 s synthetic ECG with electrode offset and 50 Hz common mode through the model
ecg: model
	$(PYTHON) tools/ecg_record.py --cmrr-db 66

clean:
	rm -rf $(BUILD) spec

# op-amp and bias cell layouts from the kit's PCells, and their extracted netlists for simulation
DRAWN := lb_opamp lb_ptat lb_swbias
BIAS := lb_ptat lb_swbias

layout: gds $(DRAWN:%=$(BUILD)/netlist/%.spice)

gds: $(DRAWN:%=$(BUILD)/gds/%.gds)

# latch-up tie distance and wide-metal spacing of each drawn cell
rules: $(DRAWN:%=$(BUILD)/gds/%.gds)
	status=0; for gds in $^; do $(PYTHON) tools/layout_rules.py $$gds || status=1; done; exit $$status

$(BUILD)/gds/lb_opamp.gds: layout/lb_opamp.py src/lb_opamp.sp
	$(PYTHON_EXE) layout/lb_opamp.py

# both bias cells come from one script, which draws with the op-amp script's functions
$(BIAS:%=$(BUILD)/gds/%.gds): $(BUILD)/gds/%.gds: layout/lb_bias.py layout/lb_opamp.py src/%.sp
	$(PYTHON_EXE) layout/lb_bias.py $*

# The extraction drops the schematic's selft=0 on the npn13G2, and the model's self-heating
# limiter returns NaN at zero current (every device in power-down, and the dummies), so the
# netlist that the benches simulate gets it back.
$(DRAWN:%=$(BUILD)/netlist/%.spice): $(BUILD)/netlist/%.spice: $(BUILD)/gds/%.gds tools/npn_selft.py layout/extract.toml
	signoff extract layout/extract.toml $*
	mkdir -p $(BUILD)/netlist
	$(PYTHON) tools/npn_selft.py $(BUILD)/extracted/$*.spice $@
