#!/bin/bash
# Controller bench runner

set -u -o pipefail

# Take the model's parameter file from the argument or the environment
params=${1:-${ILLUX_MODEL_PARAMS:-}}
if [ -z "$params" ]; then
    echo "run.sh: no model parameter file, give it as the argument or in ILLUX_MODEL_PARAMS" >&2
    exit 2
fi
if [ ! -r "$params" ]; then
    echo "run.sh: cannot read the model parameter file $params" >&2
    exit 2
fi
work=${SIGNOFF_DIR:-build/tb}
mkdir -p "$work"

# Compile both benches
echo "compiling the controller bench around the channel model"
iverilog -g2012 -Wall -s controller_tb -o "$work/controller_tb.vvp" \
    tb/controller_tb.sv model/illux_model.sv rtl/test_controller.sv || {
    echo "run.sh: the controller bench did not compile" >&2
    exit 1
}
echo "compiling the reset test"
iverilog -g2012 -Wall -s reset_tb -o "$work/reset_tb.vvp" tb/reset_tb.sv rtl/test_controller.sv || {
    echo "run.sh: the reset test did not compile" >&2
    exit 1
}

# Run each bench, showing its progress but keeping its figures for the summary
run_bench() {
    local name=$1
    shift
    echo "running $name"
    vvp -n "$work/$name.vvp" "$@" 2>&1 | tee "$work/$name.log" | sed -e '/ = /d' -e '/\$finish called/d'
    local status=$?
    if [ $status -ne 0 ]; then
        echo "run.sh: $name stopped with status $status" >&2
        exit 1
    fi
}

run_bench controller_tb "+model_params=$params"
run_bench reset_tb

# Add up the failures of both
python3 tb/summary.py "$work/controller_tb.log" "$work/reset_tb.log"
