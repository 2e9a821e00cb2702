PYTHON ?= python3
LEAVES := $(wildcard xschem/*/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/leaf/%.spice,$(LEAVES))
XSCHEM := xschem --rcfile xschem/xschemrc --tcl 'set undo_type memory' -n -s -q -x

.PHONY: all netlists test unit loop tuning-plot plots clean behavioural logic model fit-tt seed-calibration drift repeats blocks crossings wireload op-matrix bias-match

all: netlists

netlists: $(NETLISTS)

build/leaf/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(dir $@)) -N $(notdir $@) $< > $@.log 2>&1
	@grep -q '^\.subckt' $@ || (cat $@.log; echo "no subcircuit in $@"; rm -f $@; exit 1)
	@! grep -q 'IS MISSING' $@ || (grep 'IS MISSING' $@; rm -f $@; exit 1)

# signoff runs the benches side by side, so each bench keeps one ngspice run at a time
test: netlists
	$(PYTHON) -m pytest -q tests
	SAGTIC_JOBS=1 signoff run signoff/sagtic.toml

unit: netlists
	$(PYTHON) -m pytest -q tests

loop: netlists
	@mkdir -p doc/plots
	$(PYTHON) -m sagtic.loop --whole --corner tt --plot doc/plots/lock_transient.png

logic:
	$(PYTHON) -m sagtic.logic

model: netlists
	$(PYTHON) -m sagtic.bench model --corner tt

# the typical fit that the logic bench and its generated table package start from
fit-tt: netlists
	$(PYTHON) -m sagtic.bench fit --corner tt --out tests/cases/fit_tt.json
	$(PYTHON) rtl/make_table.py

# every cell bench at tt, ss and ff into the datasheet's block table
blocks: netlists
	$(PYTHON) -m sagtic.blocks --out doc/blocks.rst

# each block's shortest bench once at the four crossings of the supply, temperature and passive ranges
crossings: netlists
	$(PYTHON) -m sagtic.crossings --out doc/crossings.rst

# the signoff benches with twice the wire load on the ring, regulator and buffers, and the whole loop at tt, beside
# the figures of the last clean-clone signoff run: about 290 CPU-minutes, two and a half hours two runs at a time.
# python3 -m sagtic.wireload --save-nominal build/signoff/sagtic/spec doc/wireload_nominal.csv renews those figures
wireload: netlists
	$(PYTHON) -m sagtic.wireload --wscale 2 --nominal doc/wireload_nominal.csv --out doc/wireload.rst

# every seed of the spacing bench calibrated on its own counts at N = 10, 12 and 14 and retuned at N = 12 in the band
# it keeps, at each corner at -40 C and at 125 C. every run is made and its figures or failure kept in
# build/seed_calibration/CORNER_TEMP.txt and its notes, and the target fails after the last one if any failed
seed-calibration: netlists
	@mkdir -p build/seed_calibration
	status=0; for corner in tt ss ff; do for temp in -40 125; do \
	  SAGTIC_RUN_DIR=build/seed_calibration/$$corner $(PYTHON) -m sagtic.spacing --corner $$corner --temp $$temp \
	    --calibrate > build/seed_calibration/$${corner}_$$temp.txt || status=1; \
	done; done; exit $$status

# bandwidth and peaking of every corner calibrated at one temperature end and run at the other. The corner's own
# fit serves at its own end, and at another end the runs are those that the band search and calibration read
drift: netlists
	@mkdir -p build/drift
	$(PYTHON) -m sagtic.drift > build/drift/table.txt

# cold operating points of the bias, regulator, ring and pump decks at every corner at -40, 25 and 125 C and at the
# fast-and-hot crossing, two runs at a time. every point runs, the table goes to build/op_matrix/table.txt, and the
# target fails after the last run if any point failed
op-matrix: netlists
	$(PYTHON) -m sagtic.opmatrix --jobs 2

# spread of the pump unit against each gain step over 32 seeds of 10 mV device offsets in the bias, tt and 25 C
bias-match: netlists
	@mkdir -p build/biasmatch
	$(PYTHON) -m sagtic.biasmatch --out build/biasmatch/result.json | tee build/biasmatch/table.txt

repeats: netlists
	$(PYTHON) -m sagtic.repeats --corner ss --held --repeats 2 --band 2 --start 0.3221 --gain 10.7e9 --out sweep_r2
	$(PYTHON) -m sagtic.repeats --corner ss --held --repeats 4 8 --band 4 7 --start 0.32 0.30 --gain 10e9 --scale --out sweep_r4_r8
	$(PYTHON) -m sagtic.repeats --corner ss --held --repeats 16 --band 7 --start 0.28 --scale --once --out sweep_r16

tuning-plot: netlists
	@mkdir -p doc/plots
	$(PYTHON) -m sagtic.spice bench/tuning_curve.sp --corner tt --out build/runs/tuning_curve
	$(PYTHON) -m sagtic.tuning build/runs/tuning_curve/tuning_curve.log --plot doc/plots/tuning.png

# phase noise by source and the cold start, from the model bench's run folder at tt of the last signoff run
plots:
	@mkdir -p doc/plots
	$(PYTHON) -m sagtic.plots build/signoff/sagtic/spec/model/tt --out doc/plots

clean:
	rm -rf build

behavioural:
	$(PYTHON) -m sagtic.spice bench/behavioural/loop.sp --out build/runs/behavioural
	$(PYTHON) -m sagtic.measure build/runs/behavioural/loop.txt
