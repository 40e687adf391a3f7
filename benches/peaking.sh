#!/usr/bin/env bash
# Runs hg and lp at ss_hot and ff_cold with each lumped peaking inductor and the choke 10% low and
# high (its series R scaled with it, so Q stays 10), and types out doc/peaking.md.
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/peaking
rm -rf "$out"
mkdir -p "$out"
rows=()
status=0
for inductor in lpk1 lpk2 lpk5; do
    resistor=r${inductor#l}
    for factor in 0.9 1.0 1.1; do
        copy="$out/${inductor}_$factor"
        mkdir -p "$copy/build"
        cp -r cells top benches signoff peaknull layout Makefile "$copy/"
        cp -r build/netlist build/layout "$copy/build/"
        ln -s "$PWD/build/venv" "$copy/build/venv"
        awk -v l="$inductor" -v r="$resistor" -v f="$factor" '
            $1 == l { $4 = sprintf("%.4gn", f * ($4 + 0)); }
            $1 == r { $4 = sprintf("%.4g", f * $4); }
            { print }' top/peak_null.spice > "$copy/top/peak_null.spice"
        (cd "$copy" && signoff sim signoff/peak_null.toml hg lp --corner ss_hot,ff_cold --samples 0 \
            -j 8 --out build/run > sim.txt 2>&1) || true
        for bench in hg lp; do
            for corner in ss_hot ff_cold; do
                log="$copy/build/run/spec/$bench/$corner/command.log"
                pick() { grep -E "^$1 = " "$log" | awk '{print $3}'; }
                if [ -f "$log" ] && [ -n "$(pick s21_min_db)" ]; then
                    rows+=("| $inductor | $factor | $bench | $corner | $(pick s21_min_db) | $(pick nf_max_db) | $(pick k_min) | $(pick delta_max) |")
                else
                    rows+=("| $inductor | $factor | $bench | $corner | not run | | | |")
                    status=1
                fi
            done
        done
    done
done
{
    echo "# Peaking inductors 10% off"
    echo
    echo "Each lumped inductor of the top level (lpk1 on RL1, lpk2 on RL2, the choke lpk5 on M5) was set"
    echo "10% low and 10% high, its series resistor with it, and hg and lp ran at ss_hot and ff_cold on the"
    echo "extracted core, from \`bash benches/peaking.sh\`. S21 and NF are the worst over 2 to 6 GHz at the"
    echo "picked code; k and delta the worst over 0.1 to 20 GHz and all eight codes."
    echo
    echo "| inductor | factor | bench | corner | S21 (dB) | NF (dB) | k | delta |"
    echo "|---|---|---|---|---|---|---|---|"
    printf '%s\n' "${rows[@]}"
} > doc/peaking.md
exit $status
