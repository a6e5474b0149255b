# Etavolt build and sign-off

PYTHON := build/venv/bin/python
CONFIG := signoff/etavolt.toml
BENCHES := function sparam noise p1db trim startup input_dc
CORNER ?= tt

.PHONY: all venv typical bench pytest signoff test clean

all: typical

# make the Python environment
$(PYTHON):
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check scikit-rf numpy pytest

venv: $(PYTHON)

# run the whole LNA at one corner, one bench after another
# Every bench runs before the status is returned, so one miss never hides the other results.
typical: $(PYTHON)
	@status=0; \
	for bench in $(BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) > build/typical.$$bench.log 2>&1 || status=1; \
		grep -E "^$$bench |^row " build/typical.$$bench.log || cat build/typical.$$bench.log; \
	done; \
	exit $$status

# run one bench, as in make bench BENCH=sparam CORNER=slow_hot
bench: $(PYTHON)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest: $(PYTHON)
	$(PYTHON) -m pytest -v tests

# judge every configuration, then list what is still open
signoff: $(PYTHON)
	@status=0; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

test: pytest signoff

clean:
	rm -rf build
