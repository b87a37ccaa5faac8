CORNER ?= tt
SEED ?= 7
CONFIG := signoff/stringtrim_ldo.toml
JOBS ?= $(shell nproc)

.PHONY: sim trim gmid review test pytest signoff layout model

# whole regulator as transistors at one corner
sim:
	signoff sim $(CONFIG) system --corner $(CORNER)

trim:
	python3 -m stringtrim.trim --seed $(SEED) --corner tt

gmid:
	python3 -m stringtrim.gmid --out build/gmid --jobs $(JOBS)

review:
	python3 -m stringtrim.review --jobs $(JOBS)

pytest:
	python3 -m pytest -q tests

signoff:
	set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config; \
	done

test: gmid pytest signoff

layout model:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1
