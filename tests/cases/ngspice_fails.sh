#!/bin/sh
# stands in for ngspice on PATH, prints a partial result and ends with exit code 1
echo "v(out) = 9.000000e-01"
echo "Error: $2 could not be read" >&2
exit 1
