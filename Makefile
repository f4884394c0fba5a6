# SALTA build and test

CELLS    := salta_input salta_amp salta_bias salta_ref salta_out
NETDIR   := build/netlist
NETLISTS := $(CELLS:%=$(NETDIR)/%.spice)
COSIM    := build/cosim/salta_seq_cosim.so
MODEL    := build/model/salta_channel.osdi
SEQNET   := build/seq/salta_seq.spice
SEQRUN   := build/flow/results/ihp-sg13g2/salta_seq/base
SEQPORTS := clk rst_n enable hold[6] hold[5] hold[4] hold[3] hold[2] hold[1] hold[0] bias_en amp_reset ready filter_on VDD VSS
CONFIG   := signoff/salta.toml
CORNER   ?= tt
BENCH    ?= wake
PYTHON_EXE ?= python3

# KLayout's module from the install step's .venv where the given Python lacks it
export PYTHON_EXE := $(shell $(PYTHON_EXE) -c "import klayout.db" 2>/dev/null && echo $(PYTHON_EXE) || echo $(CURDIR)/.venv/bin/python3)

.PHONY: all install netlist cosim model seq-netlist typed layout layout-png rules crossings char bench test channel plots flow seq records clean

all: netlist cosim model seq-netlist typed layout

# packages, tools, flow and kit, the same step as CI's
install:
	.ci/install

# leaf netlists from xschem
netlist: $(NETLISTS)

$(NETDIR)/%.spice: cells/%.sch cells/%.sym scripts/netlist.tcl
	tclsh scripts/netlist.tcl $* $(NETDIR)

# sequencer model for d_cosim, built by Verilator through ngspice
cosim: $(COSIM)

$(COSIM): rtl/salta_seq.sv rtl/salta_seq_cosim.v rtl/sg13g2_lgcp_1.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/salta_seq_cosim.v ../../rtl/salta_seq.sv ../../rtl/sg13g2_lgcp_1.sv
	test -f $(COSIM)

# routed sequencer on the kit's cells with its wire loads, for the power-down bench
seq-netlist: $(SEQNET)

$(SEQNET): rtl/salta_seq.sv $(wildcard flow/*) scripts/seq_flow.tcl scripts/flow_report.tcl scripts/seq_netlist.tcl
	tclsh scripts/seq_flow.tcl build/flow
	tclsh scripts/seq_netlist.tcl $(SEQRUN)/6_final.cdl $(SEQRUN)/6_final.spef salta_seq "$(SEQPORTS)" $@

# channel model for OpenVAF
model: $(MODEL)

$(MODEL): model/salta_channel.va
	mkdir -p build/model
	openvaf model/salta_channel.va -o $(MODEL)

# typed-out schematics again, for the rebuilt check against cells/
typed:
	tclsh cells/bias_ref.tcl build/typed
	tclsh cells/salta_amp.tcl build/typed

# amplifier layout from its Magic script
# Magic exits with 0 after an error in the script, so the old GDS is removed first and must be written again.
layout:
	rm -f build/gds/salta_amp.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/salta_amp.tcl
	test -f build/gds/salta_amp.gds

# picture of the amplifier layout for the documents
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/gds/salta_amp.gds doc/salta_amp_layout.png 400

# layout rules of our own and the kit's antenna deck on the amplifier
# Density is left to the chip's fill, because every minimum-density rule fails on a block.
rules: layout
	tclsh scripts/rules.tcl build/gds/salta_amp.gds salta_amp
	tclsh scripts/antenna.tcl build/gds/salta_amp.gds salta_amp build/rules/antenna
	tclsh scripts/centroid.tcl build/gds/salta_amp.gds salta_amp
	@echo "rules: density is left to the chip's fill, because every minimum-density rule fails on a block"

# shortest benches at the crossings of the ranges, outside CI, into doc/crossings.md
crossings: all
	tclsh scripts/crossings.tcl

# one characterisation deck at one corner: make char DECK=char/hv_pair.sp CORNER=ss_cold
char: netlist
	tclsh scripts/char.tcl $(DECK) $(CORNER)

# one bench at one corner: make bench BENCH=wake CORNER=tt
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# measurement tests, then the whole signoff of every configuration
test: install all
	tclsh tests/all.tcl
	$(MAKE) rules
	@echo "open items in signoff/pending:"
	@cat signoff/pending
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

# wake and a 40 Hz test signal at typical, gain and a plot of OUT
channel: install all
	tclsh scripts/channel.tcl

# the datasheet's curves at every corner, from runs of their own
plots: channel
	tclsh scripts/plots.tcl

# long records on the channel model, fitted at every corner, into doc/records.md
records: all
	tclsh scripts/records.tcl

# sequencer through the OpenROAD flow, figures on stdout
flow:
	tclsh scripts/seq_flow.tcl build/flow

# sequencer benches: the self-checking bench around the model, and the Icarus reset and clock gate tests
seq: cosim
	tclsh scripts/seq_tb.tcl build/seq_tb
	tclsh scripts/seq_reset.tcl
	tclsh scripts/seq_gate.tcl

clean:
	rm -rf build
