CORNER ?= tt
SEED ?= 7
CONFIG := signoff/stringtrim_ldo.toml
DRAWN := error_amp beta_ref trim_string pass_fet power_down
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
JOBS ?= $(shell nproc)

.PHONY: sim trim gmid gds layout review mismatch plots test pytest signoff model

# whole regulator as transistors at one corner, with the core extracted
sim: gds
	signoff sim $(CONFIG) system --corner $(CORNER)

trim: gds
	signoff extract $(CONFIG) $(DRAWN) --to build/extracted
	python3 -m stringtrim.trim --seed $(SEED) --corner tt --extracted build/extracted

gmid:
	python3 -m stringtrim.gmid --out build/gmid --jobs $(JOBS)

# design review cases, outside CI, one log per case in build/review, on the extracted core
# classab, fb_sweep and startup_branch read device currents inside the drawn cells, so they run on the schematic.
SCHEMATIC_CASES := classab:tt fb_sweep:tt fb_sweep:ss fb_sweep:ff startup_branch:tt startup_branch:ss startup_branch:ff
# light-load wakes at every corner, cold and hot, from no load to 1 mA
WAKE_CORNERS := tt,ss,ff,tt_cold,tt_hot,ss_hot,ff_cold
REVIEW_CASES := \
  poles:ss poles:ff release_returns:tt release_returns:ss \
  wakeup:ff_low_supply wakeup:ss_res_low wakeup:ff_res_high \
  loop_gain:ff_low_supply loop_gain:ss_res_low loop_gain:ff_res_high \
  startup:ff_low_supply startup:ss_res_low startup:ff_res_high ipd:ff_low_supply \
  startup:tt_cold startup:tt_hot startup:ss startup:ss_hot startup:ff_cold startup:ff \
  startup_long_ramp:tt startup_long_ramp:ss startup_long_ramp:ff startup_sag:tt startup_sag:ss startup_sag:ff \
  trim:ss_res_low trim:ff_res_high

review: gds
	mkdir -p build/review
	printf '%s\n' $(REVIEW_CASES) | tr ':' ' ' | xargs -P $(JOBS) -L 1 sh -c \
	  'signoff sim review/review.toml $$0 --corner $$1 --out build/review/$$0_$$1 > build/review/$$0_$$1.log 2>&1 || echo "review case $$0 $$1 failed"'
	printf '%s\n' $(SCHEMATIC_CASES) | tr ':' ' ' | xargs -P $(JOBS) -L 1 sh -c \
	  'signoff sim review/review.toml $$0 --corner $$1 --schematic --out build/review/$$0_$$1 > build/review/$$0_$$1.log 2>&1 || echo "review case $$0 $$1 failed"'
	signoff sim review/review.toml loop_gain --corner tt --at iload=0,1e-4 --out build/review/loop_gain_levels > build/review/loop_gain_levels.log 2>&1
	signoff sim review/review.toml wake_light --corner $(WAKE_CORNERS) --at iload=0,1e-5,1e-4,1e-3 -j $(JOBS) \
	  --out build/review/wake_light > build/review/wake_light.log 2>&1
	grep -h "^[a-z_]* [a-z_]*[ :]" build/review/*.log

# 30 fixed-seed mismatch samples at each corner where a row applies, outside CI
mismatch: gds
	mkdir -p build
	signoff sim review/mismatch.toml load_step wakeup loop_gain psrr iq startup --corner tt,ss,ff --samples 30 -j $(JOBS) \
	  --out build/mismatch > build/mismatch.log 2>&1; status=$$?; cat build/mismatch.log; exit $$status

# datasheet plots at tt on the extracted core, and the drawn core from its GDS
plots: gds
	signoff extract $(CONFIG) $(DRAWN) --to build/extracted
	python3 -m stringtrim.plots --jobs $(JOBS) --extracted build/extracted
	python3 layout/picture.py

pytest:
	python3 -m pytest -q tests

signoff:
	set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config; \
	done

# The drawn macro as GDS in build/layout, from the kit's device generators, the block scripts and the top script,
# and its LEF from Magic
gds:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/devices.tcl < /dev/null
	set -e; for cell in $(DRAWN); do python3 layout/$$cell.py; done
	python3 layout/stringtrim_ldo.py
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl < /dev/null
	test -s build/layout/stringtrim_ldo.lef

# DRC, LVS and extraction of each drawn block and of the macro with their own rows, then every row on the
# extracted blocks
layout: gds
	set -e; for cell in $(DRAWN); do signoff run signoff/$$cell.toml; done
	signoff run signoff/stringtrim_macro.toml
	signoff run $(CONFIG)

test: gmid pytest gds signoff

# The model fitted at each corner beside the transistors, then the model's own records, outside CI
model: gds
	mkdir -p build/model
	signoff sim $(CONFIG) model wakeup loop_gain --corner tt,ss,ff -j $(JOBS) --out build/model/run \
	  > build/model/sim.log 2>&1; status=$$?; cat build/model/sim.log; [ $$status = 0 ]
	python3 -m stringtrim.model_record build/model/run --plots doc/plots
