#!/bin/sh
# ------------------------------------------------------------------------------
# irr.sh  Runs the compiled image-rejection measurement
# ------------------------------------------------------------------------------
# Installed as build/bin/irr, with the compiled design in build/irr beside it.
self=$(readlink -f -- "$0" 2>/dev/null) || self=$0
here=$(CDPATH= cd -- "$(dirname -- "$self")" && pwd) || exit 2
design="$here/../irr/irr.vvp"
if [ ! -f "$design" ]; then
    echo "irr: error: $design is missing, run 'make irr'" >&2
    exit 2
fi
exec "${VVP:-vvp}" -n "$design" "$@"
