#!/bin/sh
# ==========================================================================
#  ngspice_sleep.sh -- stand-in ngspice that sleeps, then prints a measure
# ==========================================================================

# called as: ngspice -b DECK; the deck holds the seconds to sleep
sleep "$(cat "$2")"
echo "middle = 0.9"
