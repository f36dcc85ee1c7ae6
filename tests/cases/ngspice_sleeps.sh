#!/bin/sh
# stands in for ngspice on PATH and runs well past the test's time-out
exec sleep 60
