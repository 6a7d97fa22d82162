# Lilbeat: build, sign-off and tests

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG ?= signoff/lilbeat.toml
BENCH ?= ia_ac
CORNER ?= tt

PLOT_RUNS ?= build/signoff/lilbeat

BUILD := build
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
AON_CELLS := $(BUILD)/tb/aon_cells.v
GATED_SRC := tb/lb_seq_gated.sv rtl/lb_seq.sv rtl/lb_seq_aon.sv $(AON_CELLS)
RTL_SRC := rtl/lb_seq_cosim.sv $(GATED_SRC)

# routed sequencer, and its kit-cell subcircuit for ngspice
SEQ_ROUTED := $(BUILD)/flow/results/ihp-sg13g2/lb_seq/base/6_final.v
SEQ_SPICE := $(BUILD)/seq/lb_seq.spice
SEQ_PORTS := --ports lb_seq:clk,rst_n,en,bias_en,rel,valid \
	--ports lb_seq_aon:en,rst_n,clk,busy,rail,sleep,domain_rst_n,domain_clk

.PHONY: all rtl signoff sim test clean layout gds rules model ecg seq-tb seq-reset seq-flow plots noise-cm

all: rtl layout model

# sequencer: RTL for ngspice d_cosim (Icarus), and the routed netlist as kit cells
rtl: $(BUILD)/rtl/lb_seq_cosim $(SEQ_SPICE)

$(BUILD)/rtl/lb_seq_cosim: $(RTL_SRC)
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $(RTL_SRC)

# Icarus models of the always-on cells only: the kit's flop models stop Icarus with a
# "sorry" message for each of their timing paths
$(AON_CELLS): rtl/lb_seq_aon.sv $(KIT_VERILOG)
	mkdir -p $(BUILD)/tb
	echo '`timescale 1ns / 10ps' > $@
	awk -v cells="$$(grep -o 'sg13g2_[a-z0-9_]*' rtl/lb_seq_aon.sv | sort -u | tr '\n' ' ')" \
		'BEGIN { split(cells, list, " "); for (i in list) wanted[list[i]] = 1 } \
		/^module / { name = $$2; sub(/\(.*/, "", name); keep = (name in wanted) } \
		keep { print } /^endmodule/ { keep = 0 }' $(KIT_VERILOG) >> $@

$(SEQ_ROUTED): rtl/lb_seq.sv flow/config.mk flow/lb_seq.sdc $(wildcard flow/*.tcl) flow/run.py
	$(PYTHON) flow/run.py

$(SEQ_SPICE): $(SEQ_ROUTED) rtl/lb_seq_aon.sv tools/seq_spice.py
	mkdir -p $(BUILD)/seq
	$(PYTHON) tools/seq_spice.py $(SEQ_ROUTED) rtl/lb_seq_aon.sv $(SEQ_PORTS) -o $@

# whole sign-off of every configuration; only the last line, SIGNOFF PASS, signs off
signoff: rtl layout model
	signoff run signoff/lb_opamp.toml
	signoff run signoff/lilbeat.toml

# one bench at one corner while designing
sim: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# sequencer: self-checking bench, reset test in Icarus, routed flow
seq-tb: $(AON_CELLS)
	iverilog -g2012 -o $(BUILD)/tb/lb_seq_tb tb/lb_seq_tb.sv $(GATED_SRC)
	vvp -n $(BUILD)/tb/lb_seq_tb

seq-reset: $(AON_CELLS)
	iverilog -g2012 -o $(BUILD)/tb/lb_seq_reset_tb tb/lb_seq_reset_tb.sv $(GATED_SRC)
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
