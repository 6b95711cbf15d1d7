#!/bin/bash
# ==============================================================================
# netlist.sh  batch xschem netlisting of the leaf cells
# ==============================================================================

# usage: cells/netlist.sh sim|lvs OUTDIR CELL...
set -u

usage() {
    echo "usage: $0 sim|lvs OUTDIR CELL..." >&2
    exit 2
}

fail() {
    echo "netlist.sh: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------
# Cell ports in order
# ----------------------------------------------------------------------
declare -A PORTS=(
    [ldo_enable]="vin vss en on onb gate vout"
    [ldo_bias]="vin vss vaux on onb vout gate vbn"
    [ldo_ota]="vin vss vbn inp inn out isense"
    [ldo_pass]="vin vss gate vout isense"
    [ldo_cc]="top bot"
    [ldo_divider]="vout vfb vss"
    [ldo_detect]="vin vss vbn vfb vref dsense"
    [ldo_discharge]="vss onb vout dsense"
)

# ----------------------------------------------------------------------
# Arguments and tools
# ----------------------------------------------------------------------
[ $# -ge 3 ] || usage
mode=$1
outdir=$2
shift 2

case $mode in
    sim) options='set top_is_subckt 1; set undo_type memory' ;;
    lvs) options='set top_is_subckt 1; set undo_type memory; set lvs_netlist 1; set lvs_ignore 1' ;;
    *)   usage ;;
esac

cell_dir=$(cd "$(dirname "$0")" && pwd)
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
rcfile=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
[ -f "$rcfile" ] || fail "missing $rcfile"
command -v xschem > /dev/null || fail "xschem not found"

# xschem keeps its user state in ~/.xschem and CI starts with an empty HOME
mkdir -p "$HOME/.xschem" || fail "cannot create $HOME/.xschem"
mkdir -p "$outdir" || fail "cannot create $outdir"
outdir=$(cd "$outdir" && pwd)

# ----------------------------------------------------------------------
# Netlist one cell at a time
# ----------------------------------------------------------------------
for cell in "$@"; do
    ports=${PORTS[$cell]:-}
    [ -n "$ports" ] || fail "$cell is not a known cell"
    schematic=$cell_dir/$cell.sch
    [ -f "$schematic" ] || fail "missing $schematic"
    netlist=$outdir/$cell.spice
    log=$outdir/$cell.log
    rm -f "$netlist"

    # A floating pin gives exit code 10, and the netlist is still written.
    xschem -n -s -q -x --rcfile "$rcfile" --tcl "$options" -o "$outdir" "$schematic" > "$log" 2>&1
    status=$?
    if [ $status -ne 0 ]; then
        cat "$log" >&2
        fail "xschem exited with code $status on $cell"
    fi
    [ -s "$netlist" ] || fail "no netlist written for $cell"

    # A symbol that cannot be found is replaced by a comment and the exit code stays 0.
    if grep -q "IS MISSING" "$netlist"; then
        grep "IS MISSING" "$netlist" >&2
        fail "missing symbol in $cell"
    fi

    grep -qx "\.subckt $cell $ports" "$netlist" \
        || fail "$cell.spice has no line '.subckt $cell $ports'"
    grep -qx "\.ends" "$netlist" || fail "$cell.spice has no .ends"

    # Wire loads carry lvs_ignore=open and must be gone from the LVS view.
    if [ "$mode" = lvs ] && grep -qi "^c" "$netlist"; then
        grep -i "^c" "$netlist" >&2
        fail "capacitor left in the LVS netlist of $cell"
    fi

    rm -f "$log"
    echo "$mode $cell -> $netlist"
done
