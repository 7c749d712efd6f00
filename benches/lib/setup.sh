# ==============================================================================
# setup.sh    Run folder, header and netlist for hand-run command benches
# ==============================================================================
# Sourced by command benches. Under the sign-off tool SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_DIR are set and nothing is done here. By hand,
# bench_setup builds the same three from the kit and circuits/.

kit_models=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/models
kit_cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# bench_setup BENCH CORNER CELL... [-- STANDIN...]
bench_setup() {
    local bench=$1 corner=$2
    shift 2
    if [ -n "${SIGNOFF_HEADER:-}" ]; then
        return 0
    fi

    local process hbt vdd vdd25 temp
    case $corner in
        tt)   process=tt; hbt=typ; vdd=1.2;  vdd25=2.5;   temp=27 ;;
        slow) process=ss; hbt=wcs; vdd=1.14; vdd25=2.375; temp=125 ;;
        fast) process=ff; hbt=bcs; vdd=1.26; vdd25=2.625; temp=-40 ;;
        *) echo "$bench: unknown corner '$corner' (tt, slow or fast)" >&2; return 1 ;;
    esac

    SIGNOFF_DIR=${BENCH_RUNS:-/tmp/pewter-runs}/$bench-$corner
    rm -rf "$SIGNOFF_DIR"
    mkdir -p "$SIGNOFF_DIR"
    SIGNOFF_HEADER=$SIGNOFF_DIR/header.spice
    SIGNOFF_NETLIST=$SIGNOFF_DIR/cells.spice
    SIGNOFF_CORNER=$corner
    SIGNOFF_VDD=$vdd
    SIGNOFF_VDD25=$vdd25
    SIGNOFF_TEMP=$temp
    export SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_VDD25 SIGNOFF_TEMP

    # Header as the sign-off tool writes it
    {
        echo "* $bench at $corner, hand run"
        echo ".lib $kit_models/cornerMOSlv.lib mos_$process"
        echo ".lib $kit_models/cornerMOShv.lib mos_$process"
        echo ".lib $kit_models/cornerRES.lib res_$hbt"
        echo ".lib $kit_models/cornerCAP.lib cap_$hbt"
        echo ".lib $kit_models/cornerHBT.lib hbt_$hbt"
        echo ".option seed=1"
        echo ".temp $temp"
        echo ".param vdd=$vdd"
        echo ".param vdd25=$vdd25"
    } > "$SIGNOFF_HEADER"

    # Cells, with behavioural stand-ins after --
    local cell standin=0
    {
        echo "* cells of $bench"
        echo ".include $kit_cells"
        for cell in "$@"; do
            if [ "$cell" = "--" ]; then
                standin=1
                echo ".include $root/benches/standins/digital.inc"
            elif [ "$standin" = 1 ]; then
                cat "$root/benches/standins/$cell.sp"
            else
                cat "$root/circuits/$cell.sp"
            fi
        done
    } > "$SIGNOFF_NETLIST"

    {
        for osdi in "${PDK_ROOT:-/opt/pdk}"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do
            echo "osdi $osdi"
        done
        echo "set num_threads=1"
        echo "set ng_nomodcheck"
        echo "set norefvalue"
        echo "set numdgt=10"
    } > "$SIGNOFF_DIR/.spiceinit"
    export SPICE_USERINIT_DIR=$SIGNOFF_DIR
}

# run_ngspice DECK LOG: one batch run, failing on any error line
run_ngspice() {
    local deck=$1 log=$2
    if ! (cd "$(dirname "$deck")" && ngspice -b "$(basename "$deck")") > "$log" 2>&1; then
        echo "ngspice failed on $deck, see $log" >&2
        return 1
    fi
    if grep -Eq '^(Error|ERROR)|simulation\(s\) aborted|Timestep too small|failed!$|no such vector' "$log"; then
        echo "ngspice reported an error on $deck, see $log:" >&2
        grep -E '^(Error|ERROR)|simulation\(s\) aborted|Timestep too small|failed!$|no such vector' "$log" | head -3 | sed "s/^/ngspice: /" >&2
        return 1
    fi
}
