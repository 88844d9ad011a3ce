#!/bin/sh
set -u
cd "$(dirname "$0")/../.."

mkdir -p build
iverilog -g2012 -o build/ta_cal rtl/ta_cal_cosim.sv rtl/ta_cal.sv || exit 1
iverilog -g2012 -o build/ta_cal_search_tb tests/rtl/ta_cal_search_tb.sv rtl/ta_cal.sv || exit 1
vvp -n build/ta_cal_search_tb > build/ta_cal_search.log
status=0

if ! grep -Eq '^[0-9]+ passed, [0-9]+ failed$' build/ta_cal_search.log; then
    echo "run_search: testbench did not finish"
    status=1
fi

if grep '^fail:' build/ta_cal_search.log; then
    status=1
fi

# misses are allowed only where listed
grep '^miss:' build/ta_cal_search.log | while read -r line; do
    if ! grep -qxF "$line" tests/cases/ta_cal_search_misses.txt; then
        echo "unlisted $line"
    fi
done > build/ta_cal_search.unlisted
if [ -s build/ta_cal_search.unlisted ]; then
    cat build/ta_cal_search.unlisted
    status=1
fi

grep -E '^[0-9]+ passed, [0-9]+ failed$' build/ta_cal_search.log
exit $status
