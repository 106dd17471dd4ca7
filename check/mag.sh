#!/usr/bin/env bash
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
rcfile=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/magic/sky130A.magicrc

if [ $# -eq 0 ]; then
    echo "usage: check/mag.sh CELL.mag ..."
    echo FAIL
    exit 1
fi

# ARGUMENTS
declare -A folder
cells=()
status=0
for path in "$@"; do
    cell=$(basename "$path" .mag)
    if [ "$cell.mag" != "$(basename "$path")" ]; then
        echo "FAIL read $path: not a .mag file"
        status=1
    elif [ ! -f "$path" ] || [ ! -r "$path" ]; then
        echo "FAIL read $cell: no file $path"
        status=1
    elif [ -n "${folder[$cell]+set}" ]; then
        echo "FAIL read $cell: given twice, as ${folder[$cell]}/$cell.mag and $path"
        status=1
    elif ! where=$(cd "$(dirname "$path")" && pwd) || [ -z "$where" ]; then
        echo "FAIL read $cell: no folder $(dirname "$path")"
        status=1
    else
        folder[$cell]=$where
        cells+=("$cell")
    fi
done
if [ $status -ne 0 ]; then
    echo FAIL
    exit 1
fi

# SCRATCH FOLDER
# CHECK_DIR is kept for the caller; a folder of our own is removed on exit.
if [ -n "${CHECK_DIR:-}" ]; then
    mkdir -p "$CHECK_DIR" || { echo FAIL; exit 1; }
    scratch=$(cd "$CHECK_DIR" && pwd)
else
    scratch=$(mktemp -d "${TMPDIR:-/tmp}/dogwood_check.XXXXXX") || { echo FAIL; exit 1; }
    trap 'rm -rf "$scratch"' EXIT
fi

# Magic reads what it can of a faulty cell and goes on, so its messages are
# searched for these as well as its exit status.
unread="format error|unrecognized|couldn't be read|unavailable|error in loading|has technology"

# A Magic step in a folder, its messages shown only if it fails.
magic_step() {
    local name=$1 where=$2 script=$3
    shift 3
    local log="$scratch/$name.log"
    local fault=""
    if ! (cd "$where" && CELLS="$*" FLAT_DIR="$scratch" \
            magic -dnull -noconsole -rcfile "$rcfile" "$script" </dev/null >"$log" 2>&1); then
        fault="Magic stopped"
    elif grep -q -i -E "$unread" "$log"; then
        fault="Magic could not read every cell whole"
    fi
    if [ -n "$fault" ]; then
        echo "FAIL $name $*: $fault; its messages, less box reports:"
        grep -v -E '^(Root cell box:| +width x height|microns:|lambda:|internal:|$)' "$log"
        return 1
    fi
    echo "$name: $*"
}

# FLATTEN, EXTRACT, PROBE
while IFS= read -r where; do
    group=()
    for cell in "${cells[@]}"; do
        [ "${folder[$cell]}" = "$where" ] && group+=("$cell")
    done
    magic_step flatten "$where" "$root/check/flatten.tcl" "${group[@]}" || { echo FAIL; exit 1; }
done < <(printf '%s\n' "${folder[@]}" | sort -u)
magic_step probe "$scratch" "$root/check/probe.tcl" "${cells[@]}" || { echo FAIL; exit 1; }

# SUBCELL PORTS
# Flattening drops the port mark of every label below the top cell.
for cell in "${cells[@]}"; do
    if ! tclsh "$root/check/layout.tcl" -ports "${folder[$cell]}" "$cell" \
            >"$scratch/${cell}_flat.ports" 2>"$scratch/ports.log"; then
        echo "FAIL ports $cell: $(cat "$scratch/ports.log")"
        echo FAIL
        exit 1
    fi
done
echo "ports: ${cells[*]}"

tclsh "$root/check/layout.tcl" "$scratch" "${cells[@]}"
