#!/bin/sh
# lib/verilog/etchphase_cmos.v: compiles warning-free with Icarus (four option sets), passes the
# functional testbench flow/liberty/tb_cmos.v, and a copy with a planted fault (cmos_icg's latch
# transparent while CLK is high instead of low) fails it. Exit 0 only if every outcome is the expected one.
set -u
cd "$(dirname "$0")/../.."
LIB=lib/verilog/etchphase_cmos.v
TB=flow/liberty/tb_cmos.v
W=$(mktemp -d); trap 'rm -rf "$W"' EXIT
IV="iverilog -g2012 -Wall -Ttyp"
bad=0
for opt in "" "-gspecify" "-DUSE_POWER_PINS" "-gspecify -DUSE_POWER_PINS"; do
  $IV $opt -o "$W/lib.vvp" "$LIB" >"$W/log" 2>&1
  if [ $? -ne 0 ] || [ -s "$W/log" ]; then echo "ERROR: '$opt':"; cat "$W/log"; bad=1
  else echo "clean: iverilog -g2012 -Wall -Ttyp $opt"; fi
done
run() {  # label expect lib opts
  label=$1 expect=$2 lib=$3; shift 3
  rm -f "$W/out" "$W/tb.vvp"
  if ! $IV "$@" -o "$W/tb.vvp" "$lib" "$TB" >"$W/log" 2>&1 || [ -s "$W/log" ]; then
    echo "ERROR: $label does not compile cleanly"; cat "$W/log"; bad=1; return
  fi
  vvp -n "$W/tb.vvp" >"$W/out" 2>&1
  if grep -q "tb_cmos: PASS" "$W/out"; then got=pass; else got=fail; fi
  echo "$label: $got (expected $expect)"
  [ "$got" = "$expect" ] || { cat "$W/log" "$W/out"; bad=1; }
}
run "testbench" pass "$LIB"
run "testbench -gspecify" pass "$LIB" -gspecify
sed "s/else if (CLK === 1'b0) en = GATE;/else if (CLK === 1'b1) en = GATE;/" "$LIB" > "$W/fault.v"
cmp -s "$LIB" "$W/fault.v" && { echo "ERROR: fault not planted"; bad=1; }
run "planted fault (icg latch open while CLK is high)" fail "$W/fault.v"
exit $bad
