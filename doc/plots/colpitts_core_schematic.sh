#!/bin/sh
# Picture of the core's schematic: sh doc/plots/colpitts_core_schematic.sh (needs xvfb-run from Debian's xvfb)
set -e

sheet=${1:-cells/colpitts_core.sch}
png=$(realpath -m "${2:-doc/plots/colpitts_core_schematic.png}")
script=$(mktemp)
trap 'rm -f "$script"' EXIT

# The rppd symbol prints its resistance as an unevaluated expression, so each one gets its
# value from the kit's formula with b = 0 before the picture is taken (in memory only).
cat >"$script" <<TCL
foreach item [split [string trim [xschem instance_list]] \n] {
    lassign \$item name symbol
    if {\$symbol ne "sg13g2_pr/rppd.sym"} continue
    set width [xschem getprop instance \$name w]
    set length [xschem getprop instance \$name l]
    set ohms [expr {70e-6 / \$width + 260.0 * \$length / (\$width + 6e-9)}]
    xschem setprop -fast instance \$name value [format "%.0f" \$ohms]
}
xschem print png $png 3310 1180 -1060 -640 2080 480
exit
TCL

# The kit's xschemrc loads its menus from the kit named in PDK
PDK=ihp-sg13g2 xvfb-run -a -s "-screen 0 2560x1440x24" \
    xschem -r --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
    --tcl 'set undo_type memory; set dark_colorscheme 0' --script "$script" "$sheet" </dev/null
test -s "$png"
