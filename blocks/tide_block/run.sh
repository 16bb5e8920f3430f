#!/usr/bin/env bash
# tide_block end to end (`make block`): our cells, their views, the ORFS flow, kit fill, kit DRC + LVS, report.
#   blocks/tide_block/run.sh            everything
#   TS_SKIP_CELLS=1 blocks/tide_block/run.sh   reuse build/block/lib/cells
#   TS_STAGE=route blocks/tide_block/run.sh    stop the flow at an ORFS target (no sign-off, no report)
#   TS_BLOCK_SMALL=1 blocks/tide_block/run.sh   the reduced configuration of the CI test (config.mk)
set -euo pipefail
cd "$(dirname "$0")/../.."
ROOT=$PWD
B=${TS_BLOCK_BUILD:-$ROOT/build/block}          # the tests build elsewhere
REPORT=${TS_BLOCK_REPORT:-reports/block.md}
export TS_LIB=$B/lib
NUM_CORES=${NUM_CORES:-4}
PY=$ROOT/.venv/bin/python
: "${FLOW_HOME:?FLOW_HOME (OpenROAD-flow-scripts/flow) must be set}"
export TMPDIR=/tmp PDK_ROOT=${PDK_ROOT:-/opt/pdk}
# ORFS's Makefile is run serially (NUM_CORES sets the tools' threads): a parent make's jobserver (`make -j3` of the
# main job) reaching it in MAKEFLAGS lets it ask for 2_1_floorplan.sdc, a side product of the 2_1_floorplan step
# that has no rule of its own, before that step has run ("No rule to make target ... 2_1_floorplan.sdc", seen).
ORFS=(env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/blocks/tide_block/config.mk" WORK_HOME="$B/orfs"
      NUM_CORES="$NUM_CORES")
RES=$B/orfs/results/ihp-sg13g2/tide_block/base
if [ "${TS_SKIP_CELLS:-0}" != 1 ]; then
  "$PY" -m tide_step.flow.block cells --out "$B/lib" -j "$NUM_CORES"
fi
"$PY" -m tide_step.flow.block lib --cells "$B/lib/cells" --out "$B/lib"
if [ -n "${TS_STAGE:-}" ]; then "${ORFS[@]}" "$TS_STAGE"; exit; fi
rm -rf "$B/orfs"
"${ORFS[@]}" finish
"${ORFS[@]}" "$RES/6_final.cdl"
rc=0
"$PY" -m tide_step.flow.block signoff --results "$RES" --lib "$B/lib" --out "$B/signoff" -j "$NUM_CORES" \
  --python-exe "${PYTHON_EXE:-/opt/eda/bin/python3}" || rc=$?
"$PY" -m tide_step.flow.block sta --results "$RES" --lib "$B/lib" --out "$B/sta" || rc=$?
"$PY" -m tide_step.flow.block sim --results "$RES" --lib "$B/lib" --out "$B/sim" || rc=$?
NOTE=""
[ "${TS_BLOCK_SMALL:-0}" = 1 ] && NOTE="Reduced configuration (TS_BLOCK_SMALL=1, the CI test): the same flow, cells and checks; the core without its multiplier and with an 8-bit counter. \`make block\` builds the full v2."
"$PY" -m tide_step.flow.block report --orfs "$B/orfs" --signoff "$B/signoff" --lib "$B/lib" -o "$REPORT" --note "$NOTE"
exit $rc
