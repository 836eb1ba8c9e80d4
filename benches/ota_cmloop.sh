#!/bin/sh
# ============================================================
#  ota_cmloop.sh   common-mode loop margin of the OTA, section 1
# ============================================================
# The common-mode loop (output averaging inverters, cmo, CMFB inverters,
# group C) closes inside the cell, so this bench edits a copy of the
# netlist that signoff hands it: benches/cmbrk.awk takes the gates of the
# two output averaging inverters off the output nets and brings them out
# as ports. benches/ota_cmloop.sp ties them, with section 1's feedback Rp
# and Cp, to the far side of a break at each output pin, and measures the
# loop there by double injection in common mode (benches/loop.inc).
# The edit stops the bench when it finds anything but one nfet and one
# pfet averaging gate per side, and the bench fails when ngspice fails or
# prints no margin.
set -eu
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
root=$(pwd)
test -r "$SIGNOFF_NETLIST" || { echo "ota_cmloop: no netlist $SIGNOFF_NETLIST" >&2; exit 1; }
test -r "$SIGNOFF_HEADER" || { echo "ota_cmloop: no header $SIGNOFF_HEADER" >&2; exit 1; }

awk -f "$root/benches/cmbrk.awk" "$SIGNOFF_NETLIST" > "$SIGNOFF_DIR/cmbrk.spice"
cp "$SIGNOFF_HEADER" "$SIGNOFF_DIR/cmloop_header.spice"
sed "s|\$ROOT|$root|g" "$root/benches/ota_cmloop.sp" > "$SIGNOFF_DIR/ota_cmloop.sp"

cd "$SIGNOFF_DIR"
status=0
ngspice -b ota_cmloop.sp > ota_cmloop.log 2>&1 || status=$?
if [ "$status" -ne 0 ] || grep -qi '^error' ota_cmloop.log; then
  echo "ota_cmloop: ngspice failed (exit $status), see $SIGNOFF_DIR/ota_cmloop.log" >&2
  exit 1
fi
grep -E '^(pm_deg|ugf_mhz) = ' ota_cmloop.log || {
  grep '^ota_cmloop:' ota_cmloop.log >&2 || true
  echo "ota_cmloop: no margin printed, see $SIGNOFF_DIR/ota_cmloop.log" >&2
  exit 1
}
