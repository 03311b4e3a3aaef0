#!/usr/bin/env bash
# Extraction probe (design-review finding R6): draw probe_rc with Magic's sky130
# generators, then run `signoff extract` with parasitics "c" and "rc".
# Run from the project root: bash tests/probe/run.sh
set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT is not set}"
[ -f tests/probe/probe.toml ] || { echo "run.sh: run from the project root" >&2; exit 1; }

out=build/probe
mkdir -p "$out"

t0=$(date +%s.%N)
magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
      tests/probe/probe_rc.tcl > "$out/draw.log" 2>&1
grep -q "PROBE_RC wrote $out/probe_rc.gds" "$out/draw.log" \
    || { echo "run.sh: drawing failed, see $out/draw.log" >&2; exit 1; }
grep "PROBE_RC magic drc count" "$out/draw.log"

# The same configuration with parasitics = "c" (written under build/, not committed).
sed 's/^parasitics = "rc"$/parasitics = "c"/' tests/probe/probe.toml > "$out/probe_c.toml"
grep -q '^parasitics = "c"$' "$out/probe_c.toml" \
    || { echo "run.sh: could not make the \"c\" configuration" >&2; exit 1; }

signoff validate tests/probe/probe.toml
signoff validate "$out/probe_c.toml"

summary() {  # netlist
    local f=$1
    printf '  %s: %s lines, %s devices (X), %s R, %s C, total C %s fF\n' "$f" \
        "$(wc -l < "$f")" "$(grep -c '^X' "$f" || true)" \
        "$(grep -c '^R' "$f" || true)" "$(grep -c '^C' "$f" || true)" \
        "$(awk '/^C/ {s += $4} END {printf "%.4f", s * 1e15}' "$f")"
}

# "c" first, then "rc", so build/extracted/probe_rc.spice ends as the configured ("rc") one.
for par in c rc; do
    if [ "$par" = c ]; then cfg="$out/probe_c.toml"; else cfg=tests/probe/probe.toml; fi
    t1=$(date +%s.%N)
    signoff extract "$cfg" probe_rc
    t2=$(date +%s.%N)
    cp build/extracted/probe_rc.spice "$out/probe_rc.$par.spice"
    echo "parasitics = \"$par\": signoff extract took $(echo "$t2 - $t1" | bc) s"
    summary "$out/probe_rc.$par.spice"
done

t3=$(date +%s.%N)
echo "total (draw + both extractions): $(echo "$t3 - $t0" | bc) s"
