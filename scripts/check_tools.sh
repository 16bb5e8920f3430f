#!/usr/bin/env bash
# Check the external tools and the kit. A missing tool that Debian packages is installed with apt-get
# (when run as root); anything still missing is named with what to do, and the check fails.
kit="$1"; pyexe="$2"; missing=0
declare -A deb=([ngspice]=ngspice [magic]=magic [netgen]=netgen-lvs [klayout]=klayout)
for t in ngspice magic netgen klayout sta; do
  command -v "$t" >/dev/null && continue
  if [ -n "${deb[$t]:-}" ] && [ "$(id -u)" = 0 ] && command -v apt-get >/dev/null; then
    echo "installing $t (Debian package ${deb[$t]})"
    { apt-get update -qq && apt-get install -y -qq "${deb[$t]}"; } >/dev/null 2>&1
  fi
  command -v "$t" >/dev/null || { echo "missing tool: $t (install it and put it on PATH)"; missing=1; }
done
[ -d "$kit/libs.tech/klayout/tech/drc" ] || { echo "missing kit: $kit (set PDK_ROOT to the folder holding ihp-sg13g2)"; missing=1; }
[ -x "$pyexe" ] || { echo "missing PYTHON_EXE: $pyexe (a Python with klayout, PyYAML and docopt for the kit's run_drc.py/run_lvs.py)"; missing=1; }
[ "$missing" = 0 ] && echo "tools: ngspice magic netgen klayout sta and the kit at $kit are present"
exit $missing
