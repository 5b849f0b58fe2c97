#!/bin/sh
# ==========================================================================
#  bsim4_check.sh -- generates the fixtures of a size the BSIM4 check rejects
# ==========================================================================
# Generator of tests/fixtures/bsim4_check/stdout.txt and stderr.txt, the
# output of ngspice for pfet_01v8_hvt W 0.42 L 0.50 at ss_100C_1v60 with
# the model check on. The tests read the fixtures and never run this.
#
#   PDK_ROOT=<kit root> sh tests/cases/bsim4_check.sh

set -u
: "${PDK_ROOT:?bsim4_check.sh: PDK_ROOT is not set}"
here=$(cd "$(dirname "$0")" && pwd)
fixtures=$(cd "$here/.." && pwd)/fixtures/bsim4_check
library=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
[ -f "$library" ] || { echo "bsim4_check.sh: $library not found" >&2; exit 1; }
command -v ngspice >/dev/null 2>&1 || { echo "bsim4_check.sh: ngspice not found" >&2; exit 1; }
mkdir -p "$fixtures"

# The check writes bsim4v5.out in the folder it runs in, so ngspice runs
# in a scratch folder.
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# deck
cat > "$work/deck.spice" <<EOF
* pfet_01v8_hvt W 0.42 L 0.50 at ss_100C_1v60, model check on
.lib $library ss
.temp 100
xm d g s b sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.50
vd d 0 0
vg g 0 0
vs s 0 1.6
vb b 0 1.6
.control
op
print i(vs)
quit
.endc
.end
EOF

# start-up file of the driver, ng_nomodcheck unset
printf 'set ngbehavior=hsa\nset num_threads=1\n' > "$work/.spiceinit"

# run
(cd "$work" && HOME="$work" ngspice -b deck.spice > "$fixtures/stdout.txt" 2> "$fixtures/stderr.txt")
echo "bsim4_check.sh: ngspice exit status $?, fixtures in $fixtures"
