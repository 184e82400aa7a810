#!/bin/sh
# ----------------------------------------------------------------------------
# ngspice_garbled.sh     stand-in ngspice that exits 0 with a broken log
# ----------------------------------------------------------------------------
if [ "$1" = "--version" ]; then
    echo "** ngspice-45 : stand-in"
    exit 0
fi

cat "$(dirname "$0")/plsdff_1_tran_garbled.out"
exit 0
