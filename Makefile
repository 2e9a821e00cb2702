PYTHON ?= python3
LEAVES := $(wildcard xschem/*/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/leaf/%.spice,$(LEAVES))
XSCHEM := xschem --rcfile xschem/xschemrc --tcl 'set undo_type memory' -n -s -q -x

.PHONY: all netlists test unit loop tuning-plot clean behavioural

all: netlists

netlists: $(NETLISTS)

build/leaf/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(dir $@)) -N $(notdir $@) $< > $@.log 2>&1
	@grep -q '^\.subckt' $@ || (cat $@.log; echo "no subcircuit in $@"; rm -f $@; exit 1)
	@! grep -q 'IS MISSING' $@ || (grep 'IS MISSING' $@; rm -f $@; exit 1)

test: netlists
	$(PYTHON) -m pytest -q tests
	signoff run signoff/sagtic.toml

unit: netlists
	$(PYTHON) -m pytest -q tests

loop: netlists
	@mkdir -p doc/plots
	$(PYTHON) -m sagtic.loop --corner tt --plot doc/plots/lock_transient.png

tuning-plot: netlists
	@mkdir -p doc/plots
	$(PYTHON) -m sagtic.spice bench/tuning_curve.sp --corner tt --out build/runs/tuning_curve
	$(PYTHON) -m sagtic.tuning build/runs/tuning_curve/tuning_curve.log --plot doc/plots/tuning.png

clean:
	rm -rf build

behavioural:
	$(PYTHON) -m sagtic.spice bench/behavioural/loop.sp --out build/runs/behavioural
	$(PYTHON) -m sagtic.measure build/runs/behavioural/loop.txt
