#!/bin/sh
# Generate the Verilog library, check it compiles warning-free, run the testbench (must pass) and
# two planted faults (must fail). Exit 0 only if every outcome is the expected one.
#
#   run.sh [OUTDIR]   the library goes to OUTDIR/etchphase_adiabatic.v (default lib/verilog: what
#                     `make verilog` writes; tests give a fresh folder and compare with lib/verilog)
#
# The testbench's cell set and expected values (tb_cells.vh) come from cdl/functions.json through
# make_verilog.py --tb-include, never from the library under test.
# Needs python3 and Icarus Verilog (iverilog, vvp) on PATH.
set -u
cd "$(dirname "$0")/../.."
OUTDIR=${1:-lib/verilog}
LIB=$OUTDIR/etchphase_adiabatic.v
TB=flow/verilog/tb_adiabatic.v
W=$(mktemp -d); trap 'rm -rf "$W"' EXIT
bad=0
# -Ttyp: without it -Wall warns "Choosing typ expression" on every min:typ:max delay
IV="iverilog -g2012 -Wall -Ttyp"

echo "== 1. generate"
python3 flow/verilog/make_verilog.py --out "$LIB" --tb-include "$W/tb_cells.vh" || exit 1
python3 flow/verilog/make_verilog.py --out "$W/again.v" >/dev/null &&
  cmp -s "$LIB" "$W/again.v" && echo "deterministic: same bytes twice" ||
  { echo "ERROR: two generations differ"; bad=1; }

echo "== 2. compile the library alone (must be warning-free)"
for opt in "" "-gspecify" "-DUSE_POWER_PINS" "-gspecify -DUSE_POWER_PINS"; do
  $IV $opt -o "$W/lib.vvp" "$LIB" >"$W/log" 2>&1
  if [ $? -ne 0 ] || [ -s "$W/log" ]; then echo "ERROR: library with '$opt':"; cat "$W/log"; bad=1
  else echo "clean: iverilog -g2012 -Wall -Ttyp $opt"; fi
done

echo "== 2b. yosys reads the library (ORFS synthesis); the old '-:' path polarity must not"
if command -v yosys >/dev/null; then
  if yosys -q -p "read_verilog $LIB" >"$W/ylog" 2>&1; then echo "clean: yosys read_verilog"
  else echo "ERROR: yosys read_verilog $LIB:"; head -3 "$W/ylog"; bad=1; fi
  sed 's/(Y_N : /(Y_N -: /' "$LIB" >"$W/polarity.v"
  if yosys -q -p "read_verilog $W/polarity.v" >"$W/ylog" 2>&1; then
    echo "ERROR: yosys accepted the '-:' polarity (the check cannot fail)"; bad=1
  else echo "fault: '-:' path polarity -> yosys rejects it (expected)"; fi
else echo "ERROR: yosys not on PATH"; bad=1; fi

# run LABEL EXPECT(pass|fail) LIBFILE IVERILOG-OPTIONS...
run() {
  label=$1 expect=$2 lib=$3; shift 3
  if ! $IV -I "$W" "$@" -o "$W/tb.vvp" "$lib" "$TB" >"$W/log" 2>&1 || [ -s "$W/log" ]; then
    echo "ERROR: $label: compile not clean"; cat "$W/log"; bad=1; return
  fi
  vvp -n "$W/tb.vvp" >"$W/out" 2>&1; rc=$?
  got=pass; [ $rc -ne 0 ] && got=fail
  # a failure only counts when the testbench's own checks found it, not a crash
  [ $got = fail ] && ! grep -q "tb_adiabatic: FAILED" "$W/out" && got=crash
  echo "$label: $(grep 'tb_adiabatic: PASS' "$W/out") -> $got (expected $expect)"
  [ $got = $expect ] || { bad=1; cat "$W/out"; }
}

echo "== 3. testbench (must pass)"
run "good, specify delays typ" pass "$LIB" -gspecify
run "good, specify delays max (slow)" pass "$LIB" -gspecify -Tmax
run "good, zero delay" pass "$LIB"
run "good, USE_POWER_PINS" pass "$LIB" -gspecify -DUSE_POWER_PINS

echo "== 4. planted faults (must fail)"
python3 flow/verilog/make_verilog.py --fault mux2-select-data --out "$W/fault.v" >/dev/null || bad=1
run "fault: pfal_mux2_x1 select and data swapped" fail "$W/fault.v" -gspecify
run "fault: chain stages 2 and 3 on swapped phases" fail "$LIB" -gspecify -DFAULT_PHASE_SWAP

[ $bad -eq 0 ] && echo "run.sh: OK" || echo "run.sh: FAILED"
exit $bad
