#!/bin/sh
# Reset test: output bits of horvan_ctrl left unknown after reset
set -u

dir=${SIGNOFF_DIR:-build/rtl_reset}
mkdir -p "$dir"

if ! iverilog -g2012 -Wall -s horvan_reset -o "$dir/horvan_reset.vvp" \
    rtl/horvan_ctrl.sv rtl/tb/horvan_reset.sv > "$dir/compile.log" 2>&1; then
  cat "$dir/compile.log" >&2
  echo "rtl_reset: the test does not compile" >&2
  exit 1
fi

log=$dir/reset.log
if ! vvp -n "$dir/horvan_reset.vvp" > "$log" 2>&1; then
  tail -n 20 "$log" >&2
  echo "rtl_reset: the run stopped" >&2
  exit 1
fi

# the figure stands only after the end line
if ! grep -q '^reset end: ' "$log"; then
  tail -n 20 "$log" >&2
  echo "rtl_reset: the run did not reach its end" >&2
  exit 1
fi
grep '^unknown after reset: \|^reset end: ' "$log"
figure=$(grep '^unknown_outputs = [0-9]*$' "$log")
if [ -z "$figure" ]; then
  echo "rtl_reset: no count of unknown outputs" >&2
  exit 1
fi
echo "$figure"
