#!/usr/bin/env bash
# JURAM crossings
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/crossings"
jobs="${JOBS:-3}"
only="${ONLY:-}"
rm -rf "$work/tree_"*
mkdir -p "$work"

# Routed sequencer's clock-to-output delay of the bridges, by process: the slow Liberty file
# for ss, sf and fs, the typical for tt and the fast for ff, whatever the crossing's supply.
declare -A delay=([ss]={seq_delay_slow} [sf]={seq_delay_slow} [fs]={seq_delay_slow} [tt]={seq_delay_typical} [ff]={seq_delay_fast})

# copy the project once per process, with that process's bridge delay
# The locked corners key the delay on the supply, which a crossing moves apart from the process.
for process in ss ff sf fs tt; do
  tree="$work/tree_$process"
  mkdir -p "$tree"
  (cd "$root" && git ls-files -z | xargs -0 tar -cf - ) | tar -xf - -C "$tree"
  sed -i "s/^\.param logic_delay=.*/.param logic_delay=${delay[$process]}/" "$tree/tb/juram_cosim.inc"
  grep -q "^\.param logic_delay=${delay[$process]}$" "$tree/tb/juram_cosim.inc" || {
    echo "could not set the bridge delay in tb/juram_cosim.inc" >&2; exit 1; }

  # nominal margin and hold rows, which signoff sim runs with --samples 0
  cat >> "$tree/signoff/juram.toml" <<'EOF'

[[spec]]
name = "crossing_read_snm"
figure = "margins.read_snm_mv"
stretch = true
unit = "mV"

[[spec]]
name = "crossing_write_trip"
figure = "margins.write_trip_mv"
stretch = true
unit = "mV"

[[spec]]
name = "crossing_hold_snm"
figure = "hold.hold_snm_mv"
stretch = true
unit = "mV"
EOF
  echo "building the copy for $process"
  make -C "$tree" -s all > "$tree/build.log"
done

# scale the extracted wiring for the passive crossings
# The kit's res and cap corners move only its resistors and MIM capacitors, and the extraction
# has no corner, so the wiring capacitance is scaled by hand: 1.2 with ss devices, 0.8 with ff.
for pair in ss:1.2 ff:0.8; do
  process="${pair%%:*}"
  scale="${pair##*:}"
  tree="$work/tree_$process"
  (cd "$tree" && signoff extract signoff/juram_array.toml juram_array > build/extract.log)
  awk -v scale="$scale" 'toupper(substr($1, 1, 1)) == "C" && NF == 4 { $4 = $4 * scale } { print }' \
    "$tree/build/extracted/juram_array.spice" > "$tree/build/extracted/juram_array_scaled.spice"
  if ! grep -qi "^c" "$tree/build/extracted/juram_array_scaled.spice"; then
    echo "no capacitor found in the extracted array" >&2; exit 1
  fi
  cp -r "$tree" "$work/tree_${process}_c$scale"
  sed -i 's#^layout = "build/layout/juram_array.gds"#netlist = "build/extracted/juram_array_scaled.spice"#' \
    "$work/tree_${process}_c$scale/signoff/juram.toml"
  grep -q '^netlist = "build/extracted/juram_array_scaled.spice"' "$work/tree_${process}_c$scale/signoff/juram.toml" || {
    echo "could not point juram_array at the scaled netlist" >&2; exit 1; }
done

# crossing: name, tree, corner, --at settings, benches
crossings=(
  "ss_1v32_m40   ss       ss vdd=1.32,temp=-40 rowdec margins hold standby sense access pattern_corner"
  "ff_1v08_85    ff       ff vdd=1.08,temp=85  rowdec margins hold standby sense access pattern_corner"
  "ff_1v08_m40   ff       ff vdd=1.08,temp=-40 rowdec margins hold standby sense access pattern_corner"
  "sf_1v32_m40   sf       sf vdd=1.32,temp=-40 rowdec margins hold standby sense access pattern_corner"
  "fs_1v32_85    fs       fs vdd=1.32,temp=85  rowdec margins hold standby sense access pattern_corner"
  "tt_1v2_m40    tt       tt vdd=1.2,temp=-40  rowdec margins hold standby sense access pattern_corner"
  "tt_1v2_85     tt       tt vdd=1.2,temp=85   rowdec margins hold standby sense access pattern_corner"
  "ss_c1.2       ss_c1.2  ss vdd=1.08,temp=-40 standby access pattern_corner"
  "ff_c0.8       ff_c0.8  ff vdd=1.32,temp=85  standby access pattern_corner"
)

run() {
  local name="$1" tree="$2" corner="$3" at="$4" bench="$5"
  # one core a run: xargs runs the benches side by side
  local args=(--corner "$corner" --out "$work/$name/$bench" -j 1)
  for setting in ${at//,/ }; do
    # hold is judged at 0.6 V, so it takes only the crossing's process and temperature
    if [ "$bench" = hold ] && [ "${setting%%=*}" = vdd ]; then
      setting=vdd=0.6
    fi
    args+=(--at "$setting")
  done
  case "$bench" in
    # nominal runs only: the mismatch rows stay at the locked corners
    margins | hold | access | pattern_corner) args+=(--samples 0) ;;
    sense) args+=(--samples 3) ;;
  esac
  echo "crossing $name: $bench"
  (cd "$work/tree_$tree" && signoff sim signoff/juram.toml "$bench" "${args[@]}") \
    > "$work/$name.$bench.log" 2>&1 || echo "crossing $name: $bench exited non-zero (a missed row or a failed run), see $work/$name.$bench.log"
}
export -f run
export work

# run every bench of every crossing, longest first
for line in "${crossings[@]}"; do
  read -r name tree corner at benches <<< "$line"
  for bench in $benches; do
    # ONLY, when set, names the benches to run this time
    if [ -n "$only" ] && [[ " $only " != *" $bench "* ]]; then
      continue
    fi
    case "$bench" in
      pattern_corner) order=0 ;;
      access) order=1 ;;
      *) order=2 ;;
    esac
    echo "$order $name $tree $corner $at $bench"
  done
done | sort -n -s -k1,1 | cut -d' ' -f2- | xargs -P "$jobs" -L 1 bash -c 'run "$@"' _

echo "crossings done; logs in $work"
grep -H "^row" "$work"/*.log | sed 's/^/  /' > "$work/rows.txt" || true
echo "rows printed: $(wc -l < "$work/rows.txt"), in $work/rows.txt"
