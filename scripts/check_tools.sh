#!/usr/bin/env bash
# Check the external tools and the kit; say exactly what is missing.
kit="$1"; pyexe="$2"; missing=0
for t in ngspice magic netgen klayout sta; do
  command -v "$t" >/dev/null || { echo "missing tool: $t (install it and put it on PATH)"; missing=1; }
done
[ -d "$kit/libs.tech/klayout/tech/drc" ] || { echo "missing kit: $kit (set PDK_ROOT to the folder holding ihp-sg13g2)"; missing=1; }
[ -x "$pyexe" ] || { echo "missing PYTHON_EXE: $pyexe (a Python with klayout, PyYAML and docopt for the kit's run_drc.py/run_lvs.py)"; missing=1; }
[ "$missing" = 0 ] && echo "tools: ngspice magic netgen klayout sta and the kit at $kit are present"
exit $missing
