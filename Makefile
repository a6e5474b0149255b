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
typical: $(PYTHON)
	@for bench in $(BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) | grep -E "^$$bench |^row " || exit 1; \
	done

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
