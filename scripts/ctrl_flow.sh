#!/usr/bin/env bash
# Runs rtl/ashmod_ctrl.sv through the kit's stock OpenROAD flow (flow/ctrl/config.mk) into OUT, times the final
# netlist one Liberty corner at a time, and writes OUT/ashmod_ctrl.spice from it with its physical cells.
# Usage: bash scripts/ctrl_flow.sh [OUT]   (from the project's root; OUT defaults to build/ctrl_flow)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-build/ctrl_flow}
cores=${NUM_CORES:-2}
py=${PY:-python3}

fail() { echo "ctrl_flow: $*" >&2; exit 1; }

# TOOLS AND KIT
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[[ -f $FLOW_HOME/Makefile ]] || fail "no OpenROAD-flow-scripts Makefile in FLOW_HOME=$FLOW_HOME"
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
for tool in make yosys openroad klayout "$py"; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
for f in "$kit"/lib/sg13g2_stdcell_{slow_1p08V_125C,fast_1p32V_m40C,typ_1p20V_25C}.lib \
         "$kit/spice/sg13g2_stdcell.spice" "$root/flow/ctrl/config.mk" "$root/flow/ctrl/constraint.sdc" \
         "$root/scripts/ctrl_sta.tcl" "$root/rtl/ashmod_ctrl.sv"; do
    [[ -f $f ]] || fail "missing $f"
done

# FLOW
# Every run starts from an empty folder: the flow's make rules do not see a changed config.mk or SDC.
mkdir -p "$out"
out=$(cd "$out" && pwd)
rm -rf "$out"/{logs,objects,reports,results} "$out"/{sta_*,drc.*,ashmod_ctrl.*}
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/ctrl/config.mk" WORK_HOME="$out" NUM_CORES="$cores")
start=$(date +%s)
(cd "$out" && "${flow[@]}" finish > flow.log 2>&1) || fail "the flow ended early; see $out/flow.log"
results=$out/results/ihp-sg13g2/ashmod_ctrl/base
reports=$out/reports/ihp-sg13g2/ashmod_ctrl/base
logs=$out/logs/ihp-sg13g2/ashmod_ctrl/base
for f in "$results"/6_final.{odb,v,gds,sdc,spef} "$reports"/{6_finish.rpt,5_route_drc.rpt} "$logs/5_2_route.log"; do
    [[ -f $f ]] || fail "the flow left no $f"
done

# KLAYOUT DRC
# The flow's deck on the final GDS, one thread, with its density rules off: density is judged on the finished chip
# after fill, and the unfilled macro breaks 15 of them.
klayout -b -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" -rd in_gds="$results/6_final.gds" \
    -rd report_file="$out/drc.lyrdb" -rd densityRules=false -rd threads=1 > "$out/drc.log" 2>&1 \
    || fail "KLayout DRC failed; see $out/drc.log"
seconds=$(( $(date +%s) - start ))

# TIMING AT EACH CORNER
# The flow times both corners in one session; each is timed here on its own, on the final SPEF and SDC (derate in it).
for corner in slow fast; do
    case $corner in
        slow) lib=$kit/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$kit/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    CTRL_STA_LIB=$lib CTRL_STA_ODB=$results/6_final.odb CTRL_STA_SDC=$results/6_final.sdc \
    CTRL_STA_SPEF=$results/6_final.spef CTRL_STA_REPORT=$out/sta_$corner.rpt CTRL_STA_CORNER=$corner \
        openroad -no_init -no_splash -exit "$root/scripts/ctrl_sta.tcl" > "$out/sta_$corner.log" 2>&1 \
        || fail "OpenSTA at the $corner corner failed; see $out/sta_$corner.log"
    [[ -s $out/sta_$corner.rpt ]] || fail "OpenSTA wrote no $out/sta_$corner.rpt"
done

# NETLIST WITH PHYSICAL CELLS
# 6_final.v leaves out fill and antenna cells; pd simulates them too.
cat > "$out/write_netlist.tcl" <<EOF
read_db $results/6_final.odb
write_verilog $out/ashmod_ctrl.v
set die [[[[ord::get_db] getChip] getBlock] getDieArea]
puts "die_um [ord::dbu_to_microns [\$die dx]] [ord::dbu_to_microns [\$die dy]]"
EOF
openroad -no_init -no_splash -exit "$out/write_netlist.tcl" > "$out/write_netlist.log" 2>&1 \
    || fail "openroad could not write the final netlist; see $out/write_netlist.log"
[[ -s $out/ashmod_ctrl.v ]] || fail "no netlist written to $out/ashmod_ctrl.v"
"$py" "$root/scripts/ctrl_spice.py" "$out/ashmod_ctrl.v" "$kit/spice/sg13g2_stdcell.spice" "$out/ashmod_ctrl.spice" \
    --liberty "$kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib" \
    --origin "the stock OpenROAD flow's final layout (6_final.odb, fill and antenna cells included)"
[[ -s $out/ashmod_ctrl.spice ]] || fail "no SPICE netlist written"

# CELLS
spice=$out/ashmod_ctrl.spice
count() { grep -cE "^X\S* .* ($1)\$" "$spice" || true; }
decaps=$(count 'sg13g2_decap_[0-9]+')
[[ $decaps -eq 0 ]] || fail "$decaps decap cells in the final netlist; FILL_CELLS must hold fill cells only"
die=$(awk '$1 == "die_um" { print $2 " x " $3 " um" }' "$out/write_netlist.log")
[[ -n $die ]] || fail "no die size in $out/write_netlist.log"
echo "ashmod_ctrl: stock flow in $seconds s on $cores cores, die $die"
echo "ashmod_ctrl: $(count 'sg13g2_dfrbp[a-z]*_[0-9]+') flops, $(count 'sg13g2_fill_[0-9]+') fill," \
     "$(count 'sg13g2_antennanp') antenna, $(count 'sg13g2_tie(hi|lo)') tie, 0 decap," \
     "$(count 'sg13g2_buf_[0-9]+') buffers, $(count 'sg13g2_dlygate[a-z0-9]*_[0-9]+') delay cells," \
     "$(grep -cE '^Xclk(buf|load)' "$spice" || true) cells in the clock tree," \
     "$(grep -c '^X' "$spice") cells in all -> $spice"
