#!/usr/bin/env bash
# cosim/build.sh RTL_DIR OUTDIR: builds the logic for the transistor loop's co-simulation.
#
# Compiles pll_logic and its modules (the files RTL_DIR/pll_logic.f lists, in its order;
# without that list RTL_DIR/*.sv, packages *_pkg.sv first; RTL_DIR/tb/, the logic's own
# benches, stays out) with Icarus Verilog into
# OUTDIR/pll_logic.vvp, which benches/loop.sp loads through ngspice's d_cosim
# (simulation="ivlng"). Icarus keeps pll_logic's ports in declaration order, so the deck
# lists them as the RTL declares them. Modules without a `timescale get 1ns/1ps:
# d_cosim's Icarus shim steps in the design's finest time unit, and Icarus's default
# (1 s) would round every edge to whole seconds.
# Fails, naming what is missing, when iverilog, ngspice's Icarus shim (ivlng.so,
# ivlng.vpi, libvvp.so in ngspice's library folder) or the RTL is missing, or when the
# RTL does not compile.
set -euo pipefail
rtl=${1:?usage: build.sh RTL_DIR OUTDIR}
out=${2:?usage: build.sh RTL_DIR OUTDIR}
command -v iverilog >/dev/null || { echo "cosim/build.sh: iverilog is not installed" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "cosim/build.sh: ngspice is not installed" >&2; exit 1; }
# ngspice's library folder: lib/ngspice beside its bin/
nglib=$(cd "$(dirname "$(command -v ngspice)")/../lib/ngspice" 2>/dev/null && pwd) ||
  { echo "cosim/build.sh: no lib/ngspice beside $(command -v ngspice)" >&2; exit 1; }
for f in ivlng.so ivlng.vpi libvvp.so; do
  [ -f "$nglib/$f" ] || { echo "cosim/build.sh: $nglib/$f is missing (ngspice without Icarus co-simulation)" >&2; exit 1; }
done
[ -f "$rtl/pll_logic.sv" ] || { echo "cosim/build.sh: no $rtl/pll_logic.sv" >&2; exit 1; }
mkdir -p "$out"
if [ -f "$rtl/pll_logic.f" ]; then
  # the logic's own list of its sources in compile order (paths relative to RTL_DIR)
  mapfile -t srcs < <(grep -v '^[[:space:]]*$' "$rtl/pll_logic.f" | sed "s|^|$rtl/|")
else
  mapfile -t srcs < <({ find "$rtl" -maxdepth 1 -name '*_pkg.sv' | sort
                        find "$rtl" -maxdepth 1 -name '*.sv' ! -name '*_pkg.sv' | sort; })
fi
for f in "${srcs[@]}"; do [ -f "$f" ] || { echo "cosim/build.sh: $f is missing" >&2; exit 1; }; done
echo "+timescale+1ns/1ps" > "$out/pll_logic.cmd"
iverilog -g2012 -c "$out/pll_logic.cmd" -s pll_logic -o "$out/pll_logic.vvp" \
  "${srcs[@]}" > "$out/pll_logic.build.log" 2>&1 ||
  { cat "$out/pll_logic.build.log" >&2; echo "cosim/build.sh: $rtl does not compile" >&2; exit 1; }
echo "cosim/build.sh: $out/pll_logic.vvp from ${#srcs[@]} files of $rtl"
