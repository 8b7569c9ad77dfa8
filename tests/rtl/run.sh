#!/bin/sh
# also compiles build/rtl/ctrl_cosim.vvp, the image that the d_cosim benches load
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/rtl"
mkdir -p "$build" || exit 2

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null 2>&1 || { echo "missing tool: $tool" >&2; exit 2; }
done

# ngspice's libvvp is Icarus 13, and it refuses an image compiled by another
# version (an older iverilog sits in /usr/bin on these machines)
case $(iverilog -V 2>&1 | head -n 1) in
  *"version 13."*) ;;
  *) echo "iverilog on PATH is not Icarus 13: $(command -v iverilog)" >&2; exit 2 ;;
esac

iverilog -g2012 -Wall -o "$build/ctrl_tb.vvp" \
  "$root/rtl/ctrl.sv" "$root/tests/rtl/analog_standin.sv" "$root/tests/rtl/ctrl_tb.sv" || exit 2
iverilog -g2012 -Wall -o "$build/ctrl_cosim.vvp" \
  "$root/rtl/ctrl.sv" "$root/rtl/ctrl_cosim.sv" || exit 2

cd "$build" || exit 2
vvp -n ctrl_tb.vvp "$@" > ctrl_tb.log 2>&1
status=$?
cat ctrl_tb.log

summary=$(tail -n 1 ctrl_tb.log)
case "$summary" in
  *" passed, 0 failed") ;;
  *" passed, "*" failed") [ "$status" -ne 0 ] || status=1 ;;
  *) echo "no summary line from the testbench" >&2; status=1 ;;
esac
exit "$status"
