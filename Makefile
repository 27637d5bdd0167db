# touchrx: netlists from xschem, the frame bench at tt, and the sign-off run

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON_EXE ?= /opt/eda/bin/python3
CELLS := ref core tia buf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FRAME_RUN := build/signoff/touchrx.sim.frame/spec/frame/tt
SIGNOFF_RUN := build/signoff/touchrx
MODEL_RUN := build/signoff/touchrx.sim.model/spec/model/tt
RECORDS := records_lin records_frame records_trim

.PHONY: all netlists layout merged layout_plot frame unit test plots datasheet model_tt records $(RECORDS) clean

all: frame

netlists: $(NETLISTS)

# xschem needs ~/.xschem, and memory undo so parallel runs do not collide
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; cat build/netlist/$*.log; exit 1; }

# the drawn core, from the kit's device generators in Magic
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl layout/primitives.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "$@: not written"; tail -20 build/layout/magic.log; exit 1; }

# Magic's extraction, as the sign-off makes it, with parallel fingers as one instance each
merged: build/layout/core_merged.spice

build/layout/core_merged.spice: build/layout/core.gds build/netlist/core.spice tools/merge_fingers.py
	signoff extract signoff/core.toml core
	python3 tools/merge_fingers.py build/extracted/core.spice $@

# doc/core_layout.png, through KLayout's Python module
layout_plot: build/layout/core.gds
	$(PYTHON_EXE) tools/plot_layout.py build/layout/core.gds doc/core_layout.png

frame: netlists merged
	signoff sim signoff/touchrx.toml frame --corner tt
	python3 benches/spectrum.py frame --dir $(FRAME_RUN) --png build/frame_spectrum.png --label "(frame bench, tt, extracted core)"

unit:
	python3 -m pytest -q tests

test: netlists merged unit
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

plots: frame layout_plot
	cp build/frame_spectrum.png doc/frame_spectrum.png
	signoff sim signoff/touchrx.toml zt --corner tt
	python3 tools/plot_response.py build/signoff/touchrx.sim.zt/spec/zt/tt/zt.txt doc/transimpedance.png

# doc/datasheet.md and its plots from a finished signoff run signoff/touchrx.toml, which this does not start
datasheet:
	@test -n "$(RUN)" || { echo 'datasheet: name the sign-off run, e.g. make datasheet RUN="signoff run signoff/touchrx.toml, commit abc1234"'; exit 1; }
	python3 tools/datasheet.py $(SIGNOFF_RUN) --run "$(RUN)"

# the model fitted at tt, which the records run on
model_tt: netlists merged
	signoff sim signoff/touchrx.toml model --corner tt

# Records too long for CI, run on the model into build/records. All three run even when
# one fails. The trim record reads values.csv of a finished signoff run signoff/touchrx.toml.
records: model_tt
	python3 -m model.records lin frame trim --model $(MODEL_RUN) --out build/records

$(RECORDS): model_tt
	python3 -m model.records $(@:records_%=%) --model $(MODEL_RUN) --out build/records

clean:
	rm -rf build
