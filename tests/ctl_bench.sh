#!/bin/bash
set -u
# run from the project's root; builds and runs in $SIGNOFF_DIR (build/ctl_bench when unset)
out=${SIGNOFF_DIR:-build/ctl_bench}
params=tests/cases/model_params_tt.txt     # the model's parameters, from a model bench run at tt
mkdir -p "$out" || exit 1

if [ ! -f "$params" ]; then
  echo "ctl_bench: no parameter file $params" >&2
  exit 1
fi

iverilog -g2012 -o "$out/ctl_bench.vvp" tests/ctl_bench.sv model/citclk_pll.sv \
  rtl/citclk_ctl.sv rtl/citclk_seq.sv rtl/citclk_ssc.sv \
  >"$out/ctl_bench_compile.log" 2>&1
rc=$?
if [ $rc -ne 0 ]; then
  cat "$out/ctl_bench_compile.log" >&2
  echo "ctl_bench: compilation failed (exit $rc)" >&2
  exit 1
fi

vvp -n "$out/ctl_bench.vvp" +params="$params" >"$out/ctl_bench.log" 2>&1
rc=$?
# the bench's log, whose figures are "failures = N" and "unknown_outputs = M"
grep -v '\$finish called' "$out/ctl_bench.log"
if [ $rc -ne 0 ]; then
  echo "ctl_bench: the run failed (exit $rc)" >&2
  exit 1
fi

# each figure exactly once, as the bench's last lines print it
for fig in failures unknown_outputs; do
  n=$(grep -cE "^$fig = [0-9]+\$" "$out/ctl_bench.log")
  if [ "$n" -ne 1 ]; then
    echo "ctl_bench: '$fig = N' printed $n times, not once" >&2
    exit 1
  fi
done
exit 0
