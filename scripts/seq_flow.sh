#!/bin/sh
# giastep_seq through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2), configured by
# flow/giastep_seq/config.mk; prints setup_slack_ns, hold_slack_ns and route_violations.
#   sh scripts/seq_flow.sh WORK_DIR [NETLIST]
# WORK_DIR holds the flow's results, logs and reports. With NETLIST, the routed design as written
# by OpenROAD's write_cdl (the kit's CDL pin order, supplies as ports) is copied there, once its
# port order is the one that circuits/giastep.sp and benches/seq_spice.sp instantiate.
set -eu

if [ $# -lt 1 ] || [ $# -gt 2 ]; then
    echo "usage: sh scripts/seq_flow.sh WORK_DIR [NETLIST]" >&2
    exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT

results=$work/results/ihp-sg13g2/giastep_seq/base
logs=$work/logs/ihp-sg13g2/giastep_seq/base
reports=$work/reports/ihp-sg13g2/giastep_seq/base

# two threads; the stages stop by iteration counts, never by time. The flow through its final
# report first (6_final.v), then its final SDC and the netlist that write_cdl makes from them.
for targets in "$results/6_final.v" "$results/6_final.sdc $results/6_final.cdl"; do
    # shellcheck disable=SC2086
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/giastep_seq/config.mk" WORK_HOME="$work" \
        FLOW_VARIANT=base NUM_CORES=2 $targets >> "$work/flow.log" 2>&1 || {
        tail -n 30 "$work/flow.log" >&2
        echo "seq_flow: the flow failed, see $work/flow.log" >&2
        exit 1
    }
done

python3 "$root/scripts/seq_figures.py" --slack "$reports/6_seq_slack.rpt" \
    --route "$logs/5_2_route.json"

if [ $# -eq 2 ]; then
    ports=$(awk '/^\.SUBCKT giastep_seq /{on=1; h=$0; next}
                 on && /^\+/{sub(/^\+/, ""); h = h " " $0; next}
                 on{exit}
                 END{print h}' "$results/6_final.cdl" | tr -s ' ')
    expected=".SUBCKT giastep_seq b[0] b[1] b[2] b[3] b[4] b[5] clk code[0] code[1] code[2] code[3] code[4] code[5] le pd rst_n VDD VSS"
    if [ "$ports" != "$expected" ]; then
        echo "seq_flow: write_cdl's ports are '$ports', not '$expected'" >&2
        exit 1
    fi
    cp "$results/6_final.cdl" "$2"
fi
