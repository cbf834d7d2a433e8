#!/usr/bin/env bash
# Set-up for a fresh machine of this project's kind (Debian, the chip tools image): installs
# what the project uses that the image may lack, and fails loudly on what it cannot install.
set -euo pipefail
need_apt=()
for c in make python3 git patch; do command -v "$c" >/dev/null || need_apt+=("$c"); done
if [ ${#need_apt[@]} -gt 0 ]; then
  apt-get update -qq && apt-get install -y -qq "${need_apt[@]}"
fi
# Python packages the benches import (numpy) and the plots (matplotlib, make plots only).
python3 -c 'import numpy' 2>/dev/null || python3 -m pip install -q numpy
python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q matplotlib
# Tools that come with the machine's image, not from a registry: their absence is an error.
missing=0
for c in ngspice xschem verilator yosys iverilog vvp openvaf signoff g++; do
  command -v "$c" >/dev/null || { echo "setup: $c is not on PATH"; missing=1; }
done
# the layouts are KLayout Python scripts run by $PYTHON_EXE (the image's Python with klayout)
"${PYTHON_EXE:-/opt/eda/bin/python3}" -c 'import klayout.db' 2>/dev/null \
  || { echo "setup: ${PYTHON_EXE:-/opt/eda/bin/python3} has no klayout module"; missing=1; }
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: no ihp-sg13g2 under PDK_ROOT"; missing=1; }
mkdir -p "$HOME/.xschem"
exit $missing
