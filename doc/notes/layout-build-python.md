# Layout: make layout under the project's Python

**Seen.** With build/venv/bin first on PATH, as in .ci/run, `make layout` writes all three GDS files and then stops with `ModuleNotFoundError: No module named 'klayout'`. The last step, scripts/plots/core_layout.py, runs under $(PYTHON), which is the venv's python3, and the venv holds only spicelib, numpy and pytest. A [[fault]] with build = "make layout" fails in the same way, and signoff reports a failed build as no catch.

**Cause.** The plot needs the klayout module, which only the machine's own Python ($PYTHON_EXE, /opt/eda/bin/python3) and the system python3 provide. The benches' post scripts need spicelib, which only the venv provides, so no single PATH order serves both.

**Fix.** The fault entries of the drawn core are built with `make layout PYTHON=$PYTHON_EXE` until the Makefile runs the plot under its own interpreter (for example `PLOT_PYTHON ?= $(PYTHON_EXE)`) or moves it out of the layout target. Magic's step and the GDS files do not depend on it.
