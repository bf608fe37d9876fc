#!/bin/sh
set -eu

out=${1:?usage: sh tb/build_cosim.sh OUT}
root=$(cd "$(dirname "$0")/.." && pwd)
for tool in ngspice verilator g++; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

mkdir -p "$out"
out=$(cd "$out" && pwd)
work="$out/vlnggen"
rm -rf "$work" "$out/chopseq_cosim.so"
mkdir "$work"
cd "$work"

# vlnggen exits 0 whatever happens, so its result is judged by the files it leaves
ngspice vlnggen -- --top-module chopseq_cosim "$root/tb/chopseq_cosim.sv" "$root/rtl/chopseq.sv" \
    >"$out/vlnggen.log" 2>&1 || true

# vlnggen names the library after the first source ending in .v, and a .sv source leaves ".so"
if [ ! -s .so ]; then
    tail -n 30 "$out/vlnggen.log" >&2
    echo "vlnggen built no library, see $out/vlnggen.log" >&2
    exit 1
fi

# the deck lists the bits of these ports in this order, most significant first
check_ports() {
    expected=$2
    found=$(grep -v '^/\*' "_obj_dir/$1" | tr '\n' ' ' | sed 's/ $//')
    if [ "$found" != "$expected" ]; then
        echo "_obj_dir/$1 lists '$found', the deck expects '$expected'" >&2
        exit 1
    fi
}
check_ports inputs.h "VL_DATA(,pins,19,0)"
check_ports outputs.h "VL_DATA(,status,30,0) VL_DATA(,offset,25,0)"
check_ports inouts.h ""

mv .so "$out/chopseq_cosim.so"
echo "built $out/chopseq_cosim.so"
