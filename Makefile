# The jobs of the README. Each makes the virtual environment .venv on first use.
PYTHON ?= python3
VENV := .venv
READY := $(VENV)/.installed

SAMPLE := signoff/icpads.toml signoff/icpads_corners.toml

.PHONY: run sample release test clean

$(READY): pyproject.toml
	@$(PYTHON) -c 'import venv, ensurepip' 2>/dev/null || { echo "make: $(PYTHON) cannot make a virtual environment; install Debian's python3-venv" >&2; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $(READY)

# The main job: every cell at tt into build/. Pass more options in ARGS, for example ARGS="--jobs 2".
run: $(READY)
	$(VENV)/bin/python -m icpadlimits.cli run $(ARGS)

# CI's sample: every cell of the two sample configurations at their corners, into build/.
sample: $(READY)
	$(VENV)/bin/python -m icpadlimits.cli run --configs $(SAMPLE) --build build $(ARGS)

# The release run: every cell at every corner into build-release/, copied to lib/ and reports/ and signed off.
release: $(READY)
	$(VENV)/bin/python tools/release.py $(ARGS)

test: $(READY)
	$(VENV)/bin/python -m pytest -q

# Removes the build folders of run, sample and release, and keeps .venv.
clean:
	rm -rf build build-release
