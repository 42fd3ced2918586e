#!/bin/sh
# RTL bench: horvan_ctrl around the ideal model, then with the OTA offset out of range both ways
set -u

dir=${SIGNOFF_DIR:-build/rtl_bench}
mkdir -p "$dir"

if ! iverilog -g2012 -Wall -s horvan_bench -o "$dir/horvan_bench.vvp" \
    rtl/horvan_ctrl.sv model/horvan_adc_model.sv model/horvan_adc.sv rtl/tb/horvan_bench.sv \
    > "$dir/compile.log" 2>&1; then
  cat "$dir/compile.log" >&2
  echo "rtl_bench: the bench does not compile" >&2
  exit 1
fi

# A run counts only if it reaches its last line; $fatal, a crash or a
# watchdog stop leaves no figure.
total=0
run() {
  name=$1
  shift
  log=$dir/$name.log
  if ! vvp -n "$dir/horvan_bench.vvp" "$@" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "rtl_bench: the $name run stopped" >&2
    exit 1
  fi
  last=$(grep '^bench end: [0-9]* checks, failures [0-9]*$' "$log")
  if [ -z "$last" ]; then
    tail -n 20 "$log" >&2
    echo "rtl_bench: the $name run did not reach its end" >&2
    exit 1
  fi
  echo "== $name"
  grep -v '^\(VCD\|.*\$finish called\)' "$log" | grep -v ' = ' || true

  # the model reports a plate driven to both references with $error, which
  # the bench itself does not see
  model_errors=$(grep -c '^ERROR' "$log")
  echo "model errors: $model_errors"
  total=$((total + ${last##* } + model_errors))
}

run nominal
run saturation_high +saturation=255 +params=tests/cases/rtl_saturation.txt
run saturation_low +saturation=0 +params=tests/cases/rtl_saturation_low.txt

grep -h ' = ' "$dir/nominal.log"
echo "failures = $total"
