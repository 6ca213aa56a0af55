#!/usr/bin/env bash
# cupram: set-up on a fresh machine. Installs the Debian packages that the build calls besides
# the machine's EDA tools (ngspice, xschem, yosys, magic, Icarus Verilog, OpenROAD with its flow
# scripts under $FLOW_HOME, signoff and the IHP SG13G2 kit under
# $PDK_ROOT), and the Python packages that the project imports; then checks that each tool
# the build runs is on PATH. Safe to run again.
set -euo pipefail
if command -v apt-get >/dev/null && [ "$(id -u)" = 0 ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make rsync coreutils python3-pip >/dev/null
fi
# sizing flow, measurements and plots (numpy, scipy, matplotlib); the rule script and the layout
# picture (klayout); tests (pytest)
python3 -m pip install -q --disable-pip-version-check numpy scipy matplotlib pytest klayout 2>/dev/null ||
  python3 -m pip install -q --disable-pip-version-check --break-system-packages numpy scipy matplotlib pytest klayout
for tool in ngspice xschem yosys magic iverilog vvp openroad signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH"; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: no IHP SG13G2 kit under ${PDK_ROOT:-/opt/pdk}"; exit 1; }
python3 -c "import numpy, scipy, matplotlib, pytest, klayout.db" || { echo "setup: a Python package is missing"; exit 1; }
echo "setup: done"
