#!/bin/sh
# ----------------------------------------------------------------------------
# ngspice_exits_1.sh     stand-in ngspice that fails every deck
# ----------------------------------------------------------------------------
if [ "$1" = "--version" ]; then
    echo "** ngspice-45 : stand-in"
    exit 0
fi

echo "Error: Could not find include file plsdff_1.spice"
echo "ERROR: fatal error in ngspice, exit(1)"
exit 1
