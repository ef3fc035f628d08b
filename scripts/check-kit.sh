#!/usr/bin/env bash
# The EDA tools and the kit files that the build, benches and signoff read; names each one missing
set -uo pipefail

missing=0
complain() {
    echo "kit check: $*" >&2
    missing=1
}

# tools from the machine image
for tool in signoff xschem magic netgen klayout ngspice; do
    command -v "$tool" >/dev/null || complain "$tool is not on PATH"
done

# kit files
if [ -z "${PDK_ROOT:-}" ]; then
    complain "PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"
elif [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
    complain "PDK_ROOT=$PDK_ROOT has no ihp-sg13g2 folder"
else
    for file in libs.tech/ngspice/models/cornerMOSlv.lib \
                libs.tech/ngspice/osdi/psp103.osdi \
                libs.tech/xschem/xschemrc \
                libs.tech/magic/ihp-sg13g2.tech \
                libs.tech/netgen/ihp-sg13g2_setup.tcl \
                libs.tech/klayout/tech/drc/run_drc.py \
                libs.tech/klayout/tech/lvs/run_lvs.py; do
        [ -f "$PDK_ROOT/ihp-sg13g2/$file" ] || complain "PDK_ROOT=$PDK_ROOT lacks ihp-sg13g2/$file"
    done
fi

exit $missing
