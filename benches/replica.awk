# ============================================================
#  replica.awk   unit inverter replica from the OTA schematic
# ============================================================
# awk -f benches/replica.awk blocks/ota/ota.spice > replica.inc
# Takes the nfet and pfet of group A (XNA1, XPA1), the unit inverter that
# groups A and B, the CMFF and the CMFB share, and writes them as one
# diode-connected inverter. Fails when either is missing or unreadable.

function size(line, key,    count, fields, k, pair) {
    count = split(line, fields, /[ \t]+/)
    for (k = 1; k <= count; k++) {
        split(fields[k], pair, "=")
        if (pair[1] == key && pair[2] ~ /^[0-9]*\.?[0-9]+$/) return pair[2]
    }
    return ""
}

$1 == "XNA1" && $NF != "" { nfet = $0 }
$1 == "XPA1" && $NF != "" { pfet = $0 }

END {
    wn = size(nfet, "w"); ln = size(nfet, "l")
    wp = size(pfet, "w"); lp = size(pfet, "l")
    if (nfet !~ /sky130_fd_pr__nfet_01v8/ || pfet !~ /sky130_fd_pr__pfet_01v8/ || wn == "" || ln == "" || wp == "" || lp == "") {
        print "replica.awk: no readable XNA1 nfet and XPA1 pfet in " FILENAME > "/dev/stderr"
        exit 1
    }
    if (ln != lp) {
        print "replica.awk: XNA1 has l=" ln " and XPA1 l=" lp ", not one unit inverter" > "/dev/stderr"
        exit 1
    }
    print "* written by: awk -f benches/replica.awk blocks/ota/ota.spice"
    print "* Diode-connected copy of the OTA's unit inverter, which sits at the trip"
    print "* point of groups A and B. The sections carry the same replica on vcm."
    print ".subckt trip_replica trip vdd vss"
    printf "XRn trip trip vss vss sky130_fd_pr__nfet_01v8 w=%s l=%s m=1\n", wn, ln
    printf "XRp trip trip vdd vdd sky130_fd_pr__pfet_01v8 w=%s l=%s m=1\n", wp, lp
    print ".ends trip_replica"
}
