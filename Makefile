CELLS := lna phase_gen mixer bb_amp cal_dac cal_mux comparator bias
# Cells still drawn by tools/mksch.py from their device lists; the others are drawn by hand
LISTED := phase_gen mixer cal_dac cal_mux comparator bias
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CORNER ?= tt_1v20_27C
CROSSING_JOBS ?= $(shell nproc)

LAYOUTS := lna phase_gen mixer bb_amp
PYTHON_EXE ?= python3
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# TOOLS
# A recipe names what it lacks in one line, before the tool would fail somewhere deeper
need = $(if $(shell command -v $(1) 2>/dev/null),,$(error $(1) is not on PATH; $(2)))
need_pdk = $(if $(wildcard $(PDK_ROOT)/ihp-sg13g2),,$(error PDK_ROOT must name the folder that holds ihp-sg13g2, for example export PDK_ROOT=/opt/pdk))
need_python = $(if $(shell $(1) -c "import $(2)" 2>/dev/null && echo yes),,$(error $(1) has no module $(2); $(3)))

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LOOPS := build/netlist/bb_amp_loop.spice build/netlist/lna_loop.spice

.PHONY: all netlists rtl gds layout-images schematics check-schematics test check-meas signoff rx crossings trim-compare settle-records settle-report bias-cg \
	model-params model-response model-calibration power-blocks logic-loads hold-sweep clean

all: netlists rtl gds

netlists: $(NETLISTS) $(LOOPS) build/netlist/bb_amp_drawn.spice

# xschem comments out the top cell's .subckt lines; restore them for the benches
build/netlist/%.spice: cells/%.sch
	@: $(call need_pdk) $(call need,xschem,the schematics are netlisted by xschem)
	@mkdir -p build/netlist build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.spice > $@
	grep -q '^\.subckt $* ' $@

# Copies with the feedback loops opened for the stab bench. bb_amp: Rf, Cf and the
# CM sense move from the outputs to OUTP_FB and OUTN_FB. lna: Rf leaves the drains for DF.
build/netlist/bb_amp_loop.spice: build/netlist/bb_amp.spice
	sed -e 's/^\.subckt bb_amp \(.*\)$$/.subckt bb_amp_loop \1 OUTP_FB OUTN_FB/' -e 's/^\.ends.*/.ends/' \
	    -e '/^X\(RFP\|CFP\|RSP\|CSP\) /s/ OUTP / OUTP_FB /' \
	    -e '/^X\(RFN\|CFN\|RSN\|CSN\) /s/ OUTN / OUTN_FB /' $< > $@
	test $$(grep -c '^X.*_FB ' $@) -eq 8

build/netlist/lna_loop.spice: build/netlist/lna.spice
	sed -e 's/^\.subckt lna \(.*\)$$/.subckt lna_loop \1 D DF/' -e 's/^\.ends.*/.ends/' \
	    -e 's/^XRF D /XRF DF /' $< > $@
	grep -q '^XRF DF ' $@

# bb_amp without its wire loads, which its extraction replaces; its LVS reads this copy
build/netlist/bb_amp_drawn.spice: build/netlist/bb_amp.spice
	sed -e '/^XCPO[PN] /d' $< > $@
	! grep -q cparasitic $@

# LAYOUT
# Each drawn cell is one KLayout script placing the PDK's PCells; the GDS stays in build/
gds: $(LAYOUTS:%=build/gds/%.gds)

# The phase_gen script reads its sizes and nets from the device list
build/gds/phase_gen.gds: cells/devices/phase_gen.txt

# The kit's PCell library writes and deletes one fixed file in /tmp as it loads, so two scripts
# started together (two fault builds, say) break each other. The lock takes them one at a time.
build/gds/%.gds: layout/%.py
	@: $(call need_pdk) $(call need_python,$(PYTHON_EXE),klayout,set PYTHON_EXE to a Python with the klayout module) $(call need,flock,util-linux's flock keeps the PCell library's loads apart)
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) flock /tmp/sg13g2_pycell.lock $(PYTHON_EXE) $< $@

# Pictures of the drawn cells for the datasheet, committed
layout-images: gds
	for cell in $(LAYOUTS); do KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) tools/layout_png.py build/gds/$$cell.gds doc/img/$${cell}_layout.png || exit 1; done

rtl: build/rtl/cal_sar.vvp

build/rtl/cal_sar.vvp: rtl/cal_sar.sv
	@: $(call need,iverilog,Icarus Verilog 13 builds the calibration logic)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# The schematics are drawn from the device lists and committed. Redraw after editing a list.
schematics:
	for cell in $(LISTED); do $(PYTHON) tools/mksch.py cells/devices/$$cell.txt cells/$$cell.sch || exit 1; done

check-schematics:
	@mkdir -p build/drawn
	@for cell in $(LISTED); do \
	  $(PYTHON) tools/mksch.py cells/devices/$$cell.txt build/drawn/$$cell.sch || exit 1; \
	  cmp -s build/drawn/$$cell.sch cells/$$cell.sch || { echo "cells/$$cell.sch is not drawn from cells/devices/$$cell.txt"; exit 1; }; \
	done

check-meas:
	@: $(call need_python,$(PYTHON),pytest,$(PYTHON) -m pip install pytest numpy) $(call need_python,$(PYTHON),numpy,$(PYTHON) -m pip install numpy)
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, so the small ones finish within the long one; each log is
# printed once all have ended, then the list of open items.
signoff: all
	@: $(call need,signoff,the sign-off command is part of the chip machine image) $(call need,ngspice,ngspice 45 with XSPICE runs the benches)
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/signoff-$$name.log; \
	  [ "$$(cat build/signoff-$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	printf '\nOpen items (signoff/pending):\n'; cat signoff/pending; exit $$status

test: all check-schematics check-meas signoff

# The main job at one corner: about 17 minutes at tt, with progress every half minute and a plot of I and Q
rx: all
	@: $(call need,signoff,the sign-off command runs the bench) $(call need,ngspice,ngspice 45 with XSPICE and d_cosim runs the bench)
	$(PYTHON) tools/rx_run.py --corner $(CORNER)

# Each block's short benches at the crossings of process, supply, temperature and passives
# that the locked corners leave out, once, outside CI. The note names the commit it ran.
crossings: all
	@mkdir -p build/crossings
	echo "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells spice benches meas layout || echo ' with uncommitted changes')" > build/crossings/commit.txt
	$(PYTHON) tools/crossings.py config build/crossings/crossings_all.toml > build/crossings/benches.txt
	signoff sim build/crossings/crossings_all.toml $$(cat build/crossings/benches.txt) --samples 0 -j $(CROSSING_JOBS) \
	    --out build/crossings/run | tee build/crossings/run.log
	$(PYTHON) tools/crossings.py report build/crossings/run/spec/values.csv doc/crossings.md \
	    --run "From \`make crossings\` on commit $$(cat build/crossings/commit.txt), $$(date -u +%Y-%m-%d)."

# The cal bench with a second reception at code 32, so that trimmed and untrimmed offsets are
# compared in one state, held and in reception, at the four corners. Outside CI: about 210 CPU minutes.
trim-compare: all
	@mkdir -p build/trim_compare
	echo "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells spice benches meas layout || echo ' with uncommitted changes')" > build/trim_compare/commit.txt
	sed 's/^command = "python3 -m meas.cal --flo 928e6"$$/command = "python3 -m meas.cal --flo 928e6 --mid-reception"/' \
	    signoff/leemix.toml > build/trim_compare/leemix.toml
	grep -q -- '--mid-reception' build/trim_compare/leemix.toml
	signoff sim build/trim_compare/leemix.toml cal --corner tt_1v20_27C,ss_1v08_85C,ff_1v32_m40C,ss_1v08_m40C -j $$(nproc) \
	    --out build/trim_compare/run | tee build/trim_compare/run.log
	{ printf '# Offset before and after trim\n\nThis note is written by `make trim-compare` (tools/cal_compare.py); edit those, not the note.\n\n'; \
	  printf 'From the cal bench with a second reception at code 32, commit %s, %s. Cells with a layout key in signoff/leemix.toml are simulated from their extracted layout, the others from their schematics. Each figure is the end of mean +/- 3 sigma farther from zero, over the samples of the corner.\n\n' \
	      "$$(cat build/trim_compare/commit.txt)" "$$(date -u +%Y-%m-%d)"; \
	  $(PYTHON) tools/cal_compare.py build/trim_compare/run; } > build/trim_compare/offset_trim.md
	mv build/trim_compare/offset_trim.md doc/offset_trim.md

# cg and cal as CI runs them, beside the same benches long enough to settle (3 us of stepped tone,
# 400 ns of reception), at tt and ss_1v08_m40C: cg with no mismatch, cal with 4 samples. cg runs
# apart from cal, because --samples would draw every bench, the 3 us cg too. Outside CI: about
# 300 CPU minutes. `make settle-report` rewrites the record from the runs in SETTLE_RUNS.
SETTLE_JOBS ?= $(shell nproc)
SETTLE_RUNS ?= build/settle/run_cg build/settle/run_cal
settle-records: all
	@mkdir -p build/settle doc/records
	echo "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells spice benches meas layout || echo ' with uncommitted changes')" > build/settle/commit.txt
	{ cat signoff/leemix.toml; \
	  printf '\n[[bench]]\nname = "cg_long"\ndeck = "benches/cg_long.sp"\nminutes = 240\n'; \
	  printf 'post = "python3 -m meas.gain cg_long.dat --ends 0.9e-6,1.9e-6,2.9e-6 --span 100e-9 --figures gain_db,sideband_db"\n'; \
	  printf '\n[[bench]]\nname = "cal_long"\ncommand = "python3 -m meas.cal --flo 928e6 --reception 400e-9"\n'; \
	  printf 'cell = ["lna", "phase_gen", "mixer", "bb_amp", "cal_dac", "cal_mux", "comparator", "bias"]\n'; \
	  printf '\n[[spec]]\nname = "cg_long_gain"\nfigure = "cg_long.gain_db"\nstretch = true\nat = { flo = 928e6 }\n'; \
	  printf '\n[[spec]]\nname = "cal_long_offset"\nfigure = "cal_long.offset_i_mv"\nstretch = true\nsamples = 16\nstatistic = "3sigma"\n'; \
	  printf 'corners = ["tt_1v20_27C", "ss_1v08_m40C"]\n'; } > build/settle/leemix.toml
	rm -rf $(SETTLE_RUNS)
	signoff sim build/settle/leemix.toml cg cg_long --corner tt_1v20_27C,ss_1v08_m40C --at flo=928e6 \
	    --samples 0 -j $(SETTLE_JOBS) --out build/settle/run_cg | tee build/settle/run_cg.log
	signoff sim build/settle/leemix.toml cal cal_long --corner tt_1v20_27C,ss_1v08_m40C --at flo=928e6 \
	    --samples 4 -j $(SETTLE_JOBS) --out build/settle/run_cal | tee build/settle/run_cal.log
	$(MAKE) settle-report

settle-report:
	test -f build/settle/commit.txt
	{ printf '# Settled figures\n\nThis record is written by `make settle-records` (tools/settle_compare.py); edit those, not the record.\n\n'; \
	  printf 'From commit %s, %s: cg and cal as CI runs them, against cg with 1 us steps and cal with 400 ns of reception, at 928 MHz, the LNA, phase_gen and mixer extracted, the other blocks from their schematics, cg with no mismatch and cal at samples 1 to 4 of each corner.\n\n' \
	      "$$(cat build/settle/commit.txt)" "$$(date -u +%Y-%m-%d)"; \
	  $(PYTHON) tools/settle_compare.py $(SETTLE_RUNS); } > build/settle/settling.md
	mv build/settle/settling.md doc/records/settling.md

# cg at BIAS 01 and 10 at the two extreme corners, with the BIAS pins driven from the supply.
# Outside CI: four cg runs, about 55 CPU minutes.
bias-cg: all
	@mkdir -p build/bias_cg doc/records
	echo "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells spice benches meas layout || echo ' with uncommitted changes')" > build/bias_cg/commit.txt
	sed -e 's/^+ 0 0 cmp_out outip outin outqp outqn 0 0 rx_analog$$/+ 0 0 cmp_out outip outin outqp outqn bias1_pin bias0_pin rx_analog\nEbias1 bias1_pin 0 vdd 0 {bias1}\nEbias0 bias0_pin 0 vdd 0 {bias0}/' \
	    benches/reception.inc > build/bias_cg/reception_codes.inc
	grep -q '^Ebias0 ' build/bias_cg/reception_codes.inc
	sed 's#^.include benches/reception.inc$$#.include build/bias_cg/reception_codes.inc#' benches/cg.sp > build/bias_cg/cg_codes.sp
	grep -q reception_codes build/bias_cg/cg_codes.sp
	{ cat signoff/leemix.toml; \
	  printf '\n[[bench]]\nname = "cg_codes"\ndeck = "build/bias_cg/cg_codes.sp"\nminutes = 60\n'; \
	  grep -m1 '^post = "python3 -m meas.gain cg.dat' signoff/leemix.toml; \
	  for code in 01 10; do \
	    printf '\n[[spec]]\nname = "cg_bias_%s"\nfigure = "cg_codes.gain_db"\nstretch = true\nunit = "dB"\n' $$code; \
	    printf 'at = { flo = 928e6, bias1 = %s, bias0 = %s }\ncorners = ["ss_1v08_m40C", "ff_1v32_m40C"]\n' $${code%?} $${code#?}; \
	  done; } > build/bias_cg/leemix.toml
	signoff sim build/bias_cg/leemix.toml cg_codes --corner ss_1v08_m40C,ff_1v32_m40C -j 4 --out build/bias_cg/run | tee build/bias_cg/run.log
	{ printf '# Conversion gain at BIAS 01 and 10\n\nThis record is written by `make bias-cg`; edit the Makefile, not the record.\n\n'; \
	  printf 'From commit %s, %s: the cg bench at 928 MHz with the BIAS pins tied to VDD or VSS, core extracted, the other blocks from their schematics. cg_bias_01 is BIAS1 low and BIAS0 high (+13%%), cg_bias_10 the reverse (-13%%).\n\n' \
	      "$$(cat build/bias_cg/commit.txt)" "$$(date -u +%Y-%m-%d)"; \
	  cat build/bias_cg/run/spec/table.md; } > doc/records/bias_cg.md

# RECORDS ON THE MODEL
# Outside CI. The parameters come from the model bench's block simulations at typical, and each
# record names the commit that made them.
MODEL_PARAMS := build/model_records/params/spec/model_gain/tt_1v20_27C_flo_928000000.0/model_params.svh
RECORD_COMMIT = From \`make $@\` on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells spice model rtl meas layout || echo ' with uncommitted changes'), $$(date -u +%Y-%m-%d)
MODEL_RUN = $(RECORD_COMMIT), with the parameters of the model bench's block simulations at tt_1v20_27C.

model-params: all
	rm -rf build/model_records/params
	signoff sim signoff/leemix.toml model_gain --corner tt_1v20_27C --out build/model_records/params
	test -f $(MODEL_PARAMS)

# The 1,000 calibrations are 1,000 instances of the model in one simulation, since the offsets are parameters
model-calibration: model-params
	@mkdir -p doc/records
	$(PYTHON) tools/model_calibration.py $(MODEL_PARAMS) --work build/model_records/calibration --run "$(MODEL_RUN)"

model-response: model-params
	@mkdir -p doc/records
	$(PYTHON) tools/model_response.py $(MODEL_PARAMS) --run "$(MODEL_RUN)"

# Supply power of each block at tt, from the power deck over rx_analog with one source a block.
# Outside CI: it is a breakdown of the power row, not a row of its own.
power-blocks: all
	@mkdir -p build/power_blocks doc/records
	$(PYTHON) tools/split_supplies.py spice/rx_analog.spice benches/reception.inc benches/power.sp \
	    build/netlist/rx_analog_split.spice build/power_blocks/power_blocks.sp
	{ cat signoff/leemix.toml; printf '\n[[bench]]\nname = "power_blocks"\ndeck = "build/power_blocks/power_blocks.sp"\n'; } \
	    > build/power_blocks/leemix.toml
	rm -rf build/power_blocks/run
	signoff sim build/power_blocks/leemix.toml power_blocks --corner tt_1v20_27C --at flo=928e6 \
	    --out build/power_blocks/run | tee build/power_blocks/run.log
	$(PYTHON) tools/power_table.py build/power_blocks/run.log doc/records/power_blocks.md \
	    --run "$(RECORD_COMMIT), at tt_1v20_27C and 928 MHz, the LNA, phase_gen and mixer extracted, the other blocks from their schematics."

# LOGIC OUTPUTS
# Charge that each logic input of rx_analog draws on its edges at tt, the drawn cells extracted. These
# pin loads, plus the routes, are the wire loads of spice/leemix.spice and the flow's set_load.
# Outside CI: one run of about 1 CPU minute.
logic-loads: all
	@mkdir -p build/logic_loads
	{ cat signoff/leemix.toml; printf '\n[[bench]]\nname = "logic_loads"\ndeck = "benches/logic_loads.sp"\n'; } \
	    > build/logic_loads/leemix.toml
	signoff sim build/logic_loads/leemix.toml logic_loads --corner tt_1v20_27C --out build/logic_loads/run \
	    | tee build/logic_loads/run.log

# The hold bench's HOLD release swept over one CLK2X period in 20 ps steps at ss_1v08_m40C and
# ff_1v32_m40C, HOLD driven by its output buffer and route from spice/leemix.spice. Outside CI: six
# runs of nine points, about 25 CPU minutes.
hold-sweep: all
	@mkdir -p build/hold_sweep doc/records
	echo "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells spice benches meas layout tools || echo ' with uncommitted changes')" > build/hold_sweep/commit.txt
	$(PYTHON) tools/hold_sweep.py config build/hold_sweep > build/hold_sweep/benches.txt
	signoff sim build/hold_sweep/leemix.toml $$(cat build/hold_sweep/benches.txt) --corner ss_1v08_m40C,ff_1v32_m40C \
	    --at flo=928e6 -j 2 --out build/hold_sweep/run | tee build/hold_sweep/run.log
	$(PYTHON) tools/hold_sweep.py report build/hold_sweep/run doc/records/hold_sweep.md \
	    --run-note "From \`make hold-sweep\` on commit $$(cat build/hold_sweep/commit.txt), $$(date -u +%Y-%m-%d), at 928 MHz."

clean:
	rm -rf build spec
